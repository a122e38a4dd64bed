.subckt coil a b ct ia=0 ib=0 q=10

* WINDINGS
* ia and ib are initial currents, used only by runs that start with uic from a saved tank state.
* The series loss is a model element because the kit has no inductor. It has no temperature
* coefficient, so Q holds at 10 (2.4 GHz, differential) at every corner unless an instance sets q.
* The vco bench sets q=7.5 for the hot coil, whose metal loss the corners leave out.
lhalfa a winda 0.6667n ic={ia}
lhalfb windb b 0.6667n ic={ib}                $ wound a to b in one sense, so M adds for the differential mode
kwind lhalfa lhalfb 0.5                       $ 2 * (L + M) = 2 nH from a to b
rhalfa winda ct {15.08/q}                     $ 2 pi * 2.4 GHz * 2 nH / q, half each side
rhalfb ct windb {15.08/q}

* SUBSTRATE
* The coil has no substrate port, so its oxide capacitance returns to the global ground.
csuba a 0 30f
csubb b 0 30f
csubct ct 0 10f
.ends coil
