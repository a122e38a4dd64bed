.subckt ldo vdd vbg vcp vss

* REFERENCE FILTER
XRF vbg vref vss sky130_fd_pr__res_high_po_0p35 l=200            $ about 200k
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6            $ 11 pF, corner near 70 kHz

* TAIL BIAS
XRB vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=60            $ 15 uA from vdd, so the amplifier runs before vcp is up
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 4x the bias, 65 uA tail

* ERROR AMPLIFIER
* The feedback input sits on the diode side, so the output node rises with vcp and closes the pass gate.
XM1 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ weak inversion for gm, lvt leaves headroom for the tail
XM2 mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and lvt, so the gate can rise to vdd - 0.15 V with the pair balanced
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* GATE COMPENSATION
* The capacitor goes to vdd and not to vcp, so the pass gate follows vdd ripple above the loop bandwidth.
XRZ gate gatez vss sky130_fd_pr__res_high_po_0p35 l=0.5         $ about 1.5k
XCG gatez vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21               $ 0.9 pF, sets crossover near 40 MHz at tt
Cwire_gate gate vss 30f                                          $ wire load estimate, gate strap along the pass array

* PASS DEVICE
* L is 0.5 and not 0.35. The shorter lvt device leaks 60 uA at ff and 125 C with the gate at vdd, and vcp
* drifts up at light load. This one leaks 13 uA.
XMP vcp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1   $ 2 mA at 0.21 V drop, ss 125 C

* FEEDBACK DIVIDER
* Five equal units, one above the tap and four below, give a ratio of 0.8 that tracks over corners.
XD1 vcp fb vss sky130_fd_pr__res_high_po_0p35 l=14               $ 15k units, 20 uA in the string
XD2 fb div2 vss sky130_fd_pr__res_high_po_0p35 l=14
XD3 div2 div3 vss sky130_fd_pr__res_high_po_0p35 l=14
XD4 div3 div4 vss sky130_fd_pr__res_high_po_0p35 l=14
XD5 div4 vss vss sky130_fd_pr__res_high_po_0p35 l=14

* OUTPUT CAPACITORS
* The series resistor gives the zero that carries the loop phase through crossover. Near dropout the pass
* output conductance reaches 5 mS, so the rejection at 1 MHz comes from loop gain and not from the capacitor.
XRE vcp vcpesr vss sky130_fd_pr__res_high_po_5p73 l=1.5          $ about 160 ohm, 45 deg margin down to 20 uA of load
XCO vcpesr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56         $ 100 pF
XCD vcp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12            $ 22 pF direct, takes the pump edges
Cwire_vcp vcp vss 50f                                            $ wire load estimate, vcp trunk

.ends ldo
