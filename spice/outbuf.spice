.subckt outbuf in out vdd vss

* TAPERED CHAIN
* Each stage is about 3.5 times the last. Four stages keep out in phase with in.
x1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ about 6 fF on the clock net
x1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
x2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
x2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
x3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
x3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* SPINE DRIVER
* The 150 ohm and 0.8 pF branch holds the far-end swing near 55 % of vdd at 2.46 GHz at ss. A larger
* driver gains only a few percent there for much more power, so it is sized for pin edges under 50 ps.
x4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06  $ fingers of 10, PMOS at twice the NMOS for even edges
x4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends outbuf
