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

## Run cost

- One whole-circuit transient of 25 ns (bias, DAC, core and the bench's six
  flops) takes 78 s on one core at tt, against the 40 s the plan assumed. The
  DAC's 302 static devices take about half of it.
