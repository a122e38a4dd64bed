.subckt divider clk p3 p2 p1 p0 fb vdd vss

* MODULUS CHAIN
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. The last cell always sees modin high, and its modout is fb,
* a pulse of 8 clk periods once a cycle.
*
* Each cell samples its p bit one of its own clock periods after its modout rises, so the bits are
* read after the fb rising edge in the order p3, p2, p1, p0, and the word present then sets the cycle
* that ends at the next fb edge. At 2.46 GHz p3 still counts when it reaches its pin up to 2.7 ns
* after the fb edge at ss (2.9 ns at ff), p2 up to 4.1 ns, p1 4.7 ns and p0 5.1 ns. The logic must
* therefore settle the bits within 2.0 ns of the fb rising edge. A p3 that comes later at a change
* from 23 to 24 gives a cycle of 16.
x0 clk p0 mod1 mod0 c1 vdd vss div23_tspc
x1 c1 p1 mod2 mod1 c2 vdd vss div23
x2 c2 p2 fb mod2 c3 vdd vss div23
x3 c3 p3 vdd fb c4 vdd vss div23

* WIRE LOADS
* Estimates for cells placed side by side, 20 to 30 um apart.
cw_c1 c1 vss 4f
cw_c2 c2 vss 4f
cw_c3 c3 vss 4f
cw_mod1 mod1 vss 3f
cw_mod2 mod2 vss 3f
cw_fb fb vss 3f
.ends divider
