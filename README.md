# kamphase

kamphase is a trimmable five-phase 400 MHz clock oscillator for image-sensor
column timing on IHP SG13G2 (sg13_lv devices, one 1.08 to 1.32 V supply). The
ring is a negative skewed delay ring of five current-starved inverters. Stage
j has one starving PMOS (Ip) over two equal PMOS switches, the main one gated
from node j-3 and the second one from node j-1, and an NMOS switch on node
j-1 over a starving NMOS (In). The main switch turns on 2T/10 before node j-1
falls, so the pull-up starts early while the ring keeps five phases T/5 apart
(Ring oscillators: Characteristics and applications, Section 3.1). Ip/In is
0.875, set by finger counts of one 1u/0.5u unit. A 6-bit current DAC over a
fixed base current sets the starving current, a reference mirror takes the
bench's 20 uA, and five buffers drive the phases. A small test block that
counts the ring against a 10 MHz tester clock is planned and not built yet.

```
  iref 20 uA        trim[5:0]                    en                 ph[4:0]
      |                 |                         |                    ^
  +---v---+ vrefn  +----v--------------+  ictl   +v--------------------+-------+
  | bias  |------->| dac               |-------->| core                        |
  | 40    |        | 48 base units     |  sink   |  PMOS diode (vbp), NMOS     |
  | units |        | + 63 code units   |         |  diode (vbn), 5 NSD stages, |
  +-------+        | of 0.5 uA         |         |  5 phase buffers            |
                   +-------------------+         +-----------------------------+
```

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 20 uA into the pin, temperature flat, from the tester's source |
| en | in | 1 runs the ring. 0 stops it at the snapshot n0..n4 = 1 1 0 1 0 with no ring current, while bias and DAC keep running. en must stay low until vdd and iref have settled, and every stop must last at least 5 ns |
| trim[5:0] | in | DAC code, binary, static while the ring runs. The DAC sinks (48 + code) x 0.5 uA from ictl |
| ph[4:0] | out | five phases in arrival order, ph[k] rises T/5 after ph[k-1] |

## Results

The whole-circuit figures come from one whole `signoff run
signoff/kamphase.toml` of 2026-12-25 (four corners, four mismatch samples for
the trim bench and eight for the dac bench), which ended SIGNOFF OPEN with
only the model, test logic and flow rows open. They are from the schematic
with estimated wire loads, 2 fF on each ring node. The drawn core's own rows
come from `signoff run signoff/core.toml` on its extraction. On that
extraction the whole circuit does not yet reach 400 MHz, which is listed in
signoff/pending (core_extracted) with its figures.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Trimmed frequency error, tt (function_typical) | +0.21% at code 11 (400.8 MHz) | within 1.5% | trim bench, tt, schematic |
| Trimmed frequency error, 4 corners x 4 mismatch samples | -0.42 to +0.57% | within 1.5% | trim bench, all corners, schematic |
| Trimmed code, no mismatch | 11 tt, 18 ss_hot, 22 ss_cold, 12 ff_cold | | trim bench, all corners, schematic |
| Frequency at code 0 and 63 | 318 to 344 MHz and 497 to 645 MHz | | trim bench, all corners, schematic |
| Phase spacing error with mismatch, worst | 1.12% (code 0), 0.64% (code 63), 0.99% (trimmed) | 3% | trim bench, all corners, schematic |
| Ring node levels, codes 0, 63 and trimmed | low at most 5.4%, high at least 99.6% of vdd | 10% and 90% | trim bench, all corners, schematic |
| Smallest swing of the five phases | 101.7% of vdd | at least 90% | trim bench, all corners, schematic |
| Power at the trimmed code, tt | 391 uW (bias 76, ring and buffers 315) | 500 uW | trim bench, tt, schematic |
| Supply pushing, 1.08 and 1.32 V from 1.2 V | -4.84 to +3.01%, -5.09 to +0.57% | within 8% (stretch 3%, missed) | pushing bench, all corners, schematic |
| Temperature drift, -20 and 85 C from 27 C | -1.11 to +4.22%, -5.42 to +2.14% | within 10% (stretch 4%, missed) | drift bench, all corners, schematic |
| Start-up time, worst of start and restart at codes 0 and 63 | 6.01 ns at tt, 6.74 ns worst (ss_cold) | 20 ns | startup bench, all corners, schematic |
| DAC smallest step, 8 mismatch samples a corner | 0.84 LSB | above 0 | dac bench, all corners, schematic |
| Skewed ring over a plain ring of the same cells, 37 uA, 1.2 V | +20.8% tt, +26.5% ss_hot, +26.8% ss_cold, +14.8% ff_cold | at least 0 | core bench, all corners, schematic |
| Ip/In at vdd/2, 1.2 V | 0.81 to 0.85 (0.875 by count) | | core bench, all corners, schematic |
| Starts from the 32 logic states not in the intended order | 0 of 64 at every corner | 0 | modes bench, all corners, schematic |
| Drawn core alone at 37 uA: frequency, phase error | 305 MHz and 0.63% at tt, 260 to 318 MHz and 0.60 to 0.63% over the corners | phase error 1% | core phase bench, all corners, extracted |
| Drawn core area, DRC, LVS | 72.72 x 52.64 um (3828 um2), 0 errors, match | | signoff run signoff/core.toml, layout |
| Code 11 at 1.2 V, 27 C | 400.9 MHz, 325.9 uA, phases within 0.011% of T/5 | | make typ TRIM=11, schematic |

The layout of the drawn core (doc/core_layout.png, made by `make
layout-png`):

![core layout](doc/core_layout.png)

## Use

The main job runs the whole oscillator at typical and prints frequency,
phase spacing and supply current:

    make typ TRIM=37 VDD=1.2 T=27

The drawn core is built and signed off alone by

    make layout

which writes build/layout/core.gds from layout/core.tcl with Magic, checks
LU.b and the wide-metal spacing rules with our own script (`make rules`) and
runs `signoff run signoff/core.toml` (DRC, LVS, the extracted core's phase
and swing rows, the two layout faults). `make layout-png` redraws
doc/core_layout.png.

`make corners` sweeps process, supply and temperature with fixed-seed
mismatch and runs the crossings outside CI, about an hour of CPU, and
writes build/corners/corners.md (doc/corners.md holds the recorded run).

The test block (rtl/kamphase_test.sv) is placed and routed by the stock
OpenROAD flow for ihp-sg13g2 with

    make flow

which writes build/flow and times the routed block at the slow and at the
fast Liberty corner, each in its own OpenSTA session with a 5% derate. It
prints the worst setup and hold slack, recovery and removal included, and
the router's violation count. These are the figures of the flow bench in
signoff/kamphase.toml. A run takes about one CPU minute.

The tests are

    make test

which checks that the generated netlists match their generator, builds the
core's GDS, runs the rule script, prints signoff/pending, runs
`signoff run` whole on signoff/kamphase.toml and signoff/core.toml, and runs
the measurement tests (pytest). `make signoff` runs the whole-circuit
sign-off alone.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus
Verilog 13, Magic and netgen, python3 with numpy, pytest and the klayout
module, and the machine's `signoff` command. The test block's flow needs
OpenROAD-flow-scripts at $FLOW_HOME (/opt/orfs/flow unless set) with
openroad and yosys on the path. signoff is the project's sign-off. Its last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, and CI accepts it while
the design is incomplete.

## Files

| Path | Contents |
|---|---|
| spice/core.spice | bias diodes and supply sink, ring, snapshot hold, phase buffers |
| spice/core_prelayout.spice | the core with 2 fF ring wire estimates, which the whole-circuit benches simulate, written by spice/prelayout_gen.py |
| spice/bias.spice, spice/dac.spice | reference mirror and DAC, written by spice/dac_gen.py |
| spice/kamphase.spice | analog top with wire loads between blocks and the test-tap dummies |
| layout/core.tcl | the drawn core, Magic Tcl on the kit's device generators |
| layout/rules.py | our own LU.b and wide-metal spacing check |
| flow/ | ORFS configuration, constraints and timing script of the test block, and the reader of its figures |
| benches/ | ngspice decks, the trim search, the modes bench, the corner sweep and the measurement code |
| benches/kamphase_test_tb.sv, benches/logic.py | the self-checking Icarus bench of rtl/kamphase_test.sv on the model, with its reset test, and its driver |
| signoff/ | sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| doc/design_review.rst | review findings and what covers them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/corners.md | the recorded corner sweep and crossings |
