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
and DAC keep running, so a start waits for no bias node. A small test block
(rtl/kamphase_test.sv) divides ph0 by 4, counts it over 256 periods of a
10 MHz tester clock and shifts the count out on sdo.

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and test logic |
| iref | in | 20 uA into the pin, temperature flat, from the tester's source |
| en | in | 1 runs the ring, 0 stops it at the snapshot. en must stay low until vdd and iref have settled, and every stop must last at least 5 ns |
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
that `.ci/run` made on a clean clone of commit a78515b on 2026-12-26,
unless the run column names another. It ended SIGNOFF PASS. That run
simulates the drawn core's C-only extraction (floorplan 7 of the design
notes) with the schematics of the bias and the DAC, so its whole-circuit
figures are marked extracted. Mismatch rows use four fixed seeds a corner
(eight for the DAC). The drawn core's own rows come from `signoff run
signoff/core.toml` in the same CI run, which also ended SIGNOFF PASS.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Trimmed frequency error, tt | -0.48% at code 19 (398.08 MHz) | within 1.5% | trim bench, extracted |
| Trimmed frequency error, 4 corners x 4 seeds | -0.65 to +0.22% | within 1.5% | trim bench, extracted |
| Trimmed code, no mismatch | 19 tt, 35 ss_hot, 41 ss_cold, 24 ff_cold | | trim bench, extracted |
| Code 63 at ss_cold, 4 seeds | 436.4 to 441.5 MHz | | trim bench, extracted |
| Phase spacing error, worst of 4 corners x 4 seeds | 1.31% (code 0), 1.42% (code 63), 1.36% (trimmed) | 3% | trim bench, extracted |
| Ring node levels, codes 0, 63 and trimmed | low at most 5.5%, high at least 97.8% of vdd | 10% and 90% | trim bench, extracted |
| Smallest swing of the five phases | 102.7% of vdd | at least 90% | trim bench, extracted |
| Power at the trimmed code, tt | 464 uW | 500 uW | trim bench, extracted |
| Supply pushing, 1.08 V from 1.2 V | -7.64 to +4.64% | within 8% (stretch 3%, missed) | pushing bench, extracted |
| Supply pushing, 1.32 V from 1.2 V | -7.24 to +0.54% | within 8% (stretch 3%, missed) | pushing bench, extracted |
| Temperature drift, -20 C from 27 C | -1.72 to +0.53% | within 10% (stretch 4%, met) | drift bench, extracted |
| Temperature drift, 85 C from 27 C | -0.87 to +2.22% | within 10% (stretch 4%, met) | drift bench, extracted |
| Start-up, enable to full swing | 7.17 ns tt, 8.14 ns worst (ss_cold) | 20 ns | startup bench, extracted |
| DAC smallest step, 8 seeds a corner | 0.81 LSB | above 0 | dac bench, schematic |
| Skewed ring over a plain ring of the same cells, 37 uA | +22.1% tt, +17.4% to +25.7% over the corners | at least 0 | core bench, extracted |
| Starts from the 32 logic states not in the intended order | 0 of 64 at every corner | 0 | modes bench, extracted |
| Model frequency against the whole circuit, codes 0, 32, 63 | 0.35% worst (tt), 0.17% ff_cold | 2% | model bench, model and extracted |
| Model code steps, tt | +0.55% smallest, +1.80% largest | above 0 | model_steps bench, model |
| Serial count against the transistor frequency, tt | 0.27 counts (2548 at 398.08 MHz) | 1 count | counter bench, extracted and model with logic |
| Logic bench failures, unknown outputs after reset | 0 of 29 cases, 0 | 0 | logic bench, RTL and model |
| Test block setup and hold slack, slow and fast Liberty, 5% derate | +0.297 ns, +0.124 ns | at least 0 | flow bench, routed netlist |
| Test block router violations | 0 | 0 | flow bench, routed layout |
| Drawn core alone at 37 uA | 442.4 MHz and 0.111% phase error at tt, 0.111 to 0.272% over the corners | phase error 0.5% | core phase bench of signoff/core.toml, extracted |

## Code to frequency

![code to frequency](code_frequency.png)

The curves (doc/code_frequency.png) are the model's frequency at every code
from the model bench of the run above, one curve a corner at the corner's
own supply and temperature. The circles are the whole circuit at codes 0,
32 and 63 from the same bench (extracted). `make curves` redraws the plot
from a run's folder with benches/curves.py.

| Corner | Code 0 | Code 32 | Code 63 | Model error, worst of the three |
|---|---|---|---|---|
| tt | 298.7 MHz | 459.1 MHz | 571.6 MHz | 0.35% |
| ss_hot | 294.6 MHz | 394.1 MHz | 448.6 MHz | 0.32% |
| ss_cold | 278.5 MHz | 381.0 MHz | 438.0 MHz | 0.28% |
| ff_cold | 273.7 MHz | 443.0 MHz | 598.0 MHz | 0.17% |

The frequencies are the whole circuit's (model bench, extracted). One code
moves the frequency by 0.34 to 1.97% over the corners (model), the largest
steps at the low codes, and every trimmed frequency of the run lies within
0.65% of 400 MHz.

## Phase spacing

Phase spacing is taken in pin order, ph[k] after ph[k-1] and ph0 after ph4,
so a wrong pin map fails rather than being sorted away. Without mismatch
the whole circuit spaces its phases within 0.30% of T at the trimmed code
at every corner (trim bench, extracted). With four mismatch seeds a corner
the worst error is 1.31% of T at code 0 (ff_cold), 1.42% at code 63 and
1.36% at the trimmed code (ss_cold), against 3%. The drawn core alone at
37 uA gives 0.111 to 0.272% over the corners (signoff/core.toml,
extracted).

## Power

At the trimmed code at tt (code 19, 398.08 MHz) the IP draws 464 uW from
vdd: 81 uW in the bias, DAC and diodes and 384 uW in the ring and buffers
with their flop loads (trim bench, extracted). The 20 uA reference comes
from the bench's own supply and is not counted.

## Start-up

The ring starts from its snapshot. Enable to the first ph0 period at full
swing on every phase takes 7.17 ns at tt and 8.14 ns at worst (ss_cold),
the worst of a first start and a restart after the shortest 5 ns stop at
codes 0 and 63 (startup bench, extracted). The model starts its first ph0
rise 2.3 to 3.8 ns after en over its table's currents (model bench, tt),
the delay that the core shows at that current.

## Supply pushing and temperature drift

At the code trimmed at 1.2 V the frequency moves by -7.64 to +4.64% at
1.08 V and by -7.24 to +0.54% at 1.32 V over the corners (pushing bench,
extracted). At the code trimmed at 27 C it moves by -1.72 to +0.53% at
-20 C and by -0.87 to +2.22% at 85 C (drift bench, extracted). The rows of
8% and 10% are met, the supply row with 0.36% to spare at ss_cold, 1.08 V.
The supply stretch rows of 3% are missed at ss_cold and ff_cold, and
signoff prints them as notes. The drift stretch rows of 4% are met.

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
two codes that bracket 2560 until neighbouring codes do. It took five to
seven reads a corner (benches/trimtest.py of 2026-12-26 on commit a78515b,
with the model tables and the transistor codes of the CI run above,
`--runs` on its run folder):

| Corner | Count at 0 | Count at 63 | Chosen code | Count | Residual error | Transistor trim code |
|---|---|---|---|---|---|---|
| tt | 1911 | 3647 | 20 | 2573 | +0.51% | 19 |
| ss_hot | 1883 | 2868 | 35 | 2557 | -0.12% | 35 |
| ss_cold | 1780 | 2802 | 41 | 2562 | +0.08% | 41 |
| ff_cold | 1751 | 3821 | 24 | 2567 | +0.27% | 24 |

The code found by count equals the transistor trim bench's code at three
corners. At tt the count picks code 20 (+0.51% on the model) where the
trim bench picked code 19 (-0.48% on the transistors), the two codes lying
about equally far from 400 MHz.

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
(layout/core.tcl) on 82.38 x 40.84 um (3364 um2), with 0 DRC errors and an
LVS match (signoff/core.toml). Our own script holds LU.b and the wide-metal
spacing rules on it (`make rules`).

![core layout](core_layout.png)

The ring tracks run on Metal5 over the gap between the switch rows, in the
order n0, n2, n4, n1, n3 at a 2.0 um pitch, and each stage's ring drains
are joined by a Metal3 strap over its devices. Each extracted ring node
carries 13.4 to 14.1 fF of wiring (node table of the design notes, read
from `signoff extract` by layout/node_table.py), above the 6 fF that the
node budget gives it. The bias diode therefore has 9 units, for
Ip = 14/9 ictl. The whole-circuit figures above are all from this
extraction.
