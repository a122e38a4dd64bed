.subckt pll_core a b
xpair a b cp_pair
xosc a b osc
xrest a b rest m=2
.ends pll_core

.subckt cp_pair a b
xinner a b inner
xcap a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends cp_pair

.subckt inner a b
xm1 a b b b sky130_fd_pr__nfet_01v8 w=10 l=1
.ends inner

.subckt osc a b
xm2 a b b b sky130_fd_pr__pfet_01v8 w=20 l=1
xcap a b sky130_fd_pr__cap_mim_m3_1 w=19 l=19
.ends osc

.subckt rest a b
xm3 a b b b sky130_fd_pr__nfet_01v8 w=5 l=1
xcap a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends rest
