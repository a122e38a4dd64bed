.subckt filter_fine cp vtune_f vcp vss

* BIAS DIVIDER AT THE PUMP NODE
* The divider sits on cp, not on vtune_f. With C2 loading cp through R2 this puts the poles at
* 3.7 and 8.6 MHz with 1 pF in all at vtune_f, and at 3.2 and 7.9 MHz with the oscillator's load.
XRB1 vcp cp vss sky130_fd_pr__res_high_po_0p69 l=20.5 $ 10.2 kohm, Thevenin 5.1 kohm with RB2
XRB2 cp vss vss sky130_fd_pr__res_high_po_0p69 l=20.5 $ 10.2 kohm, holds cp at vcp/2

* C1
XC1 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=4 $ 4 x 1.5 pF

* R2 AND C2
XR2 cp vtune_f vss sky130_fd_pr__res_high_po_0p69 l=53.14 $ 26.5 kohm, the lower pole cuts the modulator's noise and leaves 57.9 deg at ss
XC2 vtune_f vss sky130_fd_pr__cap_mim_m3_1 w=19.46 l=19.46 $ 0.78 pF, the drawn oscillator's wells and wiring add 0.23 pF more than its schematic did

.ends filter_fine
