.subckt pll_core a b
xdrawn a b cp_pair
xother a b other m=2
.ends pll_core

.subckt cp_pair a b
xinner a b inner
xcap a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends cp_pair

.subckt inner a b
xm1 a b b b sky130_fd_pr__nfet_01v8 w=10 l=1
.ends inner

.subckt other a b
xm2 a b b b sky130_fd_pr__pfet_01v8 w=5 l=1 m=2
+ ad=1
xr a b b sky130_fd_pr__res_high_po_0p35 l=6 $ comment
xc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xg a b b b b a sky130_fd_sc_hd__inv_1
.ends other
