# kamphase

kamphase is a trimmable five-phase 400 MHz clock oscillator for image-sensor
column timing on IHP SG13G2 (sg13_lv devices, one 1.08 to 1.32 V supply). The
ring is a negative skewed delay ring of five current-starved inverters: stage
j takes its NMOS gate from node j-1 and its PMOS gate from node j-3, so the
pull-up sees each edge 2T/10 early while the ring keeps five phases T/5
apart (Ring oscillators: Characteristics and applications, Section 3.1). A
6-bit current DAC over a fixed base current sets the starving current, a
reference mirror takes the bench's 20 uA, and five buffers drive the phases.
A small test block that counts the ring against a 10 MHz tester clock is
planned and not built yet.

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
| trim[5:0] | in | DAC code, binary, static while the ring runs. I(ictl) = (48 + code) x 0.5 uA |
| ph[4:0] | out | five phases in arrival order, ph[k] rises T/5 after ph[k-1] |

## Results

All figures are from the schematic with estimated wire loads, in the runs
named. Corners and mismatch are not closed yet, and the rows still open are
listed in signoff/pending.

| Figure | Value | Limit | Run |
|---|---|---|---|
| RESULTS_TABLE | | | |

## Use

The main job runs the whole oscillator at typical and prints frequency,
phase spacing and supply current:

    make typ TRIM=37 VDD=1.2 T=27

The tests are

    make test

which checks that the generated netlists match their generator, runs the
measurement tests (pytest), prints signoff/pending and then runs
`signoff run signoff/kamphase.toml` whole. `make signoff` runs the sign-off
alone.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT,
python3 with numpy and pytest, and the machine's `signoff` command. signoff
is the project's sign-off. Its last line decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and CI accepts it while the design is incomplete.

## Files

| Path | Contents |
|---|---|
| spice/core.spice | diodes, ring, snapshot hold, phase buffers, test-tap dummies |
| spice/bias.spice, spice/dac.spice | reference mirror and DAC, written by spice/dac_gen.py |
| spice/kamphase.spice | analog top with wire loads between blocks |
| benches/ | ngspice decks, the trim search and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | review findings and what covers them |
| doc/design_notes.md | design failures met, with cause and fix |
