* kamphase core bench: the ring at a fixed control current, and a plain ring beside it

* the plain ring and the replicas use the stage, hold, buffer and bias cells of the schematic,
* also when the core itself is simulated as its extraction
.include spice/core.spice

.include benches/core_dut.cir

.param icore=37u

* The plain ring carries the grounded capacitance that slows the schematic core as much as the
* drawn core's wiring does (phase row deck at tt, 37 uA), so the skew gain compares equal loads.
* The node table's 13.7 fF a node counts the coupling between ring nodes as grounded and would
* favour the skewed ring. The figure must follow the drawn core.
.param cwire=5.8f

* CONTROL CURRENT
* the same mirror sinks the current of the plain ring's and the replicas' diodes
Iset vref nset {icore}
XMplain pbp nset 0 0 sg13_lv_nmos w=8u l=2u ng=4
XMreplica rbp nset 0 0 sg13_lv_nmos w=8u l=2u ng=4

* ENABLE
Ven enp 0 pwl(0 {vsup} 1n {vsup} 1.05n 0)
Xens enbp en vdd 0 sg13g2_inv_1

* PLAIN REFERENCE RING
* the core's own stage, buffer and hold cells with both gates of stage j on node j-1,
* biased by the core's own bias cell at the same current, held at 1 0 1 0 1 while en is low
XPD pbp pbn vdd 0 core_bias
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
Cm0 m0 0 {cwire}
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cm3 m3 0 {cwire}
Cm4 m4 0 {cwire}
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
Xgd1 rd1 pp1 0 vdd vdd 0 sg13g2_dfrbpq_1
Xgd2 rd2 pp2 0 vdd vdd 0 sg13g2_dfrbpq_1
Xgd3 rd3 pp3 0 vdd vdd 0 sg13g2_dfrbpq_1
Xgd4 rd4 pp4 0 vdd vdd 0 sg13g2_dfrbpq_1

* IP/IN REPLICA
* two stages on diodes of their own, so the ring's bias is not loaded; the outputs sit at vdd/2
XRD rbp rbn vdd 0 core_bias
XUP 0 0 up rbp rbn enbp en vdd 0 nsd_stage
XDOWN vdd vdd down rbp rbn enbp en vdd 0 nsd_stage
Vup up 0 {vsup/2}
Vdown down 0 {vsup/2}

.control
foreach supply 1.08 1.2 1.32
  alterparam vsup = $supply
  reset
  tran 10p 23n
  wrdata core_$supply v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(m0) v(m1) v(m2) v(m3) v(m4) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) i(vup) i(vdown)
end
.endc
.end
