.subckt sensor up dn clk tap1 tap0 trip iref vcp vss

* INPUT DRIVERS
* up and dn are the PFD's flip-flop outputs qu and qd, ahead of the drivers that the pump pair loads.
* Both pulses pass through the same inverting cell, so their widths grow by the same amount and
* the difference DN - UP keeps no cell skew.
XDD dn vss vss vcp vcp dnb_drive sky130_fd_sc_hd__inv_2
XDU up vss vss vcp vcp upb_drive sky130_fd_sc_hd__inv_2
XCK clk vss vss vcp vcp clock sky130_fd_sc_hd__buf_2

* THRESHOLD LADDER
* Units of 2k from vss: 24 to tap_base, then 16.75, 2 and 1.9 to the low, search and high taps, and 75.35 to vcp.
* The taps sit 2.3 deg above 48, 54 and 60 deg of DN - UP. With the flip-flops equally loaded, DN - UP
* at the averager reads 1.3 to 1.8 deg wider than the phase between ref and fb at tt and both crossings.
* The trim settles up to one code (1.5 to 1.8 deg) below the phase at which the search tap trips,
* so the search tap is placed near 54.9 deg of input phase, which centres the trimmed phase on 54.
* XL2 and the step units are trimmed for the load of the two averagers.
XL1 vss tap_base vss sky130_fd_pr__res_high_po_0p35 l=47.27      $ 24 units
XL2 tap_base tap_low vss sky130_fd_pr__res_high_po_0p35 l=31.20      $ 3.79 um shorter than with the unbalanced flip-flops, moves every tap 5.5 deg down
XL3 tap_low tap_search vss sky130_fd_pr__res_high_po_0p35 l=3.133
XL4 tap_search tap_high vss sky130_fd_pr__res_high_po_0p35 l=2.968      $ 0.3 deg short of 2 units, centres the high tap over the crossings
XL5 tap_high vcp vss sky130_fd_pr__res_high_po_0p35 l=150.575    $ 75.35 units, keeps 6 uA in the ladder

* TAP SELECT
* 00 and 11 pick the search tap, 01 the low tap and 10 the high tap.
XT1 tap1 vss vss vcp vcp tap1b sky130_fd_sc_hd__inv_1
XT0 tap0 vss vss vcp vcp tap0b sky130_fd_sc_hd__inv_1
XSL tap1 tap0b vss vss vcp vcp sel_low sky130_fd_sc_hd__nor2_1
XSH tap1b tap0 vss vss vcp vcp sel_high sky130_fd_sc_hd__nor2_1
XSS sel_low sel_high vss vss vcp vcp sel_search sky130_fd_sc_hd__nor2_1
XIL sel_low vss vss vcp vcp sel_lowb sky130_fd_sc_hd__inv_1
XIH sel_high vss vss vcp vcp sel_highb sky130_fd_sc_hd__inv_1
XIS sel_search vss vss vcp vcp sel_searchb sky130_fd_sc_hd__inv_1
XSNL tap_low sel_low tap_selected vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPL tap_low sel_lowb tap_selected vcp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNS tap_search sel_search tap_selected vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPS tap_search sel_searchb tap_selected vcp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNH tap_high sel_high tap_selected vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPH tap_high sel_highb tap_selected vcp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Always-on copy of one switch in the other path, so both averagers see the same switch resistance.
XSND tap_base vcp tap_fixed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPD tap_base vss tap_fixed vcp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AVERAGERS
* sum_p settles at (vcp (1 - UP) + tap_base) / 2 and sum_n at (vcp (1 - DN) + tap_selected) / 2,
* so they cross where DN - UP equals the tap difference over vcp.
XRUP upb_drive sum_p vss sky130_fd_pr__res_high_po_0p35 l=502    $ 500k, large against the 1k cell outputs
XRTP tap_fixed sum_p vss sky130_fd_pr__res_high_po_0p35 l=502
XC1P sum_p vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11              $ 0.25 pF, slowest pole of the two stages near 0.3 us
XRAP sum_p average_p vss sky130_fd_pr__res_high_po_0p35 l=502    $ second pole keeps the 100 MHz ripple near 0.1 mV
XC2P average_p vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRDN dnb_drive sum_n vss sky130_fd_pr__res_high_po_0p35 l=502
XRTN tap_selected sum_n vss sky130_fd_pr__res_high_po_0p35 l=502
XC1N sum_n vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRAN sum_n average_n vss sky130_fd_pr__res_high_po_0p35 l=502
XC2N average_n vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* PREAMPLIFIER BIAS
XMPD iref iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ takes the 20 uA from bias
XMPM tailbias iref vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNT ptail tailbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ 20 uA tail, Vdsat near 0.2 V

* PREAMPLIFIER
* It keeps latch kickback off the 500k nodes. The load resistors and the bias resistor are both
* res_high_po, so the 0.4 V drop and the latch common mode of 1.1 V hold over corners.
XMA pre_n average_p ptail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16     $ large for offset, lvt for tail headroom
XMB pre_p average_n ptail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRPN vcp pre_n vss sky130_fd_pr__res_high_po_0p35 l=39.2        $ 40k, gain near 10
XRPP vcp pre_p vss sky130_fd_pr__res_high_po_0p35 l=39.2

* LATCH
* Resets high while clock is low and decides on the rising edge of the reference.
XMT latchtail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIL xl pre_p latchtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIR xr pre_n latchtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL outl outr xl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR outr outl xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL outl outr vcp vcp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR outr outl vcp vcp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRL outl clock vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRR outr clock vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXL xl clock vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXR xr clock vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH
XQ outl decision_b vss vss vcp vcp decision sky130_fd_sc_hd__nand2_1
XQB outr decision vss vss vcp vcp decision_b sky130_fd_sc_hd__nand2_1
XTR decision vss vss vcp vcp trip sky130_fd_sc_hd__buf_2

* WIRE LOADS
Cwire_average_p average_p vss 5f                                 $ wire load estimate
Cwire_average_n average_n vss 5f                                 $ wire load estimate
Cwire_clock clock vss 10f                                        $ wire load estimate, clock to the latch
Cwire_trip trip vss 15f                                          $ wire load estimate, route to the logic

.ends sensor
