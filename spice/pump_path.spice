.subckt pump_path vdd vss vbg ref fb en preset trim3 trim2 trim1 trim0 cp vtune_f vtune_c up dn qu qd vcp iref_v iref_s ref_in

* REGULATOR AND BIAS
xldo vdd vbg vcp vss ldo
xbias vcp vbg iref_f iref_c iref_s iref_v vss bias

* INPUT RECEIVERS ON VCP
* Kit cells carry the logic and the clocks into the 1.5 V domain; 1.8 V inputs stay within the gate rating.
xbref ref vss vss vcp vcp ref_in sky130_fd_sc_hd__buf_2
xbfb fb vss vss vcp vcp fb_in sky130_fd_sc_hd__buf_2
xben en vss vss vcp vcp en_in sky130_fd_sc_hd__buf_2
xbpre preset vss vss vcp vcp preset_in sky130_fd_sc_hd__buf_2
xbt3 trim3 vss vss vcp vcp t3 sky130_fd_sc_hd__buf_2
xbt2 trim2 vss vss vcp vcp t2 sky130_fd_sc_hd__buf_2
xbt1 trim1 vss vss vcp vcp t1 sky130_fd_sc_hd__buf_2
xbt0 trim0 vss vss vcp vcp t0 sky130_fd_sc_hd__buf_2

* DETECTOR AND PUMPS
xpfd ref_in fb_in en_in up upb dn dnb qu qd vcp vss pfd
xcp up upb dn dnb en_in t3 t2 t1 t0 iref_f iref_c cp cpc vcp vss cp_pair

* FILTERS
xff cp vtune_f vcp vss filter_fine
xfc cpc vtune_c preset_in vcp vss filter_coarse

* WIRE LOADS
* Estimates from a floorplan of the PFD, filters and regulator around the drawn pump pair, whose
* own wiring comes with its extraction.
cw_ref ref_in vss 12f
cw_fb fb_in vss 12f
cw_up up vss 3f                              $ 30 um from the PFD to the pair's edge
cw_dn dn vss 3f
cw_cp cp vss 20f
cw_vcp vcp vss 60f
.ends pump_path
