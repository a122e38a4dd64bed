.subckt vco_buf outp outn clk vdd vss

* INPUT COUPLING
xcinp outp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ 100 fF, 10x the inverter input
xcinn outn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SELF-BIASED INVERTERS
* Each input sits at its own trip point through 55 kohm, so the edges stay near 50 % duty
* whatever the tank common mode.
xrfp inp midp vss sky130_fd_pr__res_high_po_0p35 l=50
xpsp midp inp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsp midp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfn inn midn vss sky130_fd_pr__res_high_po_0p35 l=50
xpsn midn inn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn midn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xpdp drvp midp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xndp drvp midp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcdum midn vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1                $ stands for the second stage, so both tank sides see one load

* CLOCK DRIVER
xpo clk drvp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16       $ 60 fF of divider, output buffer and wire
xno clk drvp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends vco_buf
