# Design notes

Failures met while the first cut was designed, with their cause and fix. Runs
named "core sweep" were plain ngspice transients of the ring with a fixed
control current (an ideal 24, 37 or 55.5 uA sink on ictl), six flop loads and
the kit's tt, ss or ff MOS models. They were made outside CI to size the
stage and are not kept as benches, because the core bench now covers the
same ground. Every figure here is from the schematic.

## Ring start-up and mode

- **Ring stops with Ip equal to In.** The first stage had equal starving
  currents (9 uA each at 37 uA of ictl). From the snapshot the ring made two
  periods and then stood still with n3 floating at 0.59 V. The cause is the
  window in which both switches of a stage are off: a node whose transition
  is not finished when its PMOS gate rises and its NMOS gate is still low
  keeps a mid-rail level, and the stages after it settle around it. Fixed by
  making In clearly larger than Ip, so a low node is held low until its NMOS
  gate falls.
- **Ip above In gives no working ring.** Ip = 1.5 to 4 In (with PMOS switches
  of 2 to 4 um) either stopped in a dead pattern like the one above or ran in
  the mirror mode (each ph[k] 3T/5 after ph[k-1], 150 to 200 MHz). A weak
  cross-coupled keeper on every node made the ratio-1 ring start at 1.2 V
  (407 MHz against 389 MHz for the plain ring) but it stopped at 1.08 V and
  at 55.5 uA. This is why the skewed ring is not yet faster than a plain
  ring, which stays open in signoff/pending.
- **Mirror mode at ss, 1.08 V, 55.5 uA.** With Ip = In/3 but a 1.5 um NMOS
  switch the ring ran correctly at tt and fell into the mirror mode at
  1.08 V with code 63 current (tt and ss, both temperatures). The NMOS switch
  limited the pull-down current there, so the effective Ip/In ratio rose
  towards one. Fixed by a 3 um NMOS switch with a 4 um enable device and a
  1 um PMOS switch. The sweep at 1.08, 1.2 and 1.32 V, at 24, 37 and 55.5 uA
  and at ss -20 C, ss 85 C and ff -20 C then kept the right order.
- **Slow frequency settling.** Decoupling MOS capacitors of about 1 pF on vbp
  and vbn made the period settle over 10 ns after enable. They were removed,
  and the period now settles within three periods.

## DAC and bias

- **Slow operating points in the DAC bench.** Direct Newton never converged
  on the DAC netlist from a cold start, and its failed iterations cost as much
  as the gmin stepping that followed (1.3 s a code). The bench sets
  `.option noopiter` (0.6 s a code) and takes each code's current at the end
  of a 5 ns transient, printing its spread as settle_lsb, because a failed
  operating point silently becomes a transient one. One code at ss_cold in one
  mismatch sample failed both kinds of gmin stepping and converged by source
  stepping, with a flat transient.
- **Netlist parsed again for every code.** alterparam and reset re-read the
  whole netlist (about 1 s a code). The bench alters the trim sources in place.
- The unit was kept at w=0.5u l=16u (8 um2). Unit current sigma came to 1.1
  to 1.4% over 120 units and two seeds per corner (worst at ss_cold). The
  1u/8u and 2u/4u shapes of the same area gave 1.5 to 1.8% and 2.0 to 3.2%.
  With ictl at 0.43 V at ss, -20 C, 1.08 V, code 63 gives 0.68% less current
  than at 0.6 V, and the series switch drops 13 mV there.

## Run cost

Times on this machine, schematic. Each bench runs one ngspice at a time on
one core; the bench times at tt come from the whole `signoff run` of
2026-12-25, in which eight runs shared the eight cores (the bench's own
count of seconds, or its files' times for the startup, dac and core decks).

| Run | Time | Timed in |
|---|---|---|
| whole-circuit transient of 25 ns, 5 ps step | 78 s | one deck alone on an idle machine |
| whole-circuit transient of 25 ns, 10 ps step (0.08% slow against 2 ps) | 38 s | one deck alone |
| trim bench at tt, 4 transients | 138 s | whole signoff run |
| pushing bench at tt, 6 transients | 197 s | whole signoff run |
| drift bench at tt, 6 transients | 208 s | whole signoff run |
| startup bench at tt, two 50 ns transients at 10 ps | 134 s | whole signoff run |
| dac bench at tt, 64 codes | 29 s | whole signoff run |
| core bench at tt, three supplies with the plain ring beside it | 96 s | whole signoff run |
| whole `signoff run` on 8 cores: 4 corners, 4 mismatch samples of the trim bench, 8 of the dac bench, the planted DAC fault | 1147 s (spec 960 s, fault 186 s) | itself |
| whole CI (`.ci/run` on a clean clone with an empty HOME: installs, netlist check, pytest, `signoff run`) on 8 cores | 1141 s (spec 953 s, fault 183 s) | itself |

The plan assumed 40 s for a whole-circuit transient, 5 minutes for a bench
run, 0.3 minutes for a DAC run and 27 minutes for the whole CI run, which
took 19 minutes. The step of 10 ps meets the first. In the whole signoff run
a DAC run took 29 to 75 s, 1.6 to 4 times its estimate, and its 36 runs (four
corners and eight samples at each) cost 27 CPU minutes; the planted DAC fault
repeats part of them.
