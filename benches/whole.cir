* kamphase whole-circuit bench: the top cell with its real sources and loads
* parameters: code (0 to 63), vsup (supply), ten (enable rises at the pin), and toff and ton
* for a stop and a restart, which by default lie past any run

.param code=26 vsup={vdd} ten=2n toff=1 ton=2
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* SUPPLIES
* the reference is fed from the bench's own 3.3 V, so power counts the IP alone
Vdd vdd 0 {vsup}
Vbench vbench 0 3.3

* REFERENCE CURRENT
* tester source: 20 uA with 5 Mohm output resistance and 2 pF of pin and cable
Iref vbench irefs 20u
Rref irefs 0 5meg
Cref irefs 0 2p
Rpin irefs iref 50

* ENABLE AND TRIM
* each pin is driven by a kit inverter with its own rise and fall
Ven enp 0 pwl(0 {vsup} {ten} {vsup} {ten+50p} 0 {toff} 0 {toff+50p} {vsup} {ton} {vsup} {ton+50p} 0)
Xenb en enp vdd 0 sg13g2_inv_1
Vt0 tp0 0 {vsup*(1-bit0)}
Vt1 tp1 0 {vsup*(1-bit1)}
Vt2 tp2 0 {vsup*(1-bit2)}
Vt3 tp3 0 {vsup*(1-bit3)}
Vt4 tp4 0 {vsup*(1-bit4)}
Vt5 tp5 0 {vsup*(1-bit5)}
Xtb0 trim0 tp0 vdd 0 sg13g2_inv_1
Xtb1 trim1 tp1 vdd 0 sg13g2_inv_1
Xtb2 trim2 tp2 vdd 0 sg13g2_inv_1
Xtb3 trim3 tp3 vdd 0 sg13g2_inv_1
Xtb4 trim4 tp4 vdd 0 sg13g2_inv_1
Xtb5 trim5 tp5 vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut iref en trim0 trim1 trim2 trim3 trim4 trim5 ph0 ph1 ph2 ph3 ph4 vdd 0 kamphase

* PHASE LOADS
* every phase clocks one flop over 150 um of wire; ph0 also clocks the test block
* The flops are reset through the operating point, whose latches otherwise may settle
* mid-rail and draw about 70 uA until the ring clocks them, which the bias share reads.
Vrst rstp 0 pwl(0 {vsup} 0.2n {vsup} 0.25n 0)
Xrst rstb rstp vdd 0 sg13g2_inv_1
Cw0 ph0 0 15f
Cw1 ph1 0 15f
Cw2 ph2 0 15f
Cw3 ph3 0 15f
Cw4 ph4 0 15f
Xf0 q0 ph0 0 rstb vdd 0 sg13g2_dfrbpq_1
Xf1 q1 ph1 0 rstb vdd 0 sg13g2_dfrbpq_1
Xf2 q2 ph2 0 rstb vdd 0 sg13g2_dfrbpq_1
Xf3 q3 ph3 0 rstb vdd 0 sg13g2_dfrbpq_1
Xf4 q4 ph4 0 rstb vdd 0 sg13g2_dfrbpq_1
Xtest qt ph0 0 rstb vdd 0 sg13g2_dfrbpq_1
