Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification and working cases by hand. No circuit was simulated in either
review. Each finding below is kept with its fix and the bench or test that
now covers it. Findings R1 to R10 come from the first review, S1 to S3 from
the second, C1 to C7 from a review of the first transistor cut, which
read its netlists and waveforms and tried the revised stage in transistor
trial decks, E1 to E5 from a review of the first drawn core, which read
its extraction and ran the whole circuit on it, and B1 to B13 from a review
of two plans for the bias beyond the specification (the architecture,
Beyond the specification): a regulated rail for the ring (B1 to B5) and a
loop on vbp (B7 to B10). That review worked by hand analysis, and both plans
were dropped; B6 concerns the present ring, and B11 to B13 are held for a
rail that is ever built again. A part that is not built yet names the part that will carry the
case, and the case stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - PMOS gate of stage j on node j-2 carries the inverse of the NMOS
       gate, so the ring runs in its mirror mode and each ph[k] rises 3T/5
       after ph[k-1], a 40% spacing error. A bench that sorts edges by
       arrival hides it.
     - high
     - PMOS gate on node j-3, two stages behind the NMOS gate (stage k's
       PMOS gate on node k+2 mod 5 in spice/core.spice). Phase spacing is
       measured in pin order.
     - trim bench rows phase_spacing_code0, _code63 and _trimmed, read in
       pin order. tests/test_measure.py: mirror-mode edge order must give
       40%, the right order 0. LVS of the drawn core in
       signoff/core.toml, whose planted gate fault fails it.
   * - R2
     - A stop that holds every node at the same level restarts from an
       exact symmetric solution, and the ring then grows from round-off
       only (31 ns at code 0).
     - high
     - en low holds the snapshot n0..n4 = 1 1 0 1 0 with both hold devices
       on every node, so all nodes see one load.
     - startup bench, every corner, codes 0 and 63, on the extracted
       core.
   * - R3
     - Bias settling (5 to 6.5 ns) plus three periods at code 0 on a 33%
       slow corner exceeds 20 ns.
     - high
     - Bias, DAC and both diodes run whenever vdd and iref are present. en
       cuts only the stage stacks, mid-way, and releases the hold devices.
     - startup bench at ss_cold and ff_cold, codes 0 and 63, start and
       restart printed apart.
   * - R4
     - test released as a raw asynchronous reset inside the flop recovery
       window gives a window of 255 or 257 periods.
     - medium
     - test asserted asynchronously and released through two tclk flops
       (release_sync in rtl/kamphase_test.sv).
     - logic bench: test raised at 12 phases of tclk, down to 1 fs either
       side of a rising edge, every count within the typed 2521 to 2522 at
       394 MHz. flow bench: recovery and removal on test and on the
       released reset are in its slack figures at the slow and fast
       Liberty.
   * - R5
     - Icarus rounds each half period to 1 ps, which moves the count by up
       to 2.
     - medium
     - The model places every edge at an absolute time from its anchor,
       with a 1 fs precision.
     - tests/test_tester.py: the tester on the model and the logic at
       394.0, 399.84 and 406.0 MHz against typed counts (2521 or 2522,
       2558 or 2559, 2598 or 2599). The logic bench repeats them.
   * - R6
     - In a straight row, nets n3 and n4 span four stage pitches and the
       others two, which moves their intervals by about 1.5% of T.
     - medium
     - Stages interleaved until every fan-out spans the same distance,
       node capacitance spread budgeted at 0.7 fF.
     - the core's phase row in signoff/core.toml on the extraction, whose
       post script prints each ring node's capacitance (13.4 to 14.1 fF
       on the present drawing, a spread of 0.67 fF against the 0.7 fF
       budgeted, phase error 0.111 to 0.272% of T at 37 uA at the four
       corners).
   * - R7
     - Flop clock pins and the test load take 134 to 178 uW against the
       110 uW first allocated.
     - medium
     - Budget moved to ring 150, buffers 180, diodes and DAC 90, margin 80.
     - trim bench power row at tt, with the bias share and the ring and
       buffers together, because the drawn core's extraction, which these
       benches are to simulate, cannot be probed device by device.
   * - R8
     - At fixed current 1/vdd alone gives +11% at 1.08 V.
     - medium
     - A triode NMOS sink on ictl (gate at vdd) raises the diode current
       with vdd. Without it the whole signoff run on the schematic gave
       -9.6% at 1.32 V at ff_cold (design notes, supply pushing). On the
       drawn core's extraction the ring slows at 1.08 V by itself at ss,
       so the sink went from 3 to 14 um long.
     - core bench (fixed_current_low_pct, fixed_current_high_pct), then the
       pushing rows at every corner.
   * - R9
     - Once the core is drawn, a fault patched into its schematic alone
       moves no simulated figure.
     - note
     - A core fault patches the schematic and the layout script together.
     - planted fault ring_pmos_tap in signoff/core.toml, which patches
       spice/core.spice and layout/core.tcl and must fail the core's phase
       row.
   * - R10
     - A signed error judged against a lone max passes by being negative.
     - note
     - Phase errors are printed as absolute values.
     - tests/test_measure.py, deviations of both signs.
   * - S1
     - With en high while vdd or iref comes up, the stop never acts, and
       the ring can settle in a dead pattern with floating nodes.
     - high
     - en must stay low for at least 0.51 us after vdd and iref reach
       their levels, while vrefn settles, and every stop must hold en low
       for at least 5 ns. The ring is never started with en high.
     - startup bench restarts after a 5 ns stop at codes 0 and 63 from a
       settled bias. powerup bench: vrefn within 1% 373 to 508 ns after
       the ramp at the four corners (extracted). A power-up with en high
       is outside the pin rules and is not simulated.
   * - S2
     - test raised together with a tclk rising edge may be taken one period
       late, so the count shifts by one bit and reads half the frequency.
     - high
     - test changes only on a falling edge of tclk, and the sequence counts
       edges from the next rising edge.
     - The tester in benches/tester_tb.sv (counter bench, make trimtest)
       and the logic bench raise test 1 ns after a falling edge and count
       from the next rising edge. The README gives the sequence.
   * - S3
     - With In at least Ip the skewed ring is no faster than a plain ring,
       and every row still passes.
     - medium
     - Still open. Ip above In was simulated and the ring either stops in
       a dead pattern or runs in its mirror mode, so the first cut keeps
       In = 3 Ip (design notes, ring start-up and mode).
     - core bench row skew_gain against a plain ring of the same cells at
       the same current. Closed by C1.
   * - C1
     - With In = 3 Ip and a weak main switch the node cannot rise until its
       NMOS turns off, and the skewed ring ran 16.6% slower than a plain
       ring of its cells.
     - high
     - One starving PMOS under two equal PMOS switches, Ip/In = 0.875 by
       finger count, switches wide enough that the starving devices set
       both currents.
     - core bench row skew_gain at every corner (+17.4 to +25.7% in the
       whole signoff run on the extraction, against a plain ring with the
       same grounded-equivalent wiring).
   * - C2
     - With the main PMOS switch alone, the rotations of 1 0 0 1 1 are
       static.
     - high
     - A second PMOS switch on node j-1 shares the starving PMOS, so every
       state has a driven node.
     - modes bench row modes_wrong_starts, the ring started from all 32
       states at the code 0 and code 63 currents at every corner.
   * - C3
     - The ring nodes swung only 0.02 to 0.73 V at ss_hot, code 63, and the
       swing row passed because it read the buffered phases.
     - high
     - Full-swing ring, switches sized at ss, 1.08 V, code 63.
     - trim bench rows ring_low (at most 10% of vdd) and ring_high (at least
       90%) on the ring nodes at codes 0, 63 and trimmed, every corner.
   * - C4
     - Near Ip/In = 1 the node sits where Ip meets In and the swing clips.
     - high
     - Ip/In = 0.875, in the middle of the window where the gain is positive
       and the nodes reach within 10% of the rails (design notes, ratio
       sweep).
     - ring_low and ring_high rows. The core bench prints the level where
       the node sits while both switches conduct (fight_level_pct, 9.6 to
       13.0% over the corners on the extraction), which stays near 10%,
       because it is the same stored charge that gives the skew its gain.
   * - C5
     - Charge stored above the switches lands on the node and can lift it
       past mid-rail.
     - high
     - Ratio chosen from a sweep at tt, ss_cold with the code 63 current and
       ff_cold with the code 0 current. The starving PMOS unit stays at
       1u/0.5u, because four times its area gave a partial-swing mode near
       1 GHz.
     - core bench headstart_pct (v(node j) when node j-1 crosses mid-rail)
       at every corner, and the sweep in the design notes.
   * - C6
     - A supply coefficient on one diode moves Ip/In.
     - high
     - The coefficient is a triode NMOS sink on ictl, so both starving
       devices follow it.
     - pushing rows at every corner, and ip_in_ratio_low and
       ip_in_ratio_high in the core bench.
   * - C7
     - The spread of Ip/In under mismatch moves each stage's delay.
     - medium
     - Starving devices of 7 and 4 um2. Under mismatch the ring nodes kept
       their spacing within 0.5% of T in the core sweep, and the buffers'
       thresholds were the larger part, so the buffer's first stage was
       enlarged (design notes).
     - phase rows at 4 corners x 4 seeds (worst 1.31% at code 0, 1.42% at
       code 63 and 1.36% trimmed on the extraction, whole signoff run).
   * - E1
     - The whole-circuit benches carried 2 fF of estimated wiring a ring
       node, while the first drawn core carried 21.1 to 21.9 fF. On that
       extraction code 63 reached 396.65 MHz at tt with 576.7 uW and
       315.2 MHz at ss_cold, so trimmed frequency missed by 21.2% and power
       by 15%.
     - high
     - A node budget of 35 fF extracted and the core redrawn for it (ring
       band on Metal5, ring drains strapped over their devices), 13.4 to
       14.1 fF of wiring a node. Every bench of signoff/kamphase.toml
       simulates the core's C-only extraction, and the estimated netlist was
       removed.
     - trim bench on the extraction at 4 corners x 4 samples (trimmed
       frequency, power, f63_mhz), and the node tables in the design notes.
   * - E2
     - The devices load each ring node with about 29 fF, not 25, so a
       10 fF wiring share leaves code 63 at ss_cold at 392 to 402 MHz with
       no margin for mismatch.
     - high
     - The wiring stays above 6 fF, so the bias diode went from 11 to 9
       units (Ip = 14/9 ictl, Ip/In still 0.875). Its Vsg at ss_cold,
       1.08 V, code 63 is 677 mV, which leaves the DAC units 0.40 V. The
       buffer input is unchanged. Code 63 at ss_cold gives 436.4 to
       441.5 MHz over four seeds (CI run).
     - trim bench at ss_cold, f63_mhz of every sample, and the DAC rows at
       every corner.
   * - E3
     - Charge stored on sp and sn lands on the ring node, and the head
       start grows with their share of the node (0.29 at a 35 fF node with
       7 fF on each).
     - high
     - Starving devices beside their own switches. sp carries 7.3 fF, se
       4.7 fF and sn 4.9 fF of wiring, above the 3 fF aimed for, because a
       narrower tile puts the fourteen PMOS fingers in two rows and the
       starved stack widened the enable and switches. The head start is
       25.6 to 26.8% of vdd over the corners (19.1 to 20.2% before the
       starved stack), against 17 to 18% on the schematic. A 6 um enable
       (28.7% at tt) gave wrong and dead starts in the modes bench, so the
       enable stays at 4 um.
     - core bench headstart_pct at every corner, ring_low, ring_high and
       modes_wrong_starts, all on the extraction.
   * - E4
     - Equal node totals still spaced the first drawn core's phases 0.60 to
       0.64% of T off without mismatch, from unequal coupling between ring
       nodes that switch against each other.
     - medium
     - Band tracks in the order n0, n2, n4, n1, n3 at a 2.0 um pitch, so
       that track neighbours switch in the same direction. The core's phase
       rows were tightened to 0.5% of T.
     - core_phase_spacing in signoff/core.toml and core_phase in
       signoff/kamphase.toml, both on the extraction.
   * - E5
     - The DAC bench sank into the core's bias cell alone, so ictl lacked
       the five starving PMOS gates that hang on it in the circuit.
     - medium
     - The bench hangs the five starving PMOS on ictl as kit devices, their
       drains at vdd as while en is low.
     - dac_settled at every corner with that load.
   * - B1
     - A rail loaded by the starved ring has no defined voltage. A
       replica-compensated regulator sets its rail only where the load's
       current follows the rail, while the ring and both diodes draw about
       5 ictl whatever the rail, so the rail settles 50 to 400 mV off.
     - high
     - No regulated rail for the ring.
     - Dropped: by hand analysis, a replica tracks only a load whose current
       follows the rail, and the starved ring's is set by ictl. No rail was
       built, so no bench applies.
   * - B2
     - en steps a rail's load. With en low the ring draws nothing, so a
       regulator sourcing 170 uA lifts a 10 pF rail by about 17 mV/ns; after
       en the rail decays over 35 to 70 ns while the trim bench reads at 5
       to 12 ns, +5% off at ss_cold and -12% at ff_cold.
     - high
     - As B1. Whatever sets the supply coefficient feeds ictl, which en
       does not switch.
     - Dropped with the rail: the hand estimate put the read 5 to 12% off
       after en. startup bench at every corner, codes 0 and 63.
   * - B3
     - A resistor reference lands above the supply. iref times rppd spreads
       10% (234, 260 and 286 ohm a square at bcs, typical and wcs), and the
       ss corners take wcs, so a 1.0 V set point becomes 1.10 V at ss, over
       the 1.08 V supply.
     - high
     - As B1. A resistor in a supply coefficient sets a current from a
       fraction of vdd, and its 10% spread moves only the coefficient's
       strength, which the corners judge.
     - Dropped with the rail: by hand, the resistor's spread puts the set
       point over the supply at ss. pushing rows at every corner, with wcs
       at ss and bcs at ff.
   * - B4
     - A 1.0 V rail costs the DAC its headroom and ss_cold its speed: ictl
       would sit at 0.32 V at ss_cold, code 63, under the 0.35 V budget, and
       code 63 near 405 to 413 MHz for the worst seed.
     - high
     - ictl keeps ending in the PMOS diode on vdd, which drives vbp.
     - Dropped with the rail: by hand, the rail leaves the DAC units under
       their budget. The DAC rows at ss_cold, and trim.f63_mhz of every
       trim sample at ss_cold at least 420 MHz.
   * - B5
     - Taking the enable out of the stacks breaks a row: a shared 50 um
       header drops about 10 mV at code 63, taking about 13% off Ip, and
       pulling the starving gates off with en low leaves 0.4 pF to
       recharge, so start-up at ss_cold, code 0 reaches 19 to 22 ns against
       20.
     - high
     - The enable stays in each stage's stack and is widened instead.
     - Dropped: the hand estimate of the header drop and the gate recharge
       broke the start-up row. startup bench, skew_gain and
       modes_wrong_starts at every corner.
   * - B6
     - At ss the frequency hardly follows Ip: +50% Ip gave +6.6% frequency
       (slope 0.16), and a loop would need Ip/In near 1.19, past the order's
       break near 1.1.
     - high
     - Enable and switches widened until the stack above the starving
       device drops at most about 0.1 V at ss_cold, 1.08 V, code 63, so Ip
       sets the rise.
     - Project row starved_rise: the slowest ring node's rise grows from
       1.08 to 1.32 V at every corner (pushing bench, extracted). The
       headroom reruns and the sizing trials in the design notes (Where
       the headroom goes, Starved stack), and the pushing rows at every
       corner.
   * - B7
     - A loop on vbp has about 7 degrees of phase margin: the replica node
       has a pole near 30 MHz and a gain of about 30, and an amplifier on
       0.4 pF crosses near 240 MHz. At ss the crossover moves thirtyfold.
     - high
     - No loop on vbp; the diode drives it.
     - Dropped: the hand estimate gave about 7 degrees of margin, moving
       with the corner. No loop was built, so no bench applies.
   * - B8
     - A slow bias loop leaves vbp unsettled after en: 6 to 8 fC a stage
       moves a 0.4 pF vbp by 15 to 35 mV. The diode restores it in about
       1 ns, a compensated loop in 0.1 to several us.
     - high
     - The diode keeps driving vbp.
     - Dropped: by hand, a loop settles a hundred to a thousand times slower
       than the diode. The trim bench's reading (periods 3 and 4 after en)
       against the same deck read near 80 ns, once on the extraction of
       the starved core: +0.029% at ss_cold, code 27, and -0.021% at
       ff_cold, code 15 (design notes, Starved stack).
   * - B9
     - A replica of the pull-up is the wrong copy: a one-switch replica
       reads about 75 mV less headroom than the ring, and at 1/5 to 1/8 of
       a stage the devices shrink to 0.19 to 0.4 um with 15 to 40% sigma in
       Ip.
     - high
     - No replica of the pull-up. Every device that sets a share of ictl is
       drawn at the mirror's unit size or larger.
     - Dropped: by hand, a replica misreads the headroom and a scaled copy
       spreads too far. The mismatch rows at every corner.
   * - B10
     - An amplifier has no output range at 1.08 V: vbp must go below 0.40 V
       at ss_cold, code 63, and a folded or second stage with a stronger
       sink would take 487 to 508 uW at tt against 500.
     - medium
     - No amplifier on vbp. The stronger sink's current is measured against
       the power row.
     - Dropped: by hand, no stage fits both the range and the power budget.
       power row at tt.
   * - B11
     - At 1.08 V with wcs no rail level fits: the rail sags 7 to 8%, the DAC
       keeps 0.26 to 0.29 V, and code 63 at ss_cold gives 393 to 407 MHz.
     - high
     - Held, for a rail that is ever built: the DAC sinks from a diode on
       vdd copied onto the rail's diode, the rail near 0.9 V, and the stage
       shown fast enough there at ss_cold before the rail is built.
     - none yet
   * - B12
     - A resistor set point crosses the MOS corners: slow devices with bcs
       resistors give a 0.85 V rail and code 63 near 350 to 370 MHz.
     - high
     - Held, for a rail with a resistor set point: a trim window budgeted
       for resistor corners crossed with MOS corners, or a coarse tap of its
       own.
     - none yet
   * - B13
     - The rail moves for hundreds of nanoseconds after en: a 10 to 20 uA
       step and a loop crossing at 1 to 4 MHz leave the clock 0.5 to 3% off
       at 20 ns.
     - high
     - Held, for a regulated rail: a pole-split loop crossing at tens of
       MHz, a dummy load within a few uA, and a row comparing the frequency
       20 ns after en with the settled one.
     - none yet

The same review also noted that the ring's swing rows would need judging
against the ring's own rail if the ring ever left vdd, that the
calibration register must survive the test block's reset, and that a
stopped ring must not let the code search return code 63 silently. These
belong to later calibration work.
