* kamphase core bench: the ring at a fixed control current, and a plain ring beside it

.param vsup={vdd} icore=37u

* SUPPLIES
Vdd vdd 0 {vsup}
Vref vref 0 {vsup}

* CONTROL CURRENT
* a kit mirror sinks the current from each diode, so the source sees a real output impedance
Iset vref nset {icore}
XMset nset nset 0 0 sg13_lv_nmos w=8u l=2u ng=4
XMcore ictl nset 0 0 sg13_lv_nmos w=8u l=2u ng=4
XMplain pbp nset 0 0 sg13_lv_nmos w=8u l=2u ng=4

* ENABLE
Ven enp 0 pwl(0 {vsup} 1n {vsup} 1.05n 0)
Xenb en enp vdd 0 sg13g2_inv_1
Xens enbp en vdd 0 sg13g2_inv_1

* SKEWED RING UNDER TEST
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

* PLAIN REFERENCE RING
* the core's own stage, buffer and hold cells with both gates of stage j on node j-1,
* biased by diodes of the core's sizes at the same current, held at 1 0 1 0 1 while en is low
XPD pbp pbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
XPM pbn pbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
XND pbn pbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8
XP0 m4 m4 m0 pbp pbn enbp en vdd 0 nsd_stage
XP1 m0 m0 m1 pbp pbn enbp en vdd 0 nsd_stage
XP2 m1 m1 m2 pbp pbn enbp en vdd 0 nsd_stage
XP3 m2 m2 m3 pbp pbn enbp en vdd 0 nsd_stage
XP4 m3 m3 m4 pbp pbn enbp en vdd 0 nsd_stage
XQ0 m0 en 0 vdd 0 snap_hold
XQ1 m1 vdd enbp vdd 0 snap_hold
XQ2 m2 en 0 vdd 0 snap_hold
XQ3 m3 vdd enbp vdd 0 snap_hold
XQ4 m4 en 0 vdd 0 snap_hold
Cm0 m0 0 2f
Cm1 m1 0 2f
Cm2 m2 0 2f
Cm3 m3 0 2f
Cm4 m4 0 2f
XR0 m0 pp0 vdd 0 phase_buffer
XR1 m1 pp1 vdd 0 phase_buffer
XR2 m2 pp2 vdd 0 phase_buffer
XR3 m3 pp3 vdd 0 phase_buffer
XR4 m4 pp4 vdd 0 phase_buffer
Cv0 pp0 0 15f
Cv1 pp1 0 15f
Cv2 pp2 0 15f
Cv3 pp3 0 15f
Cv4 pp4 0 15f
Xg0 r0 pp0 0 vdd vdd 0 sg13g2_dfrbpq_1
Xg1 r1 pp1 0 vdd vdd 0 sg13g2_dfrbpq_1
Xg2 r2 pp2 0 vdd vdd 0 sg13g2_dfrbpq_1
Xg3 r3 pp3 0 vdd vdd 0 sg13g2_dfrbpq_1
Xg4 r4 pp4 0 vdd vdd 0 sg13g2_dfrbpq_1
Xgt rt pp0 0 vdd vdd 0 sg13g2_dfrbpq_1

.control
let supplies = vector(3)
let supplies[0] = 1.08
let supplies[1] = 1.2
let supplies[2] = 1.32
let skewed = vector(3)
let plain = vector(3)
let index = 0
while index < 3
  let vs = supplies[index]
  alterparam vsup = $&vs
  reset
  tran 5p 16n
  let half = vs/2
  unlet skew_a skew_b plain_a plain_b
  meas tran skew_a when v(ph0)=$&half rise=3
  meas tran skew_b when v(ph0)=$&half rise=5
  meas tran plain_a when v(pp0)=$&half rise=3
  meas tran plain_b when v(pp0)=$&half rise=5
  let skewed[index] = 2e-6/(skew_b - skew_a)
  let plain[index] = 2e-6/(plain_b - plain_a)
  let index = index + 1
end

let f_low = skewed[0]
let f_nom = skewed[1]
let f_high = skewed[2]
let p_nom = plain[1]
let low = 100*(f_low/f_nom - 1)
let high = 100*(f_high/f_nom - 1)
let gain = 100*(f_nom/p_nom - 1)
let gain_low = 100*(skewed[0]/plain[0] - 1)
let gain_high = 100*(skewed[2]/plain[2] - 1)
echo "freq_mhz = $&f_nom"
echo "plain_freq_mhz = $&p_nom"
echo "fixed_current_low_pct = $&low"
echo "fixed_current_high_pct = $&high"
echo "skew_gain_pct = $&gain"
echo "skew_gain_low_pct = $&gain_low"
echo "skew_gain_high_pct = $&gain_high"
.endc
.end
