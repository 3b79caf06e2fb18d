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
that `.ci/run` made on a clean clone of commit 23d0382 on 2026-12-26,
unless the run column names another. It ended SIGNOFF PASS. Mismatch rows use four fixed seeds a
corner (eight for the DAC). The whole circuit is simulated on the schematic
with estimated wire loads, 2 fF on each ring node. The drawn core's own
rows come from `signoff run signoff/core.toml` on its extraction.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| Trimmed frequency error, tt | +0.22% at code 11 (400.9 MHz) | within 1.5% | trim bench, schematic |
| Trimmed frequency error, 4 corners x 4 seeds | -0.41 to +0.57% | within 1.5% | trim bench, schematic |
| Trimmed code, no mismatch | 11 tt, 18 ss_hot, 22 ss_cold, 12 ff_cold | | trim bench, schematic |
| Phase spacing error, worst of 4 corners x 4 seeds | 1.12% (code 0), 0.64% (code 63), 0.99% (trimmed) | 3% | trim bench, schematic |
| Ring node levels, codes 0, 63 and trimmed | low at most 5.4%, high at least 99.6% of vdd | 10% and 90% | trim bench, schematic |
| Smallest swing of the five phases | 101.7% of vdd | at least 90% | trim bench, schematic |
| Power at the trimmed code, tt | 391 uW | 500 uW | trim bench, schematic |
| Supply pushing, 1.08 V from 1.2 V | -4.83 to +3.01% | within 8% (stretch 3%, missed) | pushing bench, schematic |
| Supply pushing, 1.32 V from 1.2 V | -5.08 to +0.57% | within 8% (stretch 3%, missed) | pushing bench, schematic |
| Temperature drift, -20 C from 27 C | -1.12 to +4.22% | within 10% (stretch 4%, missed) | drift bench, schematic |
| Temperature drift, 85 C from 27 C | -5.37 to +2.15% | within 10% (stretch 4%, missed) | drift bench, schematic |
| Start-up, enable to full swing | 6.01 ns tt, 6.74 ns worst (ss_cold) | 20 ns | startup bench, schematic |
| DAC smallest step, 8 seeds a corner | 0.81 LSB | above 0 | dac bench, schematic |
| Skewed ring over a plain ring of the same cells, 37 uA | +20.8% tt, +14.8% to +26.8% over the corners | at least 0 | core bench, schematic |
| Starts from the 32 logic states not in the intended order | 0 of 64 at every corner | 0 | modes bench, schematic |
| Model frequency against the whole circuit, codes 0, 32, 63 | 0.29% worst (tt), 0.17% ff_cold | 2% | model bench, model and schematic |
| Model code steps, tt | +0.57% smallest, +1.54% largest | above 0 | model_steps bench, model |
| Serial count against the transistor frequency, tt | 0.44 counts (2566 at 400.87 MHz) | 1 count | counter bench, schematic and model with logic |
| Logic bench failures, unknown outputs after reset | 0 of 29 cases, 0 | 0 | logic bench, RTL and model |
| Test block setup and hold slack, slow and fast Liberty, 5% derate | +0.297 ns, +0.124 ns | at least 0 | flow bench, routed netlist |
| Test block router violations | 0 | 0 | flow bench, routed layout |
| Drawn core alone at 37 uA | 414.8 MHz and 0.087% phase error at tt, 0.087 to 0.256% over the corners | phase error 0.5% | core phase bench of signoff/core.toml, extracted, run of commit bfb31c4 |

## Code to frequency

![code to frequency](code_frequency.png)

The curves (doc/code_frequency.png) are the model's frequency at every code
from the model bench of the run above, one curve a corner at the corner's
own supply and temperature. The circles are the whole circuit at codes 0,
32 and 63 from the same bench (schematic). `make curves` redraws the plot
from a run's folder with benches/curves.py.

| Corner | Code 0 | Code 32 | Code 63 | Model error, worst of the three |
|---|---|---|---|---|
| tt | 344.2 MHz | 502.4 MHz | 626.2 MHz | 0.29% |
| ss_hot | 329.7 MHz | 443.2 MHz | 508.9 MHz | 0.29% |
| ss_cold | 318.5 MHz | 430.3 MHz | 497.2 MHz | 0.24% |
| ff_cold | 340.6 MHz | 498.1 MHz | 644.9 MHz | 0.17% |

The frequencies are the whole circuit's (model bench, schematic). One code
moves the frequency by 0.36 to 1.54% (model), so the nearest code lies
within 0.8% of 400 MHz.

## Phase spacing

Phase spacing is taken in pin order, ph[k] after ph[k-1] and ph0 after ph4,
so a wrong pin map fails rather than being sorted away. Without mismatch
the whole circuit spaces its phases within 0.012% of T/5 at every corner
(trim bench, schematic). With four mismatch seeds a corner the worst error
is 1.12% of T at code 0 (ff_cold), 0.64% at code 63 and 0.99% at the trimmed
code, against 3%. The drawn core alone at 37 uA gives 0.60 to 0.63% on its
extraction (signoff/core.toml).

## Power

At the trimmed code at tt (code 11, 400.9 MHz) the IP draws 391 uW from vdd:
76 uW in the bias, DAC and diodes and 315 uW in the ring and buffers with
their flop loads (trim bench, schematic). The 20 uA reference comes from
the bench's own supply and is not counted.

## Start-up

The ring starts from its snapshot. Enable to the first ph0 period at full
swing on every phase takes 6.01 ns at tt and 6.74 ns at worst (ss_cold),
the worst of a first start and a restart after the shortest 5 ns stop at
codes 0 and 63 (startup bench, schematic). The model starts its first ph0
rise 1.9 to 3.1 ns after en (model bench, tt), the delay that the core
shows at that current.

## Supply pushing and temperature drift

At the code trimmed at 1.2 V the frequency moves by -4.83 to +3.01% at
1.08 V and by -5.08 to +0.57% at 1.32 V over the corners (pushing bench,
schematic). At the code trimmed at 27 C it moves by -1.12 to +4.22% at
-20 C and by -5.37 to +2.15% at 85 C (drift bench, schematic). The rows of
8% and 10% are met. The stretch rows of 3% and 4% are missed at ss_cold
and ff_cold, and signoff prints them as notes.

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
two codes that bracket 2560 until neighbouring codes do. It took four to
six reads a corner (make trimtest of 2026-12-26 on commit f385458, model
tables from the model bench and the transistor code from the trim bench,
both through `signoff sim` at each corner):

| Corner | Count at 0 | Count at 63 | Chosen code | Count | Residual error | Transistor trim code |
|---|---|---|---|---|---|---|
| tt | 2202 | 3995 | 11 | 2566 | +0.23% | 11 |
| ss_hot | 2109 | 3255 | 18 | 2560 | +0.00% | 18 |
| ss_cold | 2037 | 3180 | 22 | 2565 | +0.20% | 22 |
| ff_cold | 2176 | 4125 | 12 | 2564 | +0.16% | 12 |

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

The ring and its five buffers are drawn in Magic Tcl (layout/core.tcl) on
72.72 x 40.84 um (2970 um2), with 0 DRC errors and an LVS match
(signoff/core.toml). Our own script holds LU.b and the wide-metal spacing
rules on it (`make rules`).

![core layout](core_layout.png)

Each extracted ring node carries 13.4 to 14.1 fF of wiring besides about
29 fF of devices (floorplan 7 of the design notes, read from `signoff
extract` by layout/node_table.py). On that extraction the whole circuit
trims to 401.5 MHz at code 25 with 477.5 uW at tt, and code 63 gives
415.0 MHz at ss_cold (trim bench through a copy of the configuration whose
core takes the layout key, no mismatch), 3.7% over 400 MHz against the 5%
that the node budget asks for. The binding rows above are therefore met on
the schematic only, and signoff/pending lists this (core_extracted). The
design notes give the mirror gain that would close it.
