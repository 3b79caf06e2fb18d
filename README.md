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
bench's 20 uA, and five buffers drive the phases. A small test block counts
the ring against a 10 MHz tester clock and shifts the count out on one pin,
and a real-number SystemVerilog model stands in for the analog part in a
system simulation.

```
  iref 20 uA        trim[5:0]                    en                 ph[4:0]
      |                 |                         |                    ^
  +---v---+ vrefn  +----v--------------+  ictl   +v--------------------+-------+
  | bias  |------->| dac               |-------->| core                        |
  | 40    |        | 48 base units     |  sink   |  PMOS diode (vbp), NMOS     |
  | units |        | + 63 code units   |         |  diode (vbn), 5 NSD stages, |
  +-------+        | of 0.5 uA         |         |  5 phase buffers            |
                   +-------------------+         +-------------+---------------+
                                                               | ph[0]
                                      tclk, test ---> +--------v------------+
                                                      | kamphase_test       |--> sdo
                                                      | synchroniser, /4,   |
                                                      | counter, shift-out  |
                                                      +---------------------+
```

The datasheet (doc/datasheet.md) gives the pins, every figure with the run
that made it, the code-to-frequency curves, the tester procedure and the
drawn core. Every whole-circuit bench of signoff/kamphase.toml simulates
the drawn core's C-only extraction with the schematics of the bias and the
DAC, and the datasheet's whole-circuit figures come from that extracted run.

## Frequency test

The tester holds test low, raises it just after a falling edge of tclk
(10 MHz) and counts the rising edges of tclk from the next one. It samples
sdo on falling edges.

| tclk rising edge after test rises | Action |
|---|---|
| 1, 2 | test released through the reset synchroniser |
| 3 | window opens |
| 259 | window closes, 256 periods later |
| 260 to 275 | wait for the ring side to freeze its count |
| 276 | count loaded, sdo = bit 13 |
| 277 to 289 | sdo = bits 12 to 0, then 0 |

The count is f x 25.6 us / 4 within one count (2560 at 400 MHz, 0.039% a
count), and it saturates at 16383. A stopped ring reads 0. The 16-period
wait covers the ring side's synchroniser down to 8 MHz, the lowest frequency
that the logic bench reads. Dropping test clears the block at once.

## Use

The main job runs the whole oscillator at typical on the drawn core's
extraction and prints frequency, phase spacing, supply current and the CPU
seconds of its simulation (build/typ holds the run):

    make typ TRIM=37 VDD=1.2 T=27

The drawn core is built and signed off alone by

    make layout

which writes build/layout/core.gds from layout/core.tcl with Magic, checks
LU.b and the wide-metal spacing rules with our own script (`make rules`),
runs `signoff run signoff/core.toml` (DRC, LVS, the extracted core's phase
and swing rows, the two layout faults) and ends with the typical run of the
whole circuit on the extraction at code TRIM, which prints frequency, phase
spacing and supply current (build/layout/typ). `make layout-png` redraws
doc/core_layout.png. `make typ`, `make corners` and `make trimtest` also
build the GDS first, since every whole-circuit bench simulates its
extraction.

The wiring of each ring node, summed by what it couples to, is read from
the extraction with

    signoff extract signoff/core.toml core
    python3 layout/node_table.py build/extracted/core.spice

The wait before en after power-up comes from

    signoff sim signoff/kamphase.toml powerup --corner tt

which ramps vdd and the reference together with en low and prints how long
vrefn takes to come within 1% and 0.1% of its level (benches/powerup.sp).
No row uses it, so the whole sign-off run leaves it out.

`make corners` sweeps process, supply and temperature with fixed-seed
mismatch, runs the crossings and runs the pushing bench with four mismatch
samples at each of the four corners outside CI, about two CPU hours, and
writes build/corners/corners.md (doc/corners.md holds the recorded run).
Each sample's supply pushing is judged there against the sweep's own
target of -6 to +6%, on top of the locked rows' 8%. JOBS cases run side by
side (default 4, `make corners JOBS=2`), each in its own folder with one
single-threaded ngspice, and CASES runs some of them by name
(`benches/corners.py --list`). A run that fails is a miss of its case. Its
plain decks include the core's extraction, which the target writes first
with `signoff extract`.

    make trimtest

plays the production tester at every corner. It first runs the model bench
(which makes the model's tables) and the transistor trim bench at each
corner through `signoff sim`, about 30 CPU minutes, four at a time (JOBS=4).
It then reads the count at codes 0 and 63 on the model and the test logic,
searches the code by count and prints the chosen code, its count, the
residual error against 400 MHz and the code that the trim bench chose on
the transistors. The table goes to build/trimtest/trimtest.md.

The test block (rtl/kamphase_test.sv) is placed and routed by the stock
OpenROAD flow for ihp-sg13g2 with

    make flow

which writes build/flow and times the routed block at the slow and at the
fast Liberty corner, each in its own OpenSTA session with a 5% derate. It
prints the worst setup and hold slack, recovery and removal included, and
the router's violation count. These are the figures of the flow bench in
signoff/kamphase.toml. A run takes about one CPU minute.

`make curves` redraws the datasheet's code-to-frequency plot
(doc/code_frequency.png) from the model bench runs of the last whole
`make signoff` (or RUNS=folder, for example build/trimtest/signoff).

The tests are

    make test

which checks that the generated netlists match their generator, builds the
core's GDS, runs the rule script, prints signoff/pending, runs
`signoff run` whole on signoff/kamphase.toml and signoff/core.toml, and runs
the measurement tests (pytest). `make signoff` runs the whole-circuit
sign-off alone.

## Model

model/kamphase_model.sv has the ports trim[5:0], en, vdd and temp (reals, V
and C) and ph[4:0]. It reads the tables of one corner from the file named
by its TABLE parameter or by `+kamphase_table=PATH`. The model bench writes
that file (kamphase_model.tab in its run folder) from the DAC bench's deck
and the core on a kit mirror at the corner:

    f = f0(I) x k_vdd(I, vdd) x k_temp(I, temp),   I = I_dac(trim)

f0 runs straight in log f against log I between five currents, and the
supply and temperature factors are ratios at a fixed current between
three points each. The five phases rise at the offsets and with the duty
that the core shows, the first ph0 rise follows en by the measured
start-up delay, and every edge is placed at an absolute time with a 1 fs
precision. en low holds the snapshot pattern (ph4..ph0 = 1 1 0 0 1). A new
trim, vdd or temp takes effect at the next ph0 rise. The DAC table is made
at the corner's own supply and temperature only.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus
Verilog 13, Magic and netgen, python3 with numpy, pytest and the klayout
module, and the machine's `signoff` command. The test block's flow needs
OpenROAD-flow-scripts at $FLOW_HOME (/opt/orfs/flow unless set) with
openroad and yosys on the path. `make curves` also needs matplotlib.
signoff is the project's sign-off. Its last line decides: only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and CI accepts it.

## Files

| Path | Contents |
|---|---|
| spice/core.spice | bias diodes and supply sink, ring, snapshot hold, phase buffers |
| spice/bias.spice, spice/dac.spice | reference mirror and DAC, written by spice/dac_gen.py |
| spice/kamphase.spice | analog top with wire loads between blocks and the test-tap dummies |
| rtl/kamphase_test.sv | the test block |
| model/kamphase_model.sv | the real-number model |
| layout/core.tcl | the drawn core, Magic Tcl on the kit's device generators |
| layout/rules.py | our own LU.b and wide-metal spacing check |
| layout/node_table.py | each extracted ring node's wiring summed by what it couples to |
| flow/ | ORFS configuration, constraints and timing script of the test block, and the reader of its figures |
| benches/ | ngspice decks, the trim search, the modes bench, the corner sweep and the measurement code |
| benches/model.py, benches/model_tb.sv | the model bench: tables, the model's code sweep in Icarus and the whole circuit at codes 0, 32 and 63 |
| benches/tester.py, benches/tester_tb.sv | the tester's read and code search, used by the counter bench and make trimtest |
| benches/kamphase_test_tb.sv, benches/logic.py | the self-checking Icarus bench of rtl/kamphase_test.sv on the model, with its reset test, and its driver |
| benches/curves.py | the datasheet's code-to-frequency plot |
| benches/edges.py, benches/headroom.py | 20-80% rise and fall of each ring node in the ring benches' runs (`python3 benches/edges.py FOLDER`), and the pushing bench's decks rerun with stage 0's inner nodes for where the headroom goes (`python3 benches/headroom.py FOLDER`) |
| signoff/ | sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| doc/datasheet.md | the datasheet |
| doc/design_review.rst | review findings and what covers them |
| doc/design_notes.md | design failures met, with cause and fix |
| doc/corners.md | the recorded corner sweep and crossings |
