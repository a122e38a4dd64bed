.subckt cp_coarse up upb dn dnb en trim3 trim2 trim1 trim0 iref cpc vcp vss

* BIAS
XMPD iref iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=85.33 l=2 nf=8 ad=15.47 as=15.47 pd=109.6 ps=109.6 $ 42.7 legs of the 0.47 uA LSB
XMPN nb iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=85.33 l=2 nf=8 ad=15.47 as=15.47 pd=109.6 ps=109.6 $ 20 uA into the nfet reference
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ same current density as MDN
XMNC pbc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA for the cascode bias
XMPC pbc pbc vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbc 0.67 V under vcp

* TRIM AND ENABLE
XGE en vss vss vcp vcp enb sky130_fd_sc_hd__inv_1
XG3 trim3 en vss vss vcp vcp swb3 sky130_fd_sc_hd__nand2_1
XG2 trim2 en vss vss vcp vcp swb2 sky130_fd_sc_hd__nand2_1
XG1 trim1 en vss vss vcp vcp swb1 sky130_fd_sc_hd__nand2_1
XG0 trim0 en vss vss vcp vcp swb0 sky130_fd_sc_hd__nand2_1

* OFFSET SOURCE
* Weak inversion throughout, because source and cascode share 0.3 V at cpc = 1.2 V.
XMOSbase osbase iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=56.6 l=2 nf=7 ad=9.379 as=9.379 pd=67.01 ps=67.01 $ 11.25 uA, sized on the bench to match the fine static phase
XMOWbase ocbase enb osbase vcp sky130_fd_pr__pfet_01v8_lvt w=7.075 l=0.35 ad=2.052 as=2.052 pd=14.73 ps=14.73 $ 10 mV
XMOCbase cpc pbc ocbase vcp sky130_fd_pr__pfet_01v8_lvt w=113.2 l=1 nf=14 ad=18.76 as=18.76 pd=134 ps=134 $ twice the width of its leg, for a low Vdsat
XMOS3 os3 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=18.87 l=2 nf=2 ad=5.472 as=5.472 pd=38.9 ps=38.9 $ 3.75 uA
XMOW3 oc3 swb3 os3 vcp sky130_fd_pr__pfet_01v8_lvt w=2.359 l=0.35 ad=0.684 as=0.684 pd=5.298 ps=5.298
XMOC3 cpc pbc oc3 vcp sky130_fd_pr__pfet_01v8_lvt w=37.74 l=1 nf=4 ad=8.208 as=8.208 pd=58.35 ps=58.35
XMOS2 os2 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=9.44 l=2 ad=2.738 as=2.738 pd=19.46 ps=19.46 $ 1.9 uA
XMOW2 oc2 swb2 os2 vcp sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
XMOC2 cpc pbc oc2 vcp sky130_fd_pr__pfet_01v8_lvt w=18.88 l=1 nf=2 ad=5.475 as=5.475 pd=38.92 ps=38.92
XMOS1 os1 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4.72 l=2 ad=1.369 as=1.369 pd=10.02 ps=10.02 $ 0.94 uA
XMOW1 oc1 swb1 os1 vcp sky130_fd_pr__pfet_01v8_lvt w=0.59 l=0.35 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMOC1 cpc pbc oc1 vcp sky130_fd_pr__pfet_01v8_lvt w=9.44 l=1 nf=2 ad=2.738 as=2.738 pd=20.04 ps=20.04
XMOS0 os0 iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2.36 l=2 ad=0.6844 as=0.6844 pd=5.3 ps=5.3 $ 0.47 uA
XMOW0 oc0 swb0 os0 vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOC0 cpc pbc oc0 vcp sky130_fd_pr__pfet_01v8_lvt w=4.72 l=1 nf=2 ad=1.369 as=1.369 pd=10.6 ps=10.6

* CASCODE BIAS
* Replicas of MCN and MCP over 0.15 V, which leaves MCN 0.13 V at cpc = 0.3 V.
XMPF vcn iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=42.67 l=2 nf=4 ad=9.281 as=9.281 pd=65.75 ps=65.75 $ 10 uA
XMRN vcn vcn rx vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MCN at a tenth
XRX rx vss vss sky130_fd_pr__res_high_po_0p69 l=30.7 $ 15 kohm
XCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF
XRY vcp ry vss sky130_fd_pr__res_high_po_0p69 l=30.7 $ 15 kohm
XMRP vcpb vcpb ry vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MCP at a tenth
XMNF vcpb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 10 uA
XCP vcpb vcp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF

* DUMP BUFFER
* Both sources are steered between cpc and dmp, and an amplifier holds dmp at cpc, so nx and px
* do not move when the current changes path. With a fixed dump level they swing by up to 0.9 V
* over the coarse range, and the charge they move at each edge shifts the static phase by
* 30 degrees. Two input pairs cover 0.3 to 1.2 V. The 10 pF on dmp takes the dumped UP current
* during a DN pulse.
XMPT tp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=21.33 l=2 nf=2 ad=6.186 as=6.186 pd=43.82 ps=43.82 $ 5 uA, slow on purpose
XMP1 dn1 dmp tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet pair works below cpc = 0.9 V
XMP2 gs cpc tp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMN4 gs dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT tn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
XMN1 dp1 dmp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet pair works above cpc = 0.5 V
XMN2 gs cpc tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 dp1 dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um for gain
XMP4 gs dp1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC gs dmp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=2 $ 3 pF, Miller compensation
XMS dmp gs vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ sinks the pull-up and the dumped surplus
XMPP dmp iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=170.7 l=2 nf=16 ad=27.85 as=27.85 pd=197.3 ps=197.3 $ 40 uA pull-up
XCD dmp vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=6 $ 10.8 pF

* DN SOURCE AND STEERING
XMDN nx nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=26.1 as=26.1 pd=185.2 ps=185.2 $ 100 uA
XMCN nc vcn nx vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds MDN at 0.15 V whatever cpc is
XMSD cpc dn nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 mV at 100 uA
XMSR dmp dnb nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSD

* UP SOURCE AND STEERING
XMUP px iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=426.7 l=2 nf=32 ad=65.74 as=65.74 pd=463.2 ps=463.2 $ 100 uA
XMCP pc vcpb px vcp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds MUP at 0.15 V
XMSU cpc upb pc vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 mV at 100 uA
XMSV dmp up pc vcp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSU

.ends cp_coarse
