.subckt cp_fine up upb dn dnb en trim3 trim2 trim1 trim0 iref cp vcp vss

* BIAS
XMPD iref iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ takes the 20 uA from bias
XMPN nb iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 40 uA into the nfet reference
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ same current density as MDN
XMNC pbc nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 20 uA for the cascode bias
XMPC pbc pbc vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ narrow, so pbc sits about 1 V under vcp

* TRIM AND ENABLE
XGE en vss vss vcp vcp enb sky130_fd_sc_hd__inv_1
XG3 trim3 en vss vss vcp vcp swb3 sky130_fd_sc_hd__nand2_1
XG2 trim2 en vss vss vcp vcp swb2 sky130_fd_sc_hd__nand2_1
XG1 trim1 en vss vss vcp vcp swb1 sky130_fd_sc_hd__nand2_1
XG0 trim0 en vss vss vcp vcp swb0 sky130_fd_sc_hd__nand2_1

* OFFSET SOURCE
* Each leg is switched between its source and its cascode, where the pfet switch still has
* about 1.2 V of gate drive. Legs are 150 uA x 0.75, then 150 uA x 2^k/32.
XMOSbase osbase iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=64.6 l=1 nf=11 ad=10.22 as=10.22 pd=73.95 ps=73.95 $ 112.5 uA, 15 % wide because it has 0.27 V where MPD has 0.73 V
XMOWbase ocbase enb osbase vcp sky130_fd_pr__pfet_01v8_lvt w=16.15 l=0.35 nf=6 ad=3.122 as=3.122 pd=23.85 ps=23.85 $ quarter width, 50 mV
XMOCbase cp pbc ocbase vcp sky130_fd_pr__pfet_01v8_lvt w=64.6 l=0.5 nf=11 ad=10.22 as=10.22 pd=73.95 ps=73.95 $ saturated up to cp = 1 V
XMOS3 os3 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=21.53 l=1 nf=4 ad=4.683 as=4.683 pd=34.04 ps=34.04 $ 37.5 uA
XMOW3 oc3 swb3 os3 vcp sky130_fd_pr__pfet_01v8_lvt w=5.383 l=0.35 nf=2 ad=1.561 as=1.561 pd=11.93 ps=11.93
XMOC3 cp pbc oc3 vcp sky130_fd_pr__pfet_01v8_lvt w=21.53 l=0.5 nf=4 ad=4.683 as=4.683 pd=34.04 ps=34.04
XMOS2 os2 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=10.77 l=1 nf=2 ad=3.123 as=3.123 pd=22.7 ps=22.7 $ 18.75 uA
XMOW2 oc2 swb2 os2 vcp sky130_fd_pr__pfet_01v8_lvt w=2.692 l=0.35 ad=0.7808 as=0.7808 pd=5.965 ps=5.965
XMOC2 cp pbc oc2 vcp sky130_fd_pr__pfet_01v8_lvt w=10.77 l=0.5 nf=2 ad=3.123 as=3.123 pd=22.7 ps=22.7
XMOS1 os1 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=5.38 l=1 ad=1.56 as=1.56 pd=11.34 ps=11.34 $ 9.4 uA
XMOW1 oc1 swb1 os1 vcp sky130_fd_pr__pfet_01v8_lvt w=1.345 l=0.35 ad=0.39 as=0.39 pd=3.27 ps=3.27
XMOC1 cp pbc oc1 vcp sky130_fd_pr__pfet_01v8_lvt w=5.38 l=0.5 ad=1.56 as=1.56 pd=11.34 ps=11.34
XMOS0 os0 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.69 l=1 ad=0.7801 as=0.7801 pd=5.96 ps=5.96 $ 4.7 uA
XMOW0 oc0 swb0 os0 vcp sky130_fd_pr__pfet_01v8_lvt w=0.6725 l=0.35 ad=0.195 as=0.195 pd=1.925 ps=1.925
XMOC0 cp pbc oc0 vcp sky130_fd_pr__pfet_01v8_lvt w=2.69 l=0.5 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* DN SOURCE AND STEERING
XMDN nx nb vss vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=40 ad=91.35 as=91.35 pd=642.2 ps=642.2 $ 1 mA, 10 kohm down to cp = 0.43 V
XMSD cp dn nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ about 40 mV at 1 mA
XMSR vcp dnb nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ dump to vcp while dn is low

* UP SOURCE AND STEERING
* Steered like DN, because a switched source dumps the charge of its own source node into cp
* at every reset pulse. The dump goes to vss, which leaves px near the level of cp.
XMUP px iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=20 ad=28.71 as=28.71 pd=204.4 ps=204.4 $ 1 mA
XMSU cp upb px vcp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 200 ohm is enough, MUP keeps 0.35 V
XMSV vss up px vcp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ as MSU

.ends cp_fine
