* Cells for the edge parsing tests, in the forms of the kit and of the project's parents
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X
X0 a_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 a_2 a_1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=500000u
X3 a_2 a_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=500000u
X4 X a_2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 X a_2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__dlygate4sd3_1

.subckt pump_path vdd vss ref fb cp
* RECEIVERS
xbref ref vss vss vcp vcp ref_in sky130_fd_sc_hd__buf_2
xbfb fb vss vss vcp vcp fb_in sky130_fd_sc_hd__buf_2
xpfd ref_in fb_in en up upb dn dnb qu qd vcp vss pfd
cw_ref ref_in vss 12f
cw_fb fb_in vss 12f
cw_up up vss 3f                              $ 30 um from the PFD to the pair's edge
cw_cp cp vss 0.02p
cw_pair up dn 5f
.ends pump_path

.subckt outbuf in out vdd vss
x1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
x1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
x2p out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
x2n vss n1 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends outbuf
