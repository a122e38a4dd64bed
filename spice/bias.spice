.subckt bias vcp vbg iref_f iref_c iref_s iref_v vss

* AMPLIFIER BIAS
XRT vcp tb vss sky130_fd_pr__res_high_po_0p69 l=190 $ 90 kohm, about 8 uA
XMTD tb tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for matching with MT
XMT tail tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail

* AMPLIFIER
XM1 o1 vr tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ vr side, diode load
XM2 vg vbg tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as M1
XM3 o1 o1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so o1 stays near vg
XM4 vg o1 vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as M3
XCC vg vcp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=4 $ 4 pF, dominant pole

* REFERENCE CURRENT
* A pfet pass device stands in for the follower, because an nfet follower would need its gate
* near 2 V. It runs in weak inversion so that vg stays near 0.9 V, where M2 still has headroom.
XMP vr vg vcp vcp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 20 uA
XR vr vss vss sky130_fd_pr__res_high_po_0p69 l=126.3 $ 60 kohm, vbg / 20 uA

* MIRRORS
XMPM nd vg vcp vcp sky130_fd_pr__pfet_01v8_lvt w=77.2 l=2 nf=8 ad=13.99 as=13.99 pd=99.4 ps=99.4 $ 3 % narrower than MP for its larger Vds
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um so the outputs match at 1 V more Vds
XMNF iref_f nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to cp_fine
XMNC iref_c nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to cp_coarse
XMNS iref_s nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to sensor
XMNV iref_v nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to vco

.ends bias
