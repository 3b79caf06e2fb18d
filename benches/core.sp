* kamphase core bench: ring alone at a fixed control current
Vdd vdd 0 {vdd}
Ic ictl 0 37u
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
XC ictl en ph0 ph1 ph2 ph3 ph4 vdd 0 core
XF0 q0 ph0 0 vdd vdd 0 sg13g2_dfrbpq_1
.control
tran 5p 12n
meas tran t1 when v(ph0)=0.6 rise=3
meas tran t2 when v(ph0)=0.6 rise=4
let f = 1e-6/(t2-t1)
echo "freq_mhz = $&f"
.endc
.end
