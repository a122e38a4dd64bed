.subckt pfd ref fb en up upb dn dnb qu qd vcp vss

* FLIP-FLOPS
* qu and qd also leave as ports for the static-phase sensor, ahead of the loaded drivers.
XFU ref vcp rstb vss vss vcp vcp qu sky130_fd_sc_hd__dfrtp_1 $ ref edge sets up
XFD fb vcp rstb vss vss vcp vcp qd sky130_fd_sc_hd__dfrtp_1 $ fb edge sets dn

* RESET PATH
* A single a21oi stage. With the reset delay of the flops the pulse on up in lock is 0.3 to
* 0.54 ns over the corners, long enough for every pump switch to turn fully on.
XEN en vss vss vcp vcp enb sky130_fd_sc_hd__inv_1
XRA qu qd enb vss vss vcp vcp rstb sky130_fd_sc_hd__a21oi_1 $ en low holds both in reset

* UP DRIVERS
XUP qu vss vss vcp vcp up sky130_fd_sc_hd__buf_8
XUB qu vss vss vcp vcp upb sky130_fd_sc_hd__inv_8

* DN DRIVERS
* dnb takes one stage more than dn, so the steering switches overlap and never leave the
* DN source without a path.
XDN qd vss vss vcp vcp dn sky130_fd_sc_hd__buf_8
XDD qd vss vss vcp vcp qdd sky130_fd_sc_hd__buf_2
XDB qdd vss vss vcp vcp dnb sky130_fd_sc_hd__inv_8

* LOAD BALANCE
* qu drives the inv_8 of upb where qd drives the buf_2 of the dnb chain, 16 fF more, which the
* sensor read as 4.8 to 9.9 deg of offset over the crossings. A second inv_8 whose output is left
* open gives qd the same load.
XDL qd vss vss vcp vcp qd_load sky130_fd_sc_hd__inv_8

.ends pfd
