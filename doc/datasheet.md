# kamphase datasheet

kamphase is a trimmable five-phase 400 MHz clock oscillator for image-sensor
column timing on IHP SG13G2, built from sg13_lv devices on one 1.08 to 1.32 V
supply. Its ring is a negative skewed delay ring of five current-starved
inverters (Ring oscillators: Characteristics and applications, Section 3.1).
Each stage takes its NMOS gate from the stage before and its main PMOS gate
from two stages further back, so the pull-up starts 2T/10 early and every
stage is faster, while the ring keeps five phases T/5 apart. A second PMOS
switch on the stage before leaves no logic state of the ring static.

A reference mirror takes a 20 uA bench current, and a 6-bit binary DAC sinks
(48 + code) x 0.5 uA from the core's PMOS diode, which sets both starving
currents (Ip/In = 0.875 by finger count). Five non-inverting buffers drive
the phases, each loaded by one standard-cell flop. With en low the ring
stops at the snapshot n0..n4 = 1 1 0 1 0 with no ring current, while bias
and DAC keep running, so once the bias has settled after power-up a start
waits for no bias node. A small test block
(rtl/kamphase_test.sv) divides ph0 by 4, counts it over 256 periods of a
10 MHz tester clock and shifts the count out on sdo.

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and test logic |
| iref | in | 20 uA into the pin, temperature flat, from the tester's source |
| en | in | 1 runs the ring, 0 stops it at the snapshot. en must stay low for at least 0.51 us after vdd and iref reach their levels, while the reference current settles the bias (power-up bench at the four corners on commit 87f9a1e, extracted), and every stop must last at least 5 ns |
| trim[5:0] | in | DAC code, binary, static while the ring runs |
| ph[4:0] | out | five phases in arrival order, ph[k] rises T/5 after ph[k-1] |
| test | in | 1 starts one frequency measurement, 0 holds the test block in reset |
| tclk | in | tester clock, 10 MHz |
| sdo | out | the count, MSB first |

Operating range: 1.08 to 1.32 V, -20 to 85 C. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V,
-20 C), with the passives at wcs for ss and bcs for ff.

## Results

Every figure below comes from the whole `signoff run signoff/kamphase.toml`
made on commit 2dbc40a on 2026-12-26 (eight cores, shared with the corner
sweep), unless the run column names another. It ended SIGNOFF PASS. That
run simulates the drawn core's C-only extraction with the schematics of the
bias and the DAC, so its whole-circuit figures are marked extracted.
Mismatch rows use four fixed seeds a corner (eight for the DAC). The drawn
core's own rows come from `signoff run signoff/core.toml` on the same
commit, which also ended SIGNOFF PASS.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Trimmed frequency error, tt | +0.06% at code 15 (400.23 MHz) | within 1.5% | trim bench, extracted |
| Trimmed frequency error, 4 corners x 4 seeds | -0.30 to +0.53% | within 1.5% | trim bench, extracted |
| Trimmed code, no mismatch | 15 tt, 22 ss_hot, 27 ss_cold, 15 ff_cold | | trim bench, extracted |
| Code 63 at ss_cold, 4 seeds | 500.1 to 507.5 MHz | | trim bench, extracted |
| Phase spacing error, worst of 4 corners x 4 seeds | 1.53% (code 0), 1.03% (code 63), 1.36% (trimmed) | 3% | trim bench, extracted |
| Ring node levels, codes 0, 63 and trimmed, no mismatch | low at most 6.8%, high at least 97.5% of vdd | 10% and 90% | trim bench, extracted |
| Ring node low level, 4 corners x 4 seeds | at most 11.6% of vdd (ff_cold, seed 3) | 10% (no mismatch) | trim bench, extracted |
| Smallest swing of the five phases | 102.1% of vdd | at least 90% | trim bench, extracted |
| Power at the trimmed code, tt | 475 uW | 500 uW | trim bench, extracted |
| Supply pushing, 1.08 V from 1.2 V | -3.90 to +1.71% | within 8% (stretch 3%, missed) | pushing bench, extracted |
| Supply pushing, 1.32 V from 1.2 V | -4.78 to +1.91% | within 8% at the four corners, missed at ff, 85 C (stretch 3%, missed) | pushing bench, extracted |
| Supply pushing, 4 corners x 4 seeds | -4.89 to +3.56% at 1.08 V, -5.88 to +3.56% at 1.32 V | 6% (sweep target) | make corners, extracted |
| Ring node rise from 1.08 to 1.32 V | grows by 18.7% (ss_cold) to 24.8% (ff_cold) | above 0 | pushing bench, extracted |
| Temperature drift, -20 C from 27 C | -1.52 to +4.10% | within 10% (stretch 4%, missed at ff_cold) | drift bench, extracted |
| Temperature drift, 85 C from 27 C | -5.12 to +2.53% | within 10% (stretch 4%, missed at ff_cold) | drift bench, extracted |
| Start-up, enable to full swing, bias settled | 6.80 ns tt, 7.69 ns worst (ss_cold) | 20 ns | startup bench, extracted |
| vrefn within 1% of its level after power-up, en low | 428 ns tt, 373 to 508 ns over the corners (within 0.1%: 546 to 745 ns) | | powerup bench, `signoff sim` at each corner on commit 87f9a1e, extracted |
| DAC smallest step, 8 seeds a corner | 0.81 LSB | above 0 | dac bench, schematic |
| Skewed ring over a plain ring of the same cells, 37 uA | +21.2% tt, +18.3% to +24.7% over the corners | at least 0 | core bench, extracted |
| Head start (node j when node j-1 crosses mid-rail) | 25.6 to 26.8% of vdd | | core bench, extracted |
| Starts from the 32 logic states not in the intended order | 0 of 64 at every corner | 0 | modes bench, extracted |
| Model frequency against the whole circuit, codes 0, 32, 63 | 0.36% worst (tt), 0.11% ff_cold | 2% | model bench, model and extracted |
| Model code steps, tt | +0.64% smallest, +1.53% largest | above 0 | model_steps bench, model |
| Serial count against the transistor frequency, tt | 0.51 counts (expected 2561.5) | 1 count | counter bench, extracted and model with logic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 | logic bench, RTL and model |
| Test block setup and hold slack, slow and fast Liberty, 5% derate | +0.297 ns, +0.124 ns | at least 0 | flow bench, routed netlist |
| Test block router violations | 0 | 0 | flow bench, routed layout |
| Drawn core alone at 37 uA | 462.5 MHz and 0.196% phase error at tt, 0.122 to 0.412% over the corners | phase error 0.5% | core phase bench of signoff/core.toml, extracted |

## Code to frequency

![code to frequency](code_frequency.png)

The curves (doc/code_frequency.png) are the model's frequency at every code
from the model bench of the run above, one curve a corner at the corner's
own supply and temperature. The circles are the whole circuit at codes 0,
32 and 63 from the same bench (extracted). `make curves` redraws the plot
from a run's folder with benches/curves.py.

| Corner | Code 0 | Code 32 | Code 63 | Model error, worst of the three |
|---|---|---|---|---|
| tt | 327.6 MHz | 478.9 MHz | 608.9 MHz | 0.36% |
| ss_hot | 308.4 MHz | 432.9 MHz | 514.5 MHz | 0.31% |
| ss_cold | 294.7 MHz | 417.1 MHz | 501.9 MHz | 0.22% |
| ff_cold | 326.6 MHz | 485.4 MHz | 628.5 MHz | 0.11% |

The frequencies are the whole circuit's (model bench, extracted). One code
moves the frequency by 0.46 to 1.60% over the corners (model), the largest
steps at the low codes, and every trimmed frequency of the run lies within
0.53% of 400 MHz.

## Phase spacing

Phase spacing is taken in pin order, ph[k] after ph[k-1] and ph0 after ph4,
so a wrong pin map fails rather than being sorted away. Without mismatch
the whole circuit spaces its phases within 0.41% of T at the trimmed code
at every corner (trim bench, extracted). With four mismatch seeds a corner
the worst error is 1.53% of T at code 0, 1.03% at code 63 and 1.36% at the
trimmed code, against 3%. Most of it is the ring's own: the ring nodes of
the worst seed are spaced nearly as far off as the phases, because a
starved stage follows the mismatch of its own Ip/In. The drawn core alone
at 37 uA gives 0.122 to 0.412% over the corners (signoff/core.toml,
extracted).

## Power

At the trimmed code at tt (code 15, 400.23 MHz) the IP draws 475 uW from
vdd: 82 uW in the bias, DAC, diodes and supply sink and 393 uW in the ring
and buffers with their flop loads (trim bench, extracted). The 20 uA
reference comes from the bench's own supply and is not counted.

## Start-up

The ring starts from its snapshot. From an en edge with the bias settled,
enable to the first ph0 period at full swing on every phase takes 6.80 ns
at tt and 7.69 ns at worst (ss_cold), the worst of a first start and a
restart after the shortest 5 ns stop at codes 0 and 63 (startup bench,
extracted).

After power-up the 20 uA reference alone charges the gates of the
reference mirror's and the DAC's units, so vrefn settles long after vdd and
the tester's source. With vdd, the reference and the pin drivers ramped
together from zero over 10 ns, en low and code 63, vrefn comes within 1% of
its level 428 ns after the ramp at tt and 508 ns at worst (ss_hot), and
within 0.1% after 626 ns at tt and 745 ns at worst (power-up bench,
benches/powerup.sp, `signoff sim signoff/kamphase.toml powerup --corner C`
at each of the four corners on commit 87f9a1e, extracted, without
mismatch), which sets the wait in the en row of the pin table.

## Supply pushing and temperature drift

At the code trimmed at 1.2 V the frequency moves by -3.90 to +1.71% at
1.08 V and by -4.78 to +1.91% at 1.32 V over the corners (pushing bench,
extracted), and by -4.89 to +3.56% and -5.88 to +3.56% over the corners
with four mismatch seeds each (`make corners`, doc/corners.md). These
corners hold the fast process at -20 C alone. At ff and 85 C, inside the
operating range, the frequency at the code trimmed at 1.2 V falls by more
than 8% from 1.2 to 1.32 V, and the corner sweep's trim bench picks code 10
at ff, 1.08 V, 85 C and code 22 at ff, 1.32 V, 85 C (doc/corners.md). The
ring is starved at every corner, so its frequency at a fixed current falls with
vdd, and a triode sink on ictl (0.15u/3.5u, gate at vdd) raises the
starving current with vdd. The stretch rows of 3% are missed at ss_cold,
1.08 V and at ff_cold, 1.32 V, because one sink cannot serve both corners
(design notes, Starved stack).

At the code trimmed at 27 C the frequency moves by -1.52 to +4.10% at
-20 C and by -5.12 to +2.53% at 85 C (drift bench, extracted). The 10% rows
are met. The drift stretch rows of 4% are missed at ff_cold, 1.32 V, where
the sink's current falls with temperature and carries the diode current
with it.

## Frequency test

The tester holds test low, raises it 1 ns after a falling edge of tclk and
numbers the rising edges of tclk from the next one. test is asserted
asynchronously and released through two tclk flops, so every flop of the
block leaves reset on the same edge.

| tclk rising edge after test rises | Action |
|---|---|
| 1, 2 | test released through the reset synchroniser |
| 3 | window opens |
| 259 | window closes, 256 periods later |
| 260 to 275 | wait for the ring side to freeze its count |
| 276 | count loaded, sdo = bit 13 |
| 277 to 289 | sdo = bits 12 to 0, then 0 |

sdo is sampled on the falling edge after each of edges 276 to 289. The
count is f x 25.6 us / 4 within one count, 2560 at 400 MHz, so one count is
0.039%. It saturates at 16383, and a stopped ring reads 0. Dropping test
clears the block at once. The logic bench drops it 1 ns after the last
sample and raises it again one tclk period later for the next measurement.

The tester's trim (`make trimtest`) reads the count at codes 0 and 63 on
the model and the test logic, then guesses on a straight line between the
two codes that bracket 2560 until neighbouring codes do. It took four or
five reads a corner (`python3 benches/trimtest.py --runs` on the folder of
the whole run above, with its model tables and transistor codes):

| Corner | Count at 0 | Count at 63 | Chosen code | Count | Residual error | Transistor trim code |
|---|---|---|---|---|---|---|
| tt | 2097 | 3883 | 15 | 2561 | +0.04% | 15 |
| ss_hot | 1972 | 3288 | 22 | 2549 | -0.43% | 22 |
| ss_cold | 1885 | 3210 | 27 | 2559 | -0.04% | 27 |
| ff_cold | 2088 | 4018 | 15 | 2575 | +0.59% | 15 |

The code found by count equals the transistor trim bench's code at every
corner.

## Real-number model

model/kamphase_model.sv maps trim, en, vdd and temp to the five phases
through the tables of one corner, which the model bench writes as
kamphase_model.tab in its run folder:

    f = f0(I) x k_vdd(I, vdd) x k_temp(I, temp),   I = I_dac(trim)

I_dac comes from the DAC bench's deck at the corner. f0, the phase offsets,
the duty and the start-up delay come from the core on a kit mirror at five
currents from 4% under code 0 to 4% over code 63, and k_vdd and k_temp are
frequency ratios at a fixed current at the other two supplies and
temperatures. Edges are placed at absolute times with a 1 fs precision, so
the count in Icarus carries no rounding. The DAC table is made at the
corner's own supply and temperature alone.

## Test block

kamphase_test is synthesised and routed by the stock OpenROAD flow for
ihp-sg13g2 (flow/, `make flow`). It holds 44 flops and 3329 um2 of cells
on a 126.2 x 126.2 um die at 40% utilisation (reports of the flow bench). Its clocks are ph0 at 1.0 ns (the
ring up to 1 GHz), the divided clock at 4.0 ns and tclk at 100 ns, and
test is timed with recovery and removal. Both Liberty corners (slow
1.08 V, 125 C and fast 1.32 V, -40 C) are timed alone with a 5% derate.

## Drawn core

The ring, its five buffers and the bias diodes are drawn in Magic Tcl
(layout/core.tcl) on 72.72 x 42.84 um (3115 um2), with 0 DRC errors and an
LVS match (signoff/core.toml). Our own script holds LU.b and the wide-metal
spacing rules on it (`make rules`).

![core layout](core_layout.png)

The ring tracks run on Metal5 over the gap between the switch rows, in the
order n0, n2, n4, n1, n3 at a 2.0 um pitch, and each stage's ring drains
are joined by a Metal3 strap over its devices. Each extracted ring node
carries 14.6 to 15.3 fF of wiring (node table of the design notes, read
from `signoff extract` by layout/node_table.py), above the 6 fF that the
node budget gives it. The bias diode has 10 units, for Ip = 14/10 of the
diode current, and the stage has a 4 um enable and two 2.5 um PMOS
switches, so the starving device sets the rise at ss_cold. The
whole-circuit figures above are all from this extraction.
