.subckt vco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd vss ibias preset

* TAIL SOURCE
xpdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2        $ 20 uA from bias, two fingers of the tail
xptail ct pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=600       $ 6 mA; at 1 um and twice the width the overdrive stays that of 0.5 um, so the bias output keeps its headroom cold at ss
xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                            $ 1.8 pF, shorts tail noise at 2 f0

* GATE FILTER
* The resistor and the tail gate make a pole near 9 kHz, so its thermal noise and the bias
* flicker fall off well below the loop bandwidth. It would take tens of microseconds to settle,
* so the switch shorts it while preset is high (start-up wait and every band search). The gate
* sits about 0.4 to 0.6 V above vss, where a pfet switch would not turn on, so the switch is one nfet.
xrgate ibias pgate vss sky130_fd_pr__res_high_po_0p35 l=950                                                 $ 1 Mohm
xcgate pgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                       $ 1.8 pF beside about 16 pF of tail gate
xnshort ibias preset pgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ small, so the charge left on the gate when it opens moves f0 by kHz

* CROSS-COUPLED PAIR
xnp outp outn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9      $ starts band 15 at ss, 125 C with 0.57 V of swing
xnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9

* FIXED CAPACITANCE
xcfix1 outp outn sky130_fd_pr__cap_mim_m3_1 w=18.98 l=18.98                  $ 1.46 pF in two units, band 7 at 2.37 GHz until trimmed for the drawn wiring
xcfix2 outp outn sky130_fd_pr__cap_mim_m3_1 w=18.98 l=18.98
cwirep outp vss 30f                                                          $ wire load estimate, coil to pair, bank and varactors
cwiren outn vss 30f                                                          $ wire load estimate

* BAND BANK
* A high bit switches its capacitors in, so the frequency falls as the code rises. An open
* bit's nodes sit at ct through 23 kohm, which keeps the switch off and its junctions reverse
* biased while the tank swings them by half a volt.
xcb0p outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0                $ 102 fF a side, one step of 25 MHz
xcb0n outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xsw0 bankp0 band0 bankn0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9     $ width scales with the bit, so every bit has one Q
xpd0p bankp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd0n bankn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru0p bankp0 ct vss sky130_fd_pr__res_high_po_0p35 l=22
xru0n bankn0 ct vss sky130_fd_pr__res_high_po_0p35 l=22

xcb1p outp bankp1 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcb1n outn bankn1 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xsw1 bankp1 band1 bankn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22
xpd1p bankp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1n bankn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru1p bankp1 ct vss sky130_fd_pr__res_high_po_0p35 l=22
xru1n bankn1 ct vss sky130_fd_pr__res_high_po_0p35 l=22

xcb2p outp bankp2 sky130_fd_pr__cap_mim_m3_1 w=14.16 l=14.16
xcb2n outn bankn2 sky130_fd_pr__cap_mim_m3_1 w=14.16 l=14.16
xsw2 bankp2 band2 bankn2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.86 as=9.86 pd=77.86 ps=77.86
xpd2p bankp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2n bankn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru2p bankp2 ct vss sky130_fd_pr__res_high_po_0p35 l=22
xru2n bankn2 ct vss sky130_fd_pr__res_high_po_0p35 l=22

xcb3p outp bankp3 sky130_fd_pr__cap_mim_m3_1 w=20.09 l=20.09
xcb3n outn bankn3 sky130_fd_pr__cap_mim_m3_1 w=20.09 l=20.09
xsw3 bankp3 band3 bankn3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=64 ad=19.14 as=19.14 pd=151.1 ps=151.1
xpd3p bankp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3n bankn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xru3p bankp3 ct vss sky130_fd_pr__res_high_po_0p35 l=22
xru3n bankn3 ct vss sky130_fd_pr__res_high_po_0p35 l=22

* BIAS LADDER
* Ten equal segments of 0.5 kohm from vcp, 0.15 V a tap. The ladder is kept this stiff
* because the varactor gates return their rectified charge through it when the swing changes,
* and a soft ladder drags every tap for tens of nanoseconds.
xlad1 tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
xlad2 tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad3 tap3 tap2 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad4 tap4 tap3 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad5 tap5 tap4 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad6 tap6 tap5 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad7 tap7 tap6 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad8 tap8 tap7 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad9 tap9 tap8 vss sky130_fd_pr__res_high_po_1p41 l=1
xlad10 vcp tap9 vss sky130_fd_pr__res_high_po_1p41 l=1

* FINE VARACTOR
* Seven slices with gates 0.15 V apart keep the summed slope when the kit moves the C-V
* curve by 112 mV. Gate to nwell stays under 1.4 V with vtune_f near 0.75 V.
xvf1p outp finep1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5                    $ 150 fF, 5x the slice
xvf1n outn finen1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv1p finep1 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2            $ narrow fingers keep the poly loss low
xvv1n finen1 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf1p finep1 tap4 vss sky130_fd_pr__res_high_po_0p35 l=9                  $ 10 kohm, 2 ns with its gate
xrf1n finen1 tap4 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf2p outp finep2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf2n outn finen2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv2p finep2 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv2n finen2 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf2p finep2 tap5 vss sky130_fd_pr__res_high_po_0p35 l=9
xrf2n finen2 tap5 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf3p outp finep3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf3n outn finen3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv3p finep3 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv3n finen3 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf3p finep3 tap6 vss sky130_fd_pr__res_high_po_0p35 l=9
xrf3n finen3 tap6 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf4p outp finep4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf4n outn finen4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv4p finep4 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv4n finen4 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf4p finep4 tap7 vss sky130_fd_pr__res_high_po_0p35 l=9
xrf4n finen4 tap7 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf5p outp finep5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf5n outn finen5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv5p finep5 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv5n finen5 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf5p finep5 tap8 vss sky130_fd_pr__res_high_po_0p35 l=9
xrf5n finen5 tap8 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf6p outp finep6 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf6n outn finen6 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv6p finep6 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv6n finen6 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf6p finep6 tap9 vss sky130_fd_pr__res_high_po_0p35 l=9
xrf6n finen6 tap9 vss sky130_fd_pr__res_high_po_0p35 l=9

xvf7p outp finep7 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvf7n outn finen7 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xvv7p finep7 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xvv7n finen7 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
xrf7p finep7 vcp vss sky130_fd_pr__res_high_po_0p35 l=9
xrf7n finen7 vcp vss sky130_fd_pr__res_high_po_0p35 l=9

* COARSE VARACTOR
* Slices 1 and 2 (gates at 0.75 and 0.9 V) carry the range below the 0.75 V preset, and slices 3
* and 4 (1.35 V and vcp) the range above it. Under the tank's swing each slice turns over about
* 0.4 V below its gate at ss and 0.15 V below it at ff, so each pair keeps its own side at both
* corners. Slice 4 sees up to 1.7 V from gate to well (ff, band 0, vtune_c at 0.3 V).
xvc1p outp coarsep1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ 460 fF, 2.4x the slice at accumulation
xvc1n outn coarsen1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvw1p coarsep1 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xvw1n coarsen1 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xrc1p coarsep1 tap5 vss sky130_fd_pr__res_high_po_0p35 l=2.5                $ 3.5 kohm, 2 ns with its gate
xrc1n coarsen1 tap5 vss sky130_fd_pr__res_high_po_0p35 l=2.5

xvc2p outp coarsep2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvc2n outn coarsen2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvw2p coarsep2 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xvw2n coarsen2 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xrc2p coarsep2 tap6 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrc2n coarsen2 tap6 vss sky130_fd_pr__res_high_po_0p35 l=2.5

xvc3p outp coarsep3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvc3n outn coarsen3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvw3p coarsep3 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xvw3n coarsen3 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xrc3p coarsep3 tap9 vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrc3n coarsen3 tap9 vss sky130_fd_pr__res_high_po_0p35 l=2.5

xvc4p outp coarsep4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ as slice 1; the four slices keep K_vc under 92 MHz/V
xvc4n outn coarsen4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xvw4p coarsep4 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14          $ a full slice, for the hot coil's 12 MHz of drift at ss
xvw4n coarsen4 vtune_c vss sky130_fd_pr__cap_var_lvt w=3 l=0.5 vm=14
xrc4p coarsep4 vcp vss sky130_fd_pr__res_high_po_0p35 l=2.5                 $ vcp, one step above the ladder's last tap
xrc4n coarsen4 vcp vss sky130_fd_pr__res_high_po_0p35 l=2.5
.ends vco
