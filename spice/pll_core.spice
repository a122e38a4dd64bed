.subckt pll_core vdd vss vbg ref en preset trim3 trim2 trim1 trim0 band3 band2 band1 band0 p3 p2 p1 p0 tap1 tap0 fb_logic trip clk_out cp vtune_f vtune_c

* PUMP PATH ON VCP
xpath vdd vss vbg ref fb en preset trim3 trim2 trim1 trim0 cp vtune_f vtune_c up dn qu qd vcp iref_v iref_s ref_in pump_path

* OSCILLATOR
xvco vtune_f vtune_c b3 b2 b1 b0 outp outn ct vcp vdd vss iref_v preset_vco vco
xcoil outp outn ct coil
xvbuf outp outn clk vdd vss vco_buf

* DIVIDER AND OUTPUT
xdiv clk q3 q2 q1 q0 fb vdd vss divider
xout clk clk_out vdd vss outbuf

* STATIC-PHASE SENSOR
xbtp1 tap1 vss vss vcp vcp s1 sky130_fd_sc_hd__buf_2
xbtp0 tap0 vss vss vcp vcp s0 sky130_fd_sc_hd__buf_2
xsen qu qd ref_in s1 s0 trip iref_s vcp vss sensor

* LOGIC BOUNDARY
* Band and ratio bits arrive from the logic through kit buffers, and fb leaves through one.
xbb3 band3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbb2 band2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 band1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 band0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbpv preset vss vss vdd vdd preset_vco sky130_fd_sc_hd__buf_2
xbp3 p3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbp2 p2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbp1 p1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbp0 p0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbfb fb vss vss vdd vdd fb_logic sky130_fd_sc_hd__buf_2

* WIRE LOADS
* Estimates from the planned floorplan: the tank and buffer sit 200 um from the divider and 400 um from the output buffer.
cw_clk clk vss 25f
cw_fb fb vss 30f
cw_vtf vtune_f vss 15f
cw_vtc vtune_c vss 25f
.ends pll_core
