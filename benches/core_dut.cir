* kamphase core under test: the core on a kit mirror, each phase loaded as in the whole circuit
* the deck adds the current source Iset from vref into nset and the enable drive on enp

.param vsup={vdd}

* SUPPLIES
Vdd vdd 0 {vsup}
Vref vref 0 {vsup}

* CONTROL CURRENT
* a kit mirror sinks the current from the diode, so the source sees a real output impedance.
* Its output sits a diode's Vsg under vdd, so the current is read at Vsense, not taken from Iset.
XMset nset nset 0 0 sg13_lv_nmos w=8u l=2u ng=4
Vsense ictl ictl_sink 0
XMcore ictl_sink nset 0 0 sg13_lv_nmos w=8u l=2u ng=4

* ENABLE
Xenb en enp vdd 0 sg13g2_inv_1

* CORE
* ph0 carries the test block's flop, every other phase its dummy
Xcore ictl en ph0 ph1 ph2 ph3 ph4 vdd 0 core
Cw0 ph0 0 15f
Cw1 ph1 0 15f
Cw2 ph2 0 15f
Cw3 ph3 0 15f
Cw4 ph4 0 15f
Xf0 q0 ph0 0 vdd vdd 0 sg13g2_dfrbpq_1
Xf1 q1 ph1 0 vdd vdd 0 sg13g2_dfrbpq_1
Xf2 q2 ph2 0 vdd vdd 0 sg13g2_dfrbpq_1
Xf3 q3 ph3 0 vdd vdd 0 sg13g2_dfrbpq_1
Xf4 q4 ph4 0 vdd vdd 0 sg13g2_dfrbpq_1
Xft qt ph0 0 vdd vdd 0 sg13g2_dfrbpq_1
Xfd1 qd1 ph1 0 vdd vdd 0 sg13g2_dfrbpq_1
Xfd2 qd2 ph2 0 vdd vdd 0 sg13g2_dfrbpq_1
Xfd3 qd3 ph3 0 vdd vdd 0 sg13g2_dfrbpq_1
Xfd4 qd4 ph4 0 vdd vdd 0 sg13g2_dfrbpq_1
