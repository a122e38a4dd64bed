.subckt filter_coarse cpc vtune_c preset vcp vss

* COARSE CAPACITOR
XCC cpc vss sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 m=84 $ 84 x 1.79 pF = 150 pF
XRL cpc vtune_c sky130_fd_pr__res_generic_po w=1 l=2 $ 96 ohm poly link to the varactor line

* PRESET INVERTER
XMPI presetb preset vcp vcp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, small
XMNI presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MID-RANGE TAP
* The divider is switched at both ends so that it draws nothing outside the band search.
* With Cc the preset settles with a time constant of 0.8 us, to about 0.735 V at tt.
XMPT top presetb vcp vcp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small against 10 kohm
XRT1 top tap vss sky130_fd_pr__res_high_po_0p69 l=20.1 $ 10 kohm
XRT2 tap bottom vss sky130_fd_pr__res_high_po_0p69 l=20.1 $ 10 kohm
XMNT bottom preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MPT

* PRESET SWITCH
XMPS vtune_c presetb tap vcp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small against the 5 kohm tap
XMNS vtune_c preset tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends filter_coarse
