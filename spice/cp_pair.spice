* Drawn pump pair: the fine and coarse charge pumps with their offset and trim legs, as one
* leaf cell. layout/cp_pair.py draws it; the benches instance cp_pair in place of the two pumps.

.subckt cp_pair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp vss

* TRIM DECODE
* One decode serves both pumps, which take the same code and enable. Gates are drawn here as
* transistors at the sizes of the kit's inv_1 and nand2_1; a leg is on when swbk is low.
XMGEn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter for the base legs' switches
XMGEp enb en vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3na swb3 trim3 g3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swb3 = not (trim3 and en)
XMG3nb g3 en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMG3pa swb3 trim3 vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3pb swb3 en vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2na swb2 trim2 g2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swb2 = not (trim2 and en)
XMG2nb g2 en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMG2pa swb2 trim2 vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2pb swb2 en vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1na swb1 trim1 g1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swb1 = not (trim1 and en)
XMG1nb g1 en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMG1pa swb1 trim1 vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1pb swb1 en vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0na swb0 trim0 g0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ swb0 = not (trim0 and en)
XMG0nb g0 en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMG0pa swb0 trim0 vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0pb swb0 en vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMPS
xfine up upb dn dnb enb swb3 swb2 swb1 swb0 iref_f cp vcp vss cp_fine
xcoarse up upb dn dnb enb swb3 swb2 swb1 swb0 iref_c cpc vcp vss cp_coarse
.ends cp_pair

.subckt cp_fine up upb dn dnb enb swb3 swb2 swb1 swb0 iref cp vcp vss

* BIAS
XMPD iref iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=4 ad=2.175 as=2.175 pd=16.74 ps=16.74 $ takes the 20 uA from bias, fingers in the legs' width bin
XMPN nb iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=100 ad=36.98 as=36.98 pd=284.6 ps=284.6 $ 500 uA into the nfet reference straight from MPD, fingers as MPD
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=4.5 nf=20 ad=47.85 as=47.85 pd=336.4 ps=336.4 $ half of MDN, so its noise reaches cp gained by 2, fingers as MDN, interleaved with it
XMNC pbc nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 20 uA for the cascode bias, L as MND
XMPC pbc pbc vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ narrow, so pbc sits about 1 V under vcp

* OFFSET SOURCE
* Each leg is switched between its source and its cascode, where the pfet switch still has
* about 1.2 V of gate drive. Legs are 150 uA x 0.75, then 150 uA x 2^k/32.
XMOSbase osbase iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=67.68 l=1 nf=24 ad=10.63 as=10.63 pd=80.86 ps=80.86 $ 112.5 uA in 24 unit fingers, 13 % wider than MPD's because they have 0.27 V where MPD has 0.73 V
XMOWbase ocbase enb osbase vcp sky130_fd_pr__pfet_01v8_lvt w=16.15 l=0.35 nf=6 ad=3.122 as=3.122 pd=23.85 ps=23.85 $ quarter width, 50 mV
XMOCbase cp pbc ocbase vcp sky130_fd_pr__pfet_01v8_lvt w=64.6 l=0.5 nf=11 ad=10.22 as=10.22 pd=73.95 ps=73.95 $ saturated up to cp = 1 V
XMOS3 os3 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=22.56 l=1 nf=8 ad=4.089 as=4.089 pd=31.1 ps=31.1 $ 37.5 uA, 8 unit fingers
XMOW3 oc3 swb3 os3 vcp sky130_fd_pr__pfet_01v8_lvt w=5.383 l=0.35 nf=2 ad=1.561 as=1.561 pd=11.93 ps=11.93
XMOC3 cp pbc oc3 vcp sky130_fd_pr__pfet_01v8_lvt w=21.53 l=0.5 nf=4 ad=4.683 as=4.683 pd=34.04 ps=34.04
XMOS2 os2 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=11.28 l=1 nf=4 ad=2.453 as=2.453 pd=18.66 ps=18.66 $ 18.75 uA, 4 unit fingers
XMOW2 oc2 swb2 os2 vcp sky130_fd_pr__pfet_01v8_lvt w=2.692 l=0.35 ad=0.7808 as=0.7808 pd=5.965 ps=5.965
XMOC2 cp pbc oc2 vcp sky130_fd_pr__pfet_01v8_lvt w=10.77 l=0.5 nf=2 ad=3.123 as=3.123 pd=22.7 ps=22.7
XMOS1 os1 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=5.64 l=1 nf=2 ad=1.636 as=1.636 pd=12.44 ps=12.44 $ 9.4 uA, 2 unit fingers
XMOW1 oc1 swb1 os1 vcp sky130_fd_pr__pfet_01v8_lvt w=1.345 l=0.35 ad=0.39 as=0.39 pd=3.27 ps=3.27
XMOC1 cp pbc oc1 vcp sky130_fd_pr__pfet_01v8_lvt w=5.38 l=0.5 ad=1.56 as=1.56 pd=11.34 ps=11.34
XMOS0 os0 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.82 l=1 ad=0.8178 as=0.8178 pd=6.22 ps=6.22 $ 4.7 uA, the unit finger
XMOW0 oc0 swb0 os0 vcp sky130_fd_pr__pfet_01v8_lvt w=0.6725 l=0.35 ad=0.195 as=0.195 pd=1.925 ps=1.925
XMOC0 cp pbc oc0 vcp sky130_fd_pr__pfet_01v8_lvt w=2.69 l=0.5 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* DN SOURCE AND STEERING
XMDN nx nb vss vss sky130_fd_pr__nfet_01v8 w=600 l=4.5 nf=40 ad=91.35 as=91.35 pd=642.2 ps=642.2 $ 1 mA, 15 um fingers, wider ones break LU.2
XMSD cp dn nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ about 0.2 V at 1 mA
XMSR dmp dnb nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ dump into dmp while dn is low

* UP SOURCE AND STEERING
* Steered like DN, because a switched source dumps the charge of its own source node into cp
* at every reset pulse.
XMUP px iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=196.4 l=0.5 nf=22 ad=31.07 as=31.07 pd=221.2 ps=221.2 $ 1 mA
XMSU cp upb px vcp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 0.35 V at 0.9 mA, MUP keeps 0.4 V at cp = 0.75 V
XMSV dmp up px vcp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ dump into dmp while up is low, where it feeds MDN between pulses

* DUMP BUFFER
* Both sources dump into dmp, and an amplifier holds dmp at cp, so the DN current is no longer
* drawn from vcp. Between pulses the UP current feeds MDN through dmp. During a DN pulse it
* charges CD instead, which lifts dmp by about 0.19 V, and MS sinks it before the next pulse.
* MUP keeps only 0.4 V while it dumps, so it runs up to 14 % short of MDN at cp = 0.75 V, and
* MPP makes up the difference.
XMPT tp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 3.5 uA, one of MPD's fingers, slow on purpose
XMP1 dn1 dmp tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet pair covers the low end of cp
XMP2 gs cp tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MP1
XMN3 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMN4 gs dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MN3
XMNT tn nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=4.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 4 uA, L as MND
XMN1 dp1 dmp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet pair covers the high end of cp
XMN2 gs cp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MN1
XMP3 dp1 dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMP4 gs dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MP3
XCC gs dmp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, Miller compensation
XMS dmp gs vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ sinks the pull-up and the UP charge of each DN pulse
XMPP dmp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=10 ad=26.1 as=26.1 pd=183.5 ps=183.5 $ 220 to 320 uA over the corners, at least 1.9 times the shortfall of MUP at cp = 0.75 V
XCD dmp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=4 $ 6 pF for the 1.4 pC of UP current in a DN pulse

.ends cp_fine

.subckt cp_coarse up upb dn dnb enb swb3 swb2 swb1 swb0 iref cpc vcp vss

* BIAS
XMPD iref iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=84.96 l=2 nf=36 ad=13 as=13 pd=100.7 ps=100.7 $ 42.7 legs of the 0.47 uA LSB, 36 unit fingers in quarters, two beside the legs and one in each of the rows above and below
XMPN nb iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=160.48 l=2 nf=68 ad=23.95 as=23.95 pd=185.5 ps=185.5 $ 37.8 uA into the nfet reference, 68 unit fingers, which keeps MDN at its 92 uA and the static phase at the fine pump's
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ 1:2.5 of MDN at its current density, L = 4 um for flicker
XMNC pbc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA for the cascode bias, L as MND
XMPC pbc pbc vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbc 0.67 V under vcp

* OFFSET SOURCE
* Weak inversion throughout, because source and cascode share 0.3 V at cpc = 1.2 V.
XMOSbase osbase iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=56.64 l=2 nf=24 ad=8.897 as=8.897 pd=68.9 ps=68.9 $ 11.25 uA in 24 unit fingers
XMOWbase ocbase enb osbase vcp sky130_fd_pr__pfet_01v8_lvt w=7.075 l=0.35 ad=2.052 as=2.052 pd=14.73 ps=14.73 $ 10 mV
XMOCbase cpc pbc ocbase vcp sky130_fd_pr__pfet_01v8_lvt w=113.2 l=1 nf=14 ad=18.76 as=18.76 pd=134 ps=134 $ twice the width of its leg, for a low Vdsat
XMOS3 os3 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=18.88 l=2 nf=8 ad=3.422 as=3.422 pd=26.5 ps=26.5 $ 3.75 uA, 8 unit fingers
XMOW3 oc3 swb3 os3 vcp sky130_fd_pr__pfet_01v8_lvt w=2.359 l=0.35 ad=0.684 as=0.684 pd=5.298 ps=5.298
XMOC3 cpc pbc oc3 vcp sky130_fd_pr__pfet_01v8_lvt w=37.74 l=1 nf=4 ad=8.208 as=8.208 pd=58.35 ps=58.35
XMOS2 os2 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=9.44 l=2 nf=4 ad=2.053 as=2.053 pd=15.9 ps=15.9 $ 1.9 uA, 4 unit fingers
XMOW2 oc2 swb2 os2 vcp sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XMOC2 cpc pbc oc2 vcp sky130_fd_pr__pfet_01v8_lvt w=18.88 l=1 nf=2 ad=5.475 as=5.475 pd=38.92 ps=38.92
XMOS1 os1 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4.72 l=2 nf=2 ad=1.369 as=1.369 pd=10.6 ps=10.6 $ 0.94 uA, 2 unit fingers
XMOW1 oc1 swb1 os1 vcp sky130_fd_pr__pfet_01v8_lvt w=0.59 l=0.35 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMOC1 cpc pbc oc1 vcp sky130_fd_pr__pfet_01v8_lvt w=9.44 l=1 nf=2 ad=2.738 as=2.738 pd=20.04 ps=20.04
XMOS0 os0 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.36 l=2 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ 0.47 uA, the unit finger
XMOW0 oc0 swb0 os0 vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOC0 cpc pbc oc0 vcp sky130_fd_pr__pfet_01v8_lvt w=4.72 l=1 nf=2 ad=1.369 as=1.369 pd=10.6 ps=10.6

* CASCODE BIAS
* Replicas of MCN and MCP over 0.15 V, which leaves MCN 0.13 V at cpc = 0.3 V.
XMPF vcn iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=60.34 l=2 nf=6 ad=11.67 as=11.67 pd=82.77 ps=82.77 $ 10 uA; fingers over 7 um take 30 % less current than MPD's unit fingers
XMRN vcn vcn rx vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MCN at a tenth
XRX rx vss vss sky130_fd_pr__res_high_po_0p69 l=30.7 $ 15 kohm
XCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF
XRY vcp ry vss sky130_fd_pr__res_high_po_0p69 l=30.7 $ 15 kohm
XMRP vcpb vcpb ry vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MCP at a tenth
XMNF vcpb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 10 uA, L as MND
XCP vcpb vcp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF

* DUMP BUFFER
* Both sources are steered between cpc and dmp, and an amplifier holds dmp at cpc, so nx and px
* do not move when the current changes path. With a fixed dump level they swing by up to 0.9 V
* over the coarse range, and the charge they move at each edge shifts the static phase by
* 30 degrees. Two input pairs cover 0.3 to 1.2 V. The 10 pF on dmp takes the dumped UP current
* during a DN pulse.
XMPT tp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=29 l=2 nf=3 ad=5.607 as=5.607 pd=39.83 ps=39.83 $ 5 uA, slow on purpose
XMP1 dn1 dmp tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet pair works below cpc = 0.9 V
XMP2 gs cpc tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMN4 gs dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT tn nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 5 uA, L as MND
XMN1 dp1 dmp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet pair works above cpc = 0.5 V
XMN2 gs cpc tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 dp1 dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMP4 gs dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC gs dmp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=2 $ 3 pF, Miller compensation
XMS dmp gs vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ sinks the pull-up and the dumped surplus
XMPP dmp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=242.4 l=2 nf=24 ad=38.08 as=38.08 pd=270.1 ps=270.1 $ 40 uA pull-up
XCD dmp vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=6 $ 10.8 pF

* DN SOURCE AND STEERING
XMDN nx nb vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=40 ad=48.72 as=48.72 pd=348.2 ps=348.2 $ 100 uA, twice the width for twice the length, fingers as MND, interleaved with it
XMCN nc vcn nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds MDN at 0.15 V whatever cpc is
XMSD cpc dn nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 mV at 100 uA
XMSR dmp dnb nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSD

* UP SOURCE AND STEERING
XMUP px iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=575 l=2 nf=44 ad=87.16 as=87.16 pd=614.5 ps=614.5 $ 90 uA
XMCP pc vcpb px vcp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds MUP at 0.15 V
XMSU cpc upb pc vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 mV at 100 uA
XMSV dmp up pc vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSU

.ends cp_coarse
