# Design notes

Failures met while the stage was designed, with their cause and fix. Runs
named "core sweep" were plain ngspice transients of the ring with a fixed
control current (24, 37 or 55.5 uA through a kit NMOS mirror on ictl), flop
loads on the phases and the kit's tt, ss or ff MOS models. They were made outside CI to size the
stage and are not kept as benches, because the core bench now covers the
same ground. Every figure here is from the schematic, except those of the
section on the drawn core, which come from its C-only extraction.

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

## Skewed stage, second cut

The first cut (In = 3 Ip and a weak main switch) ran 16.6% slower than a plain
ring of its own cells. The second cut has one starving PMOS under two equal
PMOS switches (main on node j-3, second on node j-1) and Ip/In = 0.875 by
finger count.

**Ratio sweep.** Core sweep with the final stage and buffer and the diodes of
Ip = 1.4 ictl (before the supply coefficient below), Ip/In set by the count of
starving PMOS fingers (12 to 18 against 16 for In), skewed ring against a
plain ring of the same cells at the same current. Node levels are read on the
ring nodes. "Fight" is where node j sits while its main PMOS switch and its
NMOS both conduct, taken when node j-1 falls through 90% of vdd.

| Ip/In | tt, 1.2 V, 37 uA: gain, node low, fight | ss -20 C, 1.08 V, 55.5 uA: gain, low, fight | ff -20 C, 1.32 V, 24 uA: gain, low, fight |
|---|---|---|---|
| 0.750 | +10.1%, 2.9%, 10.2% | +27.8%, 1.2%, 7.3% | -0.6%, 1.9%, 10.5% |
| 0.8125 | +14.7%, 4.0%, 10.6% | +29.8%, 1.4%, 7.3% | +2.6%, 2.9%, 12.3% |
| 0.875 | +19.6%, 5.2%, 10.7% | +31.5%, 1.6%, 7.3% | +7.5%, 4.5%, 13.9% |
| 0.9375 | +24.4%, 6.5%, 10.8% | +33.0%, 1.7%, 7.3% | +14.2%, 6.9%, 15.9% |
| 1.000 | +29.0%, 7.7%, 11.0% | +34.2%, 1.9%, 7.2% | +24.3%, 10.6%, 18.5% |
| 1.0625 | +33.2%, 9.0%, 11.4% | +35.3%, 2.0%, 7.2% | +38.8%, 15.2%, 21.5% |
| 1.125 | +36.8%, 10.1%, 11.8% | +36.3%, 2.2%, 7.1% | +56.9%, 19.5%, 23.5% |

Every start of the sweep ran in the intended order. The gain is positive at
all three points from about 0.77, and the node low level stays within 10% of
vdd up to about 0.99 (ff, code 0 current), so 0.875 sits in the middle of the
window. The frequency rises by 7 to 8% a step of 1/16 in the ratio at tt and
by 10 to 11% at ff, so d(ln f)/d(ln Ip/In) is about 1.1 at tt and 1.5 to 1.9 at
ff. The gain stays under the +25% aimed for at tt because of the fight below.

- **The head start and the fight level are one charge.** While the switches
  are off, the node above them charges to vdd. When node j-3 falls, that
  charge lands on node j while its NMOS still conducts, and node j then sits
  at 0.13 V (tt, 0.875) until node j-1 falls. Three attempts to lower that
  level were made in the core sweep (first-cut unit sizes, tt and ff, 37 and
  24 uA).
  1. Wider and longer starving NMOS units (2u/0.5u to 8u/2u). The DC fight
     level only fell from 169 to 117 mV, and the drain capacitance below the
     NMOS switch made every falling edge a fast charge share, so the plain
     ring ran up to 80% faster, the frequency stopped following the current
     and the skew gain turned negative (-24% at tt, 4u/2u).
  2. An NMOS diode with a series device above it, so that In is copied at a
     drain voltage near 0.1 V. The DC fight level fell to 84 mV, but the
     stored charge still lifted the nodes to 11 to 13% of vdd, and the gain
     was -8% at tt and -12% at ff.
  3. Less stored charge (PMOS enable moved to the source side, main switch
     0.5 um). The fight level fell to 7 to 10%, and the gain fell with it to
     -5 to -16% at tt and ff.
  The skew gain is the stored charge's head start, so we keep the charge and
  judge the swing by how far each node reaches in every period (its lowest
  and highest level). The fight level is printed by the core bench beside
  the head start.
- **Longer starving PMOS.** A PMOS unit of 2u/1u (four times the area, for
  matching) put enough charge above the switches to lift node j past
  mid-rail, and the ring ran in a partial-swing mode near 1 GHz at tt and
  2.4 GHz at ff. The unit stays at 1u/0.5u.
- **Buffer thresholds under mismatch.** With the first-cut buffer (first
  stage 0.5u and 0.75u at 0.13 um) the phase error under mismatch was 1.1 to
  1.7% of T on the phases against 0.4 to 0.5% on the ring nodes (core sweep,
  ss 85 C, 1.08 V, 55.5 uA, four seeds), and 1.2 to 3.0% in the trim bench at
  ss_hot. The node edge rises at about 1 mV/ps at code 0, so a buffer
  threshold off by 10 mV moves its phase by 10 ps. A first stage of 1u and
  1.5u at 0.26 um halved the phase error (0.6 to 0.9% in the same sweep). Its
  gate load slowed the ring by a fifth, which the mirror gain below returns.
- **Mirror gain.** With Ip = 14/16 ictl the trimmed code at tt was 27 (first
  sizes) and 31 (larger buffer), and ss_hot reached only 478 MHz at code 63,
  too little room for the extraction's wire capacitance. The PMOS diode went
  to 10 units and the NMOS diode branch to 0.8 ictl into 4 units, which also
  cut that branch from 1.33 ictl to 0.8 ictl. After the supply coefficient
  below, which adds its own current to ictl, the PMOS diode had 11 units, so
  Ip = 14/11 ictl and In = 16/11 ictl. The drawn core's wiring later took
  it to 10 units and then 9 (Ip = 14/9 ictl and In = 16/9 ictl, see the drawn core).
- **Supply pushing at ff_cold.** The whole signoff run on the schematic (four
  corners, mismatch) gave -9.6% at 1.32 V and +7.7% at 1.08 V at ff_cold, and
  -7.6% at 1.32 V at tt. At a fixed current the ring slows as 1/vdd where its
  switches are strong (core bench, ff_cold: +5.2% and -7.6%), while at ss the
  switches' overdrive rises with vdd and the pushing stays within 3%. A
  triode NMOS (0.15u/3u, gate at vdd) now sinks 5 to 9 uA from ictl, so the
  diode current rises with vdd for both starving devices alike. The pushing
  bench (schematic, one run each) then gave +2.5% and -4.6% at ff_cold, -5.1%
  and +0.9% at ss_cold, and +0.7% and -3.5% at tt. Its current moved the
  trimmed codes down by 10 to 15, which the diode's 11th unit partly returns.
  On the drawn core's extraction the sink went to 0.15u/12u (drawn core).
- **Dead starts at ff_cold.** With Ip = 14/16 ictl and the first-cut buffer,
  the modes bench found 12 of 64 starts at the code 0 current at ff_cold
  (00000, 11111 and the rotations of 11100 and 11110) that settled at a DC
  point with every node at 0.585 V and never oscillated, also with a 5 ps
  step. With the present sizes the same bench found none at any corner
  (whole signoff run, schematic). The cause was not analysed further, and
  the modes row holds every corner to it.
- **Trim search ran out of transients.** The code-to-frequency curve bends
  (4.8 MHz a code near code 0, 3.3 near code 63 at ss_hot), so the single
  interpolation from codes 0 and 63 landed about five codes high, and the walk by
  single codes stopped at its count of six transients with a 2.2% error. The
  search now interpolates between the nearest codes on either side of
  400 MHz and took four to six transients at every corner.

## Drawn core

The core is drawn by layout/core.tcl on the kit's Magic device generators and
signed off alone in signoff/core.toml (DRC, LVS, C-only extraction, the
core's phase and swing rows at 37 uA). Floorplans 1 to 3 were drawn with
the 14/10 mirror sizes of the time, and floorplans 4 to 8 with an 11-unit
diode and 14 and 8 starving units. The present drawing is floorplan 7
with the starved stack of the section of that name (10-unit diode, 3.5 um
supply sink, 4 um enable and 2.5 um PMOS switches), 72.72 x 42.84 um
(3115 um2). Floorplan 7 with the 9-unit diode and the 14 um sink measured
82.38 x 40.84 um (3364 um2).

1. **Starving devices in interdigitated mirror rows.** Every stage's drain
   node above its PMOS switches (sp) carried about 35 fF of wiring and the
   node below its NMOS switch (sn) about 20 fF. The charge on sp landed on
   the ring node at every turn-on, and the extracted ring ran in a
   partial-swing mode (878 MHz at ff_cold, nodes 23 to 76% of vdd). Hand runs
   of the extracted deck confirmed it: with the sp and sn wiring cut to 5 fF
   the ring ran full swing at 233 MHz.
2. **One column tile a stage, starving devices beside their switches.** sp
   fell to 7 fF and sn to 6 fF, and the ring ran full swing. With grounded
   shields between the ring tracks each ring node carried 28.5 fF of wiring,
   and the whole circuit trimmed only to -13.7% at tt, code 63.
3. **Shields only at the band's edges, stubs ending on their own track.**
   The ring nodes carry 21.1 to 21.9 fF of wiring besides about 29 fF of
   device load, and the core alone runs at 289 MHz at 37 uA (tt, extracted)
   against 505 MHz on the schematic. The whole circuit's trim search ends at
   code 63 at every corner (392.7 MHz at tt, 384.8 at ff_cold, 325.9 at
   ss_hot and 317.0 at ss_cold, trim bench, no mismatch), with 564 uW at tt.

With the 11-unit diode and the supply sink the same floorplan gave 396.6 MHz
and 577 uW at code 63 at tt. Until the redraw below, the whole-circuit
benches simulated the core's schematic with 2 fF of estimated wiring a ring
node, a tenth of what this floorplan draws. The estimated netlist and its
generator were then removed, and every bench of signoff/kamphase.toml now
simulates the core's C-only extraction.

The node table of floorplan 3, in fF (`signoff extract` of that layout,
layout/node_table.py):

| node | vss | vdd | n0 | n1 | n2 | n3 | n4 | se | ne | sp | sn | buffer | rest | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n0 | 6.92 | 2.63 | 0.00 | 2.24 | 1.23 | 0.74 | 0.45 | 2.13 | 1.10 | 0.32 | 0.16 | 2.52 | 1.31 | 21.75 |
| n1 | 4.76 | 2.78 | 2.24 | 0.00 | 2.25 | 1.16 | 0.68 | 2.13 | 1.10 | 0.32 | 0.16 | 2.52 | 1.44 | 21.53 |
| n2 | 4.48 | 2.81 | 1.23 | 2.25 | 0.00 | 2.18 | 1.04 | 2.13 | 1.10 | 0.32 | 0.16 | 2.53 | 1.67 | 21.88 |
| n3 | 4.64 | 2.77 | 0.74 | 1.16 | 2.18 | 0.00 | 2.19 | 2.13 | 1.10 | 0.32 | 0.16 | 2.52 | 1.49 | 21.40 |
| n4 | 6.02 | 2.79 | 0.45 | 0.68 | 1.04 | 2.19 | 0.00 | 2.13 | 1.10 | 0.32 | 0.16 | 2.52 | 1.73 | 21.12 |

Its stage nodes carried 7.12 to 7.15 fF (sp), 4.01 fF (se), 3.17 fF (ne) and
5.48 to 5.49 fF (sn).

### Device load

The 29 fF of device load a ring node in the node budget is the plan's sum of
the switch drains, the gates of stages j+1 and j+3, the buffer input and the
snapshot hold. What the ring sees was measured by adding grounded
capacitors to every ring node of the schematic core in the phase row's deck
(tt, 37 uA, 11-unit diode): 534.66 MHz with none, 357.42 MHz with 10 fF and
269.94 MHz with 20 fF. The period grows linearly with the added capacitance
and extrapolates to zero at 20.2 to 20.9 fF, so the devices act as about
20 fF of grounded load. The same deck on the extraction of floorplan 3 ran
at 305.45 MHz, as if each node carried 15.2 fF of grounded wiring against
the 21.1 to 21.9 fF that the node table sums, because part of that wiring
couples to ring nodes that switch in the same direction.

### Floorplans 4 to 8

Every floorplan below was extracted by `signoff extract signoff/core.toml
core` and read by layout/node_table.py. Its phase error is the core's phase
row of signoff/core.toml (extracted core at 37 uA, no mismatch), from a
`signoff run --only spec` of that drawing, except floorplan 7, whose figures
come from the whole signoff run of the committed layout. Floorplan 3 gave
0.628, 0.609, 0.620 and 0.603% at tt, ss_hot, ss_cold and ff_cold in the
same row.

| Floorplan | Size (um) | Area (um2) | Ring node wiring (fF) | sp, se, ne, sn (fF) | Phase error tt, ss_hot, ss_cold, ff_cold (%) |
|---|---|---|---|---|---|
| 3 | 72.72 x 52.64 | 3828 | 21.1 to 21.9 | 7.1, 4.0, 3.2, 5.5 | 0.628, 0.609, 0.620, 0.603 |
| 4 | 72.72 x 52.64 | 3828 | 21.2 to 21.8 | 7.2, 4.0, 3.2, 5.5 | 0.445, 0.518, 0.534, 0.377 |
| 5 | 72.72 x 41.84 | 3043 | 19.2 to 21.5 | 7.1, 4.0, 3.1, 5.5 | 0.735, 0.771, 0.783, 0.736 |
| 6 | 72.72 x 40.84 | 2970 | 14.5 to 16.1 | 6.3, 3.0, 4.9, 4.8 | 0.401, 0.541, 0.546, 0.485 |
| 7 | 72.72 x 40.84 | 2970 | 13.4 to 14.1 | 6.3, 3.0, 4.5, 4.9 | 0.087, 0.217, 0.256, 0.125 |
| 8 | 72.72 x 40.34 | 2934 | 13.8 to 14.3 | 6.4, 2.9, 3.1, 4.8 | 0.300, 0.307, 0.303, 0.366 |

4. **Band order.** Floorplan 3 with its band tracks in the order n0, n2,
   n4, n1, n3, so that neighbouring tracks carry nodes that switch in the
   same direction, 2T/10 apart. In the order n0 to n4 every neighbour
   switched against its track.
5. **Band on Metal5.** The channel between the switch rows lost its ring
   tracks. The band runs on Metal5 over that gap at a 1.2 um pitch, and
   each ring gate climbs to it by a via stack and a Metal4 riser where it
   leaves its row. The ring drains kept their channel tracks and the
   Metal4 trunk that joins them. The core lost 11 um of height.
6. **Drains strapped over their devices.** A stage's ring drains in one
   row are joined by a Metal3 strap over the devices, and one riser climbs
   from the strap, so no ring node has a channel track or a trunk any more.
   The ring devices of the NMOS switch row sit at the left of the tile and
   those of the PMOS row at the right. The buffer trunks keep 0.9 um from
   every riser. The rail strips of every mirror array are joined by a
   Metal3 strap over the fingers, and only the outer two reach the rail
   track, so no rail stub runs between the drain stubs. The starving NMOS
   row is drawn with its gate contacts below, so its drains face the enable
   device.
7. **Band pitch 2.0 um** (the committed layout). Metal5 is thick, and at
   1.2 um each band neighbour took 3.0 to 3.2 fF of a node. The enable NMOS
   is also turned to put its ne strip next to the NMOS switch.
8. **Risers across the whole gap** (tried after floorplan 7, not kept). The
   tile order came from a search that keeps the risers of nodes switching
   against each other over 2 um apart, and every riser spans the whole gap,
   so no riser depends on where its track lies. The coupling between those
   nodes came out even (0.55 to 0.60 fF), yet the phases were spaced worse
   than in floorplan 7.

The node table of floorplan 7, in fF (`signoff extract` of the committed
layout, layout/node_table.py):

| node | vss | vdd | n0 | n1 | n2 | n3 | n4 | se | ne | sp | sn | buffer | rest | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n0 | 3.27 | 1.47 | 0.00 | 0.67 | 2.13 | 0.77 | 0.61 | 1.13 | 1.16 | 0.00 | 0.02 | 0.47 | 1.91 | 13.62 |
| n1 | 1.94 | 1.91 | 0.67 | 0.00 | 0.71 | 1.81 | 1.94 | 1.13 | 1.15 | 0.00 | 0.01 | 0.81 | 1.47 | 13.55 |
| n2 | 2.28 | 1.79 | 2.13 | 0.71 | 0.00 | 0.58 | 2.07 | 1.13 | 1.15 | 0.00 | 0.02 | 0.60 | 1.48 | 13.94 |
| n3 | 2.33 | 2.37 | 0.77 | 1.81 | 0.58 | 0.00 | 0.83 | 1.16 | 1.15 | 0.01 | 0.01 | 0.95 | 1.45 | 13.43 |
| n4 | 2.20 | 1.91 | 0.61 | 1.94 | 2.07 | 0.83 | 0.00 | 1.13 | 1.15 | 0.00 | 0.01 | 0.69 | 1.55 | 14.09 |

| stage node | stage 0 | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|---|
| sp | 6.34 | 6.34 | 6.34 | 6.34 | 6.34 |
| se | 3.02 | 3.03 | 3.02 | 3.03 | 3.03 |
| ne | 4.51 | 4.50 | 4.50 | 4.50 | 4.50 |
| sn | 4.88 | 4.88 | 4.86 | 4.89 | 4.88 |

The core alone at 37 uA runs at 414.8 MHz at tt and 344.4 MHz at ss_cold
on floorplan 7, against 305.5 and 259.7 MHz on floorplan 3 (phase row runs,
extracted core). The wiring stays above the 6 fF of the node budget. The band still spans
all five tiles (48 um), and the fourteen starving PMOS fingers need two
rows to fit a 9.7 um tile. Of each node's wiring 4.2 to 5.5 fF couples to
the other ring nodes and 1.9 to 3.3 fF to vss, and most of the rest sits
on the switches' own strips and the buffer.

### Mirror gain for the drawn core

The trim bench was run on the extraction of floorplan 7 through a copy of
signoff/kamphase.toml whose core takes the layout key (`signoff sim ...
trim --samples 0`, no mismatch). It trims tt to 401.5 MHz at code 25 with
477.5 uW, and ss_cold to 399.5 MHz at code 53, where code 63 gives 415.0
MHz. With the four mismatch seeds at ss_cold (`--samples 4`) code 63 gives
408.2 to 415.0 MHz and the trim codes run from 53 to 58, so the worst
sample clears 400 MHz by 2.0%, short of the 5% that the node budget asks
for. The rule of 3% a fF had predicted less, 315 MHz x 50.5 fF / (29 fF +
14.1 fF) = 369 MHz, from the whole circuit's 315.2 MHz on floorplan 3 and
the worst ring node.

At ss_cold the frequency rises only 3.9% from code 53 to code 63 for 9.9%
more current, about as the 0.4th power of the current, so a gain step buys
less than its current. The diode went to 10 fingers (gain 14/10, 10% more
starving current), with XMPM, XMPS, XMNS and XMND as they were, so Ip/In
stays 0.875. On the extraction of floorplan 7 code 63 at ss_cold then gives
431.25 MHz without mismatch and 427.0 to 434.1 MHz over the four mismatch
seeds, 6.8% over 400 MHz at worst (`signoff sim` of the trim bench at
ss_cold, copy of the configuration with the core's layout key). The DAC
bench at ss_cold, 1.08 V (schematic, no mismatch) puts ictl at 0.409 V at
code 63, so the diode's Vsg is 671 mV against 660 mV with 11 fingers. That
is over the 650 mV of the plan's headroom budget, but the DAC units keep
0.41 V against the 0.35 V that the budget protects, and their code 63
current falls by 0.12%. With the 12 um supply
sink below, the whole run's DAC bench puts ictl at 0.416 V there (Vsg
664 mV).

### Supply sink on the extraction

The first whole run of signoff/kamphase.toml on the extraction (10-unit
diode, sink of 0.15u/3u) missed supply pushing at ss_cold, -9.05% at
1.08 V from 400.25 MHz at code 26, with -7.66% at ss_hot. At ss the drawn
ring slows at 1.08 V by itself, and the sink, which lowers the diode
current with vdd, adds to that. The pushing bench on the extraction at the
four corners (`signoff sim signoff/kamphase.toml pushing`, no mismatch)
gave, for 1.08 V and 1.32 V against 1.2 V:

| Sink length | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 3 um | -2.10, -2.24% | -7.66, +1.54% | -9.05, +2.90% | +1.41, -3.98% |
| 4 um | -1.43, -3.02% | -7.37, +0.90% | -8.64, +2.17% | +2.44, -5.02% |
| 6 um | -0.73, -3.88% | -6.95, +0.33% | -8.16, +1.41% | +3.44, -6.07% |
| 9 um | -0.46, -4.39% | -6.82, +0.03% | -7.81, +0.85% | +4.17, -6.80% |
| 12 um | -0.20, -4.69% | -6.55, -0.34% | -7.62, +0.57% | +4.60, -7.21% |

The 12 um sink leaves 0.38% of margin at ss_cold, 1.08 V and 0.79% at
ff_cold, 1.32 V, the most even pair in the set, since a weaker sink takes
ff_cold past -8% at 1.32 V. It lengthens the core from 72.72 to 80.38 um,
because the sink lies in the mirror row. With it code 63 at ss_cold gives
420.5 to 425.5 MHz over the four seeds (trim bench, extracted), 5.1% over
400 MHz at worst. Both margins are small. Their cause, the ring's own
slowdown at 1.08 V at ss, would need stronger switches, with more load on
every ring node and another redraw.

The weaker sink also slowed the escape from two off-order starts. In the
whole run with it, the modes bench at ff_cold found n0..n4 = 1 0 1 1 1 and
0 1 1 1 1 at the code 0 current still in a fast mode at 10 ns (spacing
error 7.78 and 3.39% of T), reaching the intended order by about 15 ns.
The bench's decks of those two starts, rerun by hand on the same
extraction with the sink at 3, 6, 9 and 12 um, gave 0.38, 0.42, 4.1 and
7.78% of T on the worse of the two at 10 ns. No length met both this row
and the supply row at that gain.

The escape needs ring current at code 0, and the supply coefficient needs
a small sink share of the diode current, so the gain went up instead. With
a 9-unit diode (Ip = 14/9 ictl, Ip/In still 0.875) the diode carries 10%
less at 400 MHz, and a 14 um sink keeps its share about as the 12 um one
had it. The same two starts then gave 0.42% of T at 10 ns (hand runs of
the bench's decks on that extraction), and the pushing bench gave -0.06
and -4.77% at tt, -6.49 and -0.41% at ss_hot, -7.64 and +0.54% at ss_cold
and +4.64 and -7.24% at ff_cold. The core grew to 82.38 um with the longer
sink. In the CI run of that commit (a78515b) both configurations ended
SIGNOFF PASS, with no wrong start at any corner, code 63 at ss_cold at
436.4 to 441.5 MHz over the four seeds (9.1% over 400 MHz at worst) and
464 uW at tt. The diode's Vsg at ss_cold, 1.08 V, code 63 is then 677 mV,
which leaves the DAC units 0.40 V, and the largest code step is 1.97% at
ff_cold (model).

With the 12 um sink the largest code step also grew, to 1.81% at code 0 (model_steps bench,
tt), above the 1.5% aimed for with the mirror change, because the DAC's
base now carries more of the diode current. The plan's trim range allows
2.1% at code 0, and every trimmed frequency of the run lies within 0.58%
of 400 MHz.

### Where the headroom goes

Run: `signoff sim signoff/kamphase.toml pushing --corner ss_cold,ff_cold
--samples 0 -j 2` on the extraction of the committed core (floorplan 7,
9-unit diode, 14 um sink, commit 9f87ebc), no mismatch. It trimmed to code
27 at ss_cold (399.31 MHz; -7.64% at 1.08 V, +0.54% at 1.32 V) and code 18
at ff_cold (398.56 MHz; +4.64%, -7.24%). `python3 benches/headroom.py
build/edges_push` reran the bench's decks by hand at that code and at code
63, with stage 0's inner nodes (x0_sp, x0_se, x0_ne, x0_sn) and the
operating point of one 1u/0.5u unit of each starving device saved; the
reruns repeat the bench's ring waveforms to the printed digits. Edges are
20-80% (`benches/edges.py`), in ps, means over the bench's two measured
periods. The slowest rise is always n3's, the slowest fall n2's (n4's at
ff_cold, code 18, 1.2 and 1.32 V). Voltages are in mV, at stage 0
(node n0). vdss is the PSP model's own saturation voltage, which the OSDI
model gives in ngspice as `@n.xdut.xcore.x91.nsg13_lv_pmos[vdss]`. A DC
sweep of one unit at the same Vsg puts the point where its current falls
5% below its value at Vsd = 0.6 V at 308 to 312 mV in every row.

At the top of a rise (n0 crossing 80% of vdd), with the share of the
20-80% rise during which vdd - sp stays above vdss:

| Corner | vdd | code | MHz | n0 rise, worst | n0 fall, worst | vdd - sp | sp - se | se - n0 | vdss | rise saturated |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 | 27 | 368.8 | 495, 511 | 335, 349 | 99 | 59 | 59 | 192 | 0% |
| ss_cold | 1.2 | 27 | 399.3 | 491, 506 | 362, 375 | 130 | 55 | 55 | 193 | 14% |
| ss_cold | 1.32 | 27 | 401.5 | 517, 532 | 392, 403 | 164 | 50 | 50 | 194 | 93% |
| ss_cold | 1.08 | 63 | 437.9 | 403, 417 | 239, 249 | 83 | 68 | 65 | 220 | 0% |
| ss_cold | 1.2 | 63 | 506.3 | 376, 388 | 249, 259 | 110 | 66 | 63 | 222 | 0% |
| ss_cold | 1.32 | 63 | 541.9 | 372, 384 | 266, 276 | 139 | 64 | 61 | 223 | 0% |
| ff_cold | 1.08 | 18 | 417.0 | 501, 516 | 364, 376 | 135 | 40 | 41 | 185 | 84% |
| ff_cold | 1.2 | 18 | 398.6 | 545, 560 | 401, 412 | 170 | 35 | 35 | 186 | 96% |
| ff_cold | 1.32 | 18 | 369.7 | 593, 612 | 438, 450 | 202 | 32 | 30 | 188 | 100% |
| ff_cold | 1.08 | 63 | 596.6 | 338, 349 | 225, 234 | 110 | 53 | 53 | 220 | 0% |
| ff_cold | 1.2 | 63 | 617.9 | 343, 354 | 242, 250 | 139 | 51 | 50 | 222 | 26% |
| ff_cold | 1.32 | 63 | 597.9 | 367, 378 | 264, 272 | 170 | 48 | 46 | 223 | 87% |

At the peak pull-up current of a rise (uA, the 14 units, against the 14
units saturated at Vsd = 0.6 V and the same Vsg), and at the bottom of a
fall (n0 crossing 20% of vdd), with the share of the fall during which sn
stays above the starving NMOS's vdss:

| Corner | vdd | code | Ip peak / saturated | n0 at peak | vdd - sp | sp - se | se - n0 | vdss | n0 - ne | ne - sn | sn | vdss | fall saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 | 27 | 47.3 / 59.9 | 247 | 127 | 96 | 609 | 192 | 24 | 15 | 177 | 157 | 60% |
| ss_cold | 1.2 | 27 | 54.1 / 60.6 | 231 | 189 | 101 | 679 | 193 | 17 | 12 | 211 | 159 | 77% |
| ss_cold | 1.32 | 27 | 57.8 / 61.5 | 335 | 277 | 98 | 610 | 194 | 14 | 10 | 240 | 160 | 85% |
| ss_cold | 1.08 | 63 | 57.2 / 86.6 | 200 | 103 | 107 | 671 | 220 | 41 | 20 | 154 | 176 | 0% |
| ss_cold | 1.2 | 63 | 70.6 / 87.7 | 286 | 150 | 115 | 650 | 221 | 27 | 16 | 197 | 178 | 60% |
| ss_cold | 1.32 | 63 | 79.8 / 89.0 | 280 | 210 | 121 | 708 | 223 | 21 | 14 | 229 | 179 | 75% |
| ff_cold | 1.08 | 18 | 50.4 / 54.8 | 254 | 224 | 82 | 520 | 185 | 16 | 11 | 188 | 156 | 73% |
| ff_cold | 1.2 | 18 | 53.4 / 56.2 | 313 | 311 | 78 | 498 | 186 | 14 | 10 | 216 | 158 | 84% |
| ff_cold | 1.32 | 18 | 55.9 / 57.6 | 322 | 399 | 76 | 523 | 188 | 12 | 9 | 243 | 159 | 94% |
| ff_cold | 1.08 | 63 | 74.1 / 89.3 | 277 | 159 | 101 | 543 | 220 | 27 | 17 | 172 | 180 | 46% |
| ff_cold | 1.2 | 63 | 82.8 / 90.8 | 266 | 226 | 105 | 603 | 222 | 22 | 15 | 203 | 181 | 69% |
| ff_cold | 1.32 | 63 | 87.7 / 92.4 | 320 | 310 | 103 | 587 | 223 | 19 | 14 | 232 | 183 | 81% |

At ss_cold, 1.08 V, code 63 the starving PMOS never reaches its
saturation voltage in a rise. At the peak current, 57.2 uA or 66% of what
it gives saturated, it has 103 mV across it against a vdss of 220 mV, the
enable 107 mV, and the two switches 671 mV with n0 still at 200 mV. The
main switch's gate (n2) is low by then, so the switches run saturated
with their sources at se, about 0.87 V: their gate drive sets the current,
and se and sp ride up to within 0.21 V of vdd. At the top of the rise the
216 mV left split 83, 68 and 65 mV. So the switches take the headroom,
and the enable about 0.1 V of it at peak current. At the trimmed code the
same holds at 1.08 V (0% of the rise saturated, 79% of the saturated
current at peak), while at 1.32 V the starving PMOS is saturated for 93%
of the rise at 94% of its current: the pull-up current at ss_cold grows
with vdd, and the rise takes about 0.5 ns at every supply, where a
saturated source would shorten it by a tenth at 1.08 V. At ff_cold the trimmed code keeps the starving PMOS saturated
for 84 to 100% of the rise at 92 to 97% of its current, so the rise
follows C x vdd / I and lengthens with vdd (501 to 593 ps on n0). The
NMOS side loses at most 41 mV across its switch and 20 mV across its
enable at the bottom of a fall, and its starving device stays above vdss
for 46 to 94% of the fall, except at ss_cold, 1.08 V, code 63 (0%).

### Starved stack

The enable and both PMOS switches were widened until the starving PMOS sets
the rise at ss_cold, and the supply sink was sized again on that ring. Each
trial below was drawn by layout/core.tcl with the sizes in both the script
and spice/core.spice, passed DRC and LVS in `signoff run
signoff/core.toml --only drc,lvs`, and ran the pushing and trim benches on
its own extraction (`signoff sim signoff/kamphase.toml pushing,trim
--samples 0`, no mismatch). Pushing is given as the change at 1.08 V and
at 1.32 V from the 1.2 V frequency in %, the codes are those that the
pushing bench trims to at 1.2 V (ss_cold, ff_cold, tt), and power is the
trim bench's at tt. The buffer input is the first inverter of each phase
buffer (NMOS and PMOS width at one length).

| Trial | Enable | Switches | Buffer input | Sink | Diode | ss_cold | ff_cold | tt | ss_hot | Codes | f63 ss_cold (MHz) | Power tt (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 6u | 3.5u | 1u/1.5u, 0.26 | 14 um | 9 | -1.13, -1.44 | +6.34, -8.51 | +3.51, -6.32 | -0.04, -3.85 | 40, 34, 34 | | |
| 2 | 6u | 3.5u | 1u/1.5u, 0.26 | 1 um | 9 | -7.13, +5.18 | -3.12, +0.62 | -3.79, +1.35 | -4.65, +1.75 | 10, 0, 1 | | |
| 3 | 6u | 3.5u | 1u/1.5u, 0.26 | 2 um | 9 | -4.27, +2.11 | +1.27, -3.62 | -0.17, -2.42 | -2.35, -0.98 | 24, 11, 17 | 493.2 | 538.9 |
| 4 | 6u | 2.5u | 1u/1.5u, 0.26 | 2 um | 9 | -5.33, +3.42 | -0.15, -2.48 | -1.49, -1.11 | | 13, 0, 6 | 527.3 | 506.5 |
| 5 | 6u | 3.5u | 1u/1.5u, 0.13 | 2 um | 9 | -5.25, +3.21 | +0.56, -3.79 | -0.80, -1.89 | | 14, 1, 8 | 530.0 | 517.8 |
| 6 | 6u | 3u | 1u/1.5u, 0.13 | 2.5 um | 9 | -5.09, +3.26 | +0.99, -4.52 | -0.66, -2.09 | | 12, 0, 5 | 545.1 | 495.6 |
| 7 | 6u | 2.5u | 1u/1.5u, 0.13 | 3 um | 10 | -4.89, +3.38 | +1.33, -5.26 | -0.63, -2.06 | | 16, 5, 9 | 528.9 | 483.7 |
| 8 | 6u | 3.5u | 0.7u/1.05u, 0.36 | 2.5 um | 9 | -3.59, +1.39 | +1.79, -4.35 | +0.55, -2.65 | | 26, 14, 20 | 489.2 | 533.5 |
| 9 | 6u | 3.5u | 0.5u/0.75u, 0.26 | 2.5 um | 9 | -4.44, +2.75 | +0.46, -3.53 | -0.61, -1.46 | | 18, 5, 11 | 518.5 | 504.4 |
| 10 | 6u | 2.5u | 0.5u/0.75u, 0.26 | 2 um | 11 | -5.67, +4.59 | -1.67, -1.73 | -2.47, +0.84 | | 19, 2, 10 | 505.0 | 479.0 |
| 11 | 6u | 2.5u | 0.5u/0.75u, 0.26 | 2.5 um | 10 | -5.31, +4.18 | -1.00, -2.41 | -1.96, +0.35 | | 15, 0, 7 | 527.7 | 476.9 |
| 12 | 6u | 3u | 0.5u/0.75u, 0.26 | 2 um | 10 | -5.36, +3.92 | -1.03, -2.21 | -1.82, -0.08 | | 18, 2, 9 | 513.5 | 490.7 |
| 13 | 6u | 3u | 0.5u/0.75u, 0.26 | 4 um | 10 | -3.50, +1.98 | +1.97, -5.28 | +0.35, -2.43 | -2.07, -0.86 | 26, 15, 19 | 497.3 | 493.9 |
| 14 | 6u | 2.5u | 0.5u/0.75u, 0.26 | 3.5 um | 10 | -4.40, +3.21 | +0.47, -3.97 | -0.92, -0.89 | -3.00, +0.51 | 19, 6, 11 | 520.3 | 474.9 |
| 15 | 4u | 2.5u | 0.5u/0.75u, 0.26 | 3.5 um | 10 | -3.88, +1.93 | +1.68, -4.78 | +0.18, -2.37 | -2.56, -0.89 | 22, 11, 15 | 501.8 | 474.8 |
| 16 | 3u | 2u | 0.5u/0.75u, 0.26 | 3.5 um | 10 | -4.79, +2.22 | +1.28, -4.28 | | | 18, 6, | | |

Trial 15 is the committed stage. The core before this work (2u enable,
1.5u switches, 1u/1.5u buffer input at 0.26 um, 14 um sink, 9-unit diode)
gave -7.64 and +0.54% at ss_cold and +4.64 and -7.24% at ff_cold. Two more
trials on trial 14 were not kept. A diode-connected sink (0.15u/0.5u, gate
on ictl) put ff_cold at code 0 and pushing at -8.23 and +7.30% there, with
-4.87 and +6.35% at ss_cold. NMOS switches of 4u with 6u enables raised the
ring's low level (9.2% of vdd at ff_cold) and power at tt (503.7 uW).

- **The ring is starved at ss_cold.** With the 14 um sink of the committed
  core, trial 1 left ss_cold almost flat (-1.13 and -1.44%) while ff_cold
  fell as 1/vdd, so the ring no longer slows at 1.08 V through its stack.
  In trial 14 the slowest ring node rises in 509, 566 and 619 ps at 1.08,
  1.2 and 1.32 V at ss_cold (+21.7%) and in 650, 758 and 911 ps at ff_cold
  (+40.1%), from the pushing bench's rise figures. Trial 15 gives 493,
  541 and 586 ps at ss_cold (+18.7%) and 586, 641 and 731 ps at ff_cold
  (+24.8%).
- **One sink sets the balance of ss_cold against ff_cold.** A stronger sink
  moves ss_cold at 1.08 V down and ff_cold at 1.32 V up. The sum of the two
  figures ran from -6.5 to -10.2% over the trials and is -8.4% in trial 14.
  Only trial 2 came near the -6% that the stretch row's 3% at both ends
  needs, and there ss_cold fell to -7.13% and ff_cold trimmed at code 0. So
  the stretch row stays out of reach with one sink on ictl.
- **Short buffer inputs cost pushing.** The 1u/1.5u buffer input at 0.13 um
  (trials 5 to 7) put that sum at -9.0 to -10.2%, against -7.9% for the
  same switches and sink with the input at 0.26 um (trials 3 and 9). The
  buffer input went to 0.5u/0.75u at 0.26 um, half the earlier gate, and
  trial 9 drew 504 uW against 539 uW for trial 3.
- **Switch width is power.** Each 0.5 um of the two PMOS switches added
  about 10 to 20 uW at tt (trials 10 and 12, 5 and 6), through the gate and
  drain load on every ring node. Trials 3, 8 and 9 met pushing but missed
  the 500 uW row.
- **Strong sinks empty the trim range at ff_cold.** The sink's current adds
  to the DAC's base current, and it is strongest at ff. Trials 2, 4, 6 and
  11 trimmed ff_cold at code 0 or 1 at 1.2 V, so the diode went to 10 units
  and the sink to 3.5 um.
- **Wrong starts with a 6 um enable.** The whole run of signoff/kamphase.toml
  on trial 14 found three wrong starts at tt, code 0 (1 1 1 1 0, 1 1 1 0 1
  and 1 1 0 1 1 still in a fast mode at 10 ns, spacing error 4.1 to 9.5% of
  T) and eight dead starts at ff_cold, code 0 (no n0 rise after 10 ns). The
  core bench gave a head start of 28.7% of vdd at tt, against 19.8% on the
  core before, from the charge that the wider enable and switches store on
  sp and se. With a 4 um enable (trial 15) and with a 3 um enable and 2 um
  switches (trial 16) the modes bench found no wrong start at tt and
  ff_cold (`signoff sim ... modes`, extracted). The enable went to 4 um,
  which keeps the pushing of trial 14 and a head start of 26.2% at tt.
- **The plain ring's wiring still fits.** The phase row's deck at tt and
  37 uA (hand runs with the tt header of the whole run) gave 611.27 MHz on
  the schematic core, 392.59 and 293.98 MHz with 10 and 20 fF added to
  every ring node, and 462.31 MHz on the extraction. The devices act as
  about 18 fF of grounded load (20.2 fF before the wider switches and the
  smaller buffer input), and 18.0 fF x (611.27 / 462.31 - 1) = 5.8 fF, so
  the core bench's cwire stays at 5.8 fF.
- **The diode still settles the bias.** The trim bench reads periods 3
  and 4 after en. The same deck of the whole run of the committed core,
  run by hand to 82 ns, read +0.029% against its last two periods at
  ss_cold, code 27 (400.43 against 400.32 MHz) and -0.021% at ff_cold,
  code 15 (402.14 against 402.22 MHz).
- **Bench flops settled mid-rail.** In trials 10, 11 and 14 the bias share
  read about 170 uW at tt, against 82 uW on the same runs' schematic core.
  An operating point of the deck printed every core node at a rail and
  64.6 uA into the core either way, and the extra 73 uA went to the bench's
  phase-load flops, whose latches the operating point had left mid-rail
  until the ring clocked them. The bench now resets them through a kit
  inverter until 0.25 ns. The IP's own test-tap dummy flops are not reset,
  and in one run of the whole signoff run on the committed core (ff_cold,
  seed 2) the bias share read 155 uW against 95 to 105 uW in the others.
  The running power, which the power row judges, is read after the ring has
  clocked every flop.
- **The rise reader cut by a halted run.** The ring-node rise figure first
  asked for two rises of every node in the measured periods. A run halts at
  the ph0 edge that ends them, so a node whose rise ends just after that
  edge had one, and the corner sweep's trim_ff_1.08V_85C failed in sample 1.
  The figure now takes every rise that ends in the measured periods.
- **Enable at 7 and 8 um.** Both failed LU.a in the kit's DRC, because the
  taller enable device moves the switch row's well tie too far from the
  devices. The enable stays at 6 um.

The headroom reruns of the committed core (`python3 benches/headroom.py`
on the pushing bench's folder of the whole run of signoff/kamphase.toml
on this core, no mismatch) give, for stage 0:

| Corner | vdd | code | MHz | n0 rise, worst | vdd - sp | sp - se | se - n0 | vdss | rise saturated | Ip peak / saturated (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 | 22 | 382.8 | 476, 493 | 142 | 34 | 40 | 187 | 45% | 48.9 / 54.9 |
| ss_cold | 1.2 | 22 | 398.4 | 515, 541 | 178 | 29 | 34 | 189 | 97% | 53.4 / 56.7 |
| ss_cold | 1.32 | 22 | 406.0 | 553, 585 | 205 | 27 | 32 | 192 | 100% | 57.2 / 59.3 |
| ss_cold | 1.08 | 63 | 501.9 | | 122 | 44 | 51 | 216 | 0% | 67.9 / 82.5 |
| ff_cold | 1.08 | 11 | 408.2 | 552, 586 | 168 | 21 | 26 | 181 | 97% | 48.8 / 51.4 |
| ff_cold | 1.2 | 11 | 401.3 | 594, 641 | 196 | 20 | 24 | 184 | 100% | 52.6 / 54.3 |
| ff_cold | 1.32 | 11 | 382.1 | 651, 732 | 225 | 17 | 21 | 188 | 100% | 56.1 / 57.3 |

Voltages are in mV at the top of a rise (n0 at 80% of vdd), edges in ps.
At ss_cold, 1.08 V, code 63 the enable and switches now drop 95 mV there
(44 and 51), against 133 mV before, and the peak pull-up current is 82% of
the starving device's saturated current, against 66%. In the last 20% of
a rise only 0.2 vdd is left across the whole stack, so the starving device
leaves saturation there at every size. The rise at ss_cold now grows with
vdd as at ff_cold.

The committed core keeps the floorplan of floorplan 7 with the new sizes
and measures 72.72 x 42.84 um (3115 um2), shorter than before because the
3.5 um sink fits the mirror row. Its node table (`signoff extract` of the
committed layout, layout/node_table.py), in fF:

| node | vss | vdd | n0 | n1 | n2 | n3 | n4 | se | ne | sp | sn | buffer | rest | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n0 | 3.27 | 1.80 | 0.00 | 0.66 | 2.14 | 0.78 | 0.60 | 1.97 | 1.17 | 0.00 | 0.02 | 0.45 | 1.93 | 14.81 |
| n1 | 1.94 | 2.24 | 0.66 | 0.00 | 0.70 | 1.82 | 1.95 | 1.97 | 1.15 | 0.00 | 0.01 | 0.80 | 1.50 | 14.74 |
| n2 | 2.29 | 2.12 | 2.14 | 0.70 | 0.00 | 0.57 | 2.07 | 1.97 | 1.15 | 0.00 | 0.02 | 0.59 | 1.50 | 15.13 |
| n3 | 2.32 | 2.66 | 0.78 | 1.82 | 0.57 | 0.00 | 0.83 | 2.00 | 1.15 | 0.01 | 0.01 | 0.94 | 1.48 | 14.58 |
| n4 | 2.20 | 2.24 | 0.60 | 1.95 | 2.07 | 0.83 | 0.00 | 1.97 | 1.15 | 0.00 | 0.01 | 0.68 | 1.58 | 15.28 |

The stage nodes carry 7.31 fF (sp), 4.73 fF (se), 4.43 fF (ne) and 4.86 to
4.89 fF (sn) of wiring. The ring nodes gained about 1.2 fF each against
floorplan 7, mostly to se and vdd from the wider switches, and sp and se
about 1 and 1.7 fF. Both stay above the node budget's 6 fF and the 3 fF
that E3 allows sp and se, and the head start rose with them (26.2% of vdd
at tt in the core bench on trial 15, against 19.8%).

### Failures met in the redraw

- **Band on Metal5 at a 1.2 um pitch.** Metal5 is thick, so each band
  neighbour took 3.0 to 3.4 fF, more than the Metal3 band of
  floorplan 3 at 1.4 um. A 2.0 um pitch brought it to 1.8 to 2.1 fF and the
  nodes to 13.4 to 14.1 fF. A 2.6 um pitch saved another 0.5 fF but spaced
  the phases worse (0.26% against 0.09% at tt, hand run of the extracted
  phase deck), and grounded Metal5 shields at the band's edges gave 0.11%.
- **Risers side by side.** In the first drawing of floorplan 6 a stage's
  strap riser ran 0.045 um from the facing row's riser of the node before
  it over 4 um, well inside M4.b, and put 5.2 fF between n0 and n1 and
  between n2 and n3. The ring devices now sit in separate halves of the tile, and the
  script stops when two risers of different nodes come closer than 0.41 um
  or a riser meets a trunk.
- **Rail stubs beside the gate contacts.** Rail stubs run up between the
  mirror fingers broke M2.b against the gate contacts' Metal2 pads. The
  rails are strapped on Metal3 instead.
- **One track for sp on both sides of a channel.** A shared sp track
  beyond the power track of the PMOS switch row raised sp from 6.3 to
  7.3 fF, because every stub then crossed both power tracks. Inside the
  power track, the switch row's vdd stubs crossed the mirror's sp stubs and
  LVS found them shorted. Neither was kept.
- **sp and sn above their 3 fF.** sp carries 6.3 fF (4.0 of it to the
  well) and sn 4.9 fF, against the node budget's 3 fF. The starving PMOS
  spans two rows joined by a trunk, and the starving NMOS keeps a track of
  its own beside the enable device's, joined to it by a trunk. The core
  bench on the extraction (the copy of the configuration above, no
  mismatch) prints a head start of 19.8, 19.5, 20.6 and 19.7% of vdd at tt,
  ss_hot, ss_cold and ff_cold, against 17 to 18% on the schematic, with the
  ring nodes within 6.1% of both rails. Cutting sp and sn further needs a
  wider tile, which lengthens the band, or a different mirror shape.

### Benches on the extraction

The core bench's plain ring used to carry 2 fF of estimated wiring a node
while the skewed ring became the extraction, so the skew gain compared
unequal loads. With the node table's mean of floorplan 3 (21.5 fF, counted
as grounded) the plain ring ran at 168 MHz at ss_cold, 1.08 V, and the
20 ns deck held four of its rising edges, one fewer than its four measured
periods need. Its period settles within 0.02% after the first, so the bench
reads it over its last two periods, and the deck runs for 23 ns, which holds
the fifth rising edge of the skewed ring at ss_cold, 1.08 V (21.4 ns).

The node table counts the coupling between ring nodes as grounded, and much
of it couples nodes that switch in the same direction, so it would load the
plain ring more than the wiring slows the skewed one (skew gain 37 to 49%
with 21.5 fF on floorplan 3). The plain ring now carries 5.8 fF, the
grounded capacitance that slows the schematic core as much as the drawn
core's wiring does: the phase row's deck at tt and 37 uA runs at 578.11 MHz
on the schematic and 448.4 MHz on the extraction of floorplan 7 (10-unit
diode), and 20.2 fF x (578.11 / 448.4 - 1) = 5.8 fF. This is one parameter
in benches/core.sp (cwire), and it must follow the drawn core.

The modes bench counted six wrong starts at ss_cold, code 63, in the first
whole run of signoff/kamphase.toml on the extraction. Its snapshot start
was planned at 400 MHz while that ring ran at 315 MHz, so the run ended
with one n0 rise after 10 ns, and the other starts ran for the same planned
length. The planning frequencies are now 160 and 280 MHz, about a fifth
under the slowest corner of the extraction (199 and 315 MHz at ss_cold,
codes 0 and 63). A rerun of the modes bench at ss_cold gave no wrong start.

`make typ` at its default code 11 stopped with four rising edges of ph0 in
its 22 ns deck, since the extraction of floorplan 3 ran at 252 MHz there
(tt). The deck now runs for 30 ns, which also covers code 0 at tt. The
typical run is no CI bench, so this costs CI nothing. (It is now a run of
benches/ring.py, see "Halted transients" under the run cost.)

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
- **The DAC bench lost the stages' gate load.** Sinking into the core's bias
  cell alone left ictl without the five starving PMOS gates (70 um of 0.5 um
  gate) that hang on it in the circuit. The bench now carries those five
  devices as kit devices beside the bias cell, with their drains at vdd as
  while en is low. At tt (signoff sim, extracted core, no mismatch)
  settle_lsb moved from 1.07e-7 to 1.83e-7 LSB and the run from 18.7 to
  20.5 CPU s, with the same currents. The whole core held by en low in their
  place gave 1.84e-7 LSB in 44.6 CPU s, so the devices alone were kept.

## Model and test logic

- **Core table on the wrong current.** The first core table took the
  current of the bench source Iset as the current into ictl. The kit
  mirror's output sits a diode's Vsg under vdd, far above its input, so it
  sank 4% more (24.13 uA for 23.21 uA at tt), and the core alone at a
  table point ran faster than the whole circuit at the same DAC code. The
  mirror now sinks through a zero-volt source (Vsense in
  benches/core_dut.cir), and the table is indexed by the current read
  there. The supply and temperature ratios are taken at that same
  measured current, because the mirror's error moves with both.
- **Staircase plateaus too short.** A plateau planned for settle plus
  measured periods held one rise fewer than the measurement needs whenever
  the edges fell badly against the step. Each plateau is now planned for
  one more period, with 15% margin on the period that the whole circuit
  gives at that current.
- **Repeated time points.** At the restart breakpoint of the core table
  ngspice took steps below the printed digits of time, and the reader
  refused the file because time did not increase. The bench prints ten
  digits, and the reader keeps the last row of a repeated time. A time that
  goes backwards still fails.
- **Model threads held in Icarus.** The first model waited for each edge in
  a fork with the enable and retime events and killed the rest. Icarus 13
  keeps a killed thread that waits on an event until the event fires, so a
  400 MHz ring held high for 40 us took 0.87 GB and a 2.6 GHz case 4.1 GB.
  Each start or retime now launches five fresh edge threads, and an older
  thread finds its epoch gone when it wakes and ends. A 100 us run at
  400 MHz takes 8 MB. Icarus also shares one automatic loop variable among
  the threads forked in a loop, so the five forks are written out.
- **Arrays of queues.** Icarus 13 has no unpacked array of queues, so the
  model sweep keeps its edges in fixed arrays.
- **Code search by count.** A search that stepped one code at a time from
  the straight-line guess ran out of reads on a bent curve. It now guesses
  again inside the bracket after every read.

## Run cost

Times on this machine, schematic, one ngspice a run. The first table holds
the first cut's runs, the second the CPU time of the second cut's whole
signoff runs, summed over every bench's runs from the files' times (eight
runs shared the eight cores).

| Run | Time | Timed in |
|---|---|---|
| whole-circuit transient of 25 ns, 5 ps step | 78 s | one deck alone on an idle machine |
| whole-circuit transient of 25 ns, 10 ps step (0.08% slow against 2 ps) | 38 s | one deck alone |
| trim bench at tt, 4 transients | 138 s | whole signoff run, first cut |
| pushing bench at tt, 6 transients | 197 s | whole signoff run, first cut |
| drift bench at tt, 6 transients | 208 s | whole signoff run, first cut |
| startup bench at tt, two 50 ns transients at 10 ps | 134 s | whole signoff run, first cut |
| dac bench at tt, 64 codes | 29 s | whole signoff run, first cut |
| core bench at tt, three supplies with the plain ring beside it | 96 s | whole signoff run, first cut |

The second cut's first whole run (four corners, mismatch, the DAC fault)
took 29.7 minutes and 181 CPU minutes (user and system time of
`signoff run`), over the 180 CPU minutes that a two-core machine can give
CI. By bench: trim 92, modes 29, pushing 22, drift 18, dac 16, the DAC fault
17, core 12.5 and startup 10 minutes of run time. We then

- measured two periods instead of three in the trim bench,
- let the trim search interpolate between the nearest bracketing codes, and
  let pushing and drift search from code 24 without the range ends,
- judged the modes bench over one period after 10 ns instead of two,
- ran the core bench at a 10 ps step and the startup bench for 42 ns,
- aimed the planted DAC fault at a row on the nominal DAC at every corner
  (dac_monotonic_nominal) instead of the mismatch row, which reran 32 DAC
  runs.

The next whole run took 28.3 minutes and 151 CPU minutes, and the DAC fault
31 s. signoff/core.toml adds about 4 minutes on 8 cores (spec 114 s, faults
104 s, DRC, LVS and extraction 16 s). On floorplan 7 of the drawn core,
`signoff run signoff/core.toml -j 3` took 7.2 minutes and 9.8 CPU minutes
(spec 134 s, faults 300 s).

With the model, counter, logic and flow benches the first whole run of
signoff/kamphase.toml took 28.9 minutes and 171 CPU minutes, which with
signoff/core.toml would have passed the 180 CPU minutes of a two-core
machine. By bench, in minutes of run time: trim 51, modes 29, model 24,
dac 18, pushing 12, drift 11, startup 7.5, core 7.4, the DAC fault on the
model 5.6, flow 2.7, counter 2.3 and the DAC fault on the DAC 2.1. We then

- let the trim search guess in log f against log (48 + code), which the
  curves follow closely, so that it takes four or five transients a run
  instead of four to six,
- ran the DAC bench on the core's bias cell, which carries every DC path of
  ictl, instead of the whole core (18 s a run at ss_cold instead of 27 s,
  with the same nominal currents),
- aimed the DAC fault on the model at a model_steps bench at typical, which
  makes the DAC and corner tables alone (about 2 minutes), instead of the
  whole model bench,
- settled the model bench's supply and temperature plateaus for one period
  instead of two.

`.ci/run` on a clean clone then took 28.6 minutes and 172 CPU minutes in
all, with the kamphase run at 24 minutes of spec and 2 minutes of faults.
Its modes runs, the longest at 8 minutes each, started last, so the modes
row now comes first among the project's rows. The next `.ci/run` took 28.0
minutes but 182 CPU minutes for the same work, so the CPU time of a run
varies by about 6% on this machine. We then

- let the whole-circuit runs settle for two periods instead of three. Over
  the 152 whole-circuit transients of that run, this moved a frequency by
  at most 0.11% (code 63, ff_cold) and a phase error by 0.024% of T,
- planned code 0 at half the frequency of code 63 instead of 48/111 of it,
  since the whole circuit runs code 0 at 0.53 to 0.65 of code 63.

`.ci/run` on a clean clone then took 23.3 minutes and 150 CPU minutes in
all, with the kamphase run at 18.3 minutes of spec and 2 minutes of
faults. Two more runs of the same code took 153 and 180 CPU minutes, the
trim bench alone 39 and 51 minutes, so the machine's speed varies by a
fifth from run to run. The trim search now also stops when its guess falls
within half a code of a run made already, which the straight line in log f
against log current allows. On the model's curves of the four corners,
scaled by 0.96 to 1.04, this took the search from 4.6 to 3.9 transients
with the ends and from 3.6 to 2.8 without them, and it picked the nearest
code in 71 of 72 searches (the other lay 0.04% farther from 400 MHz).
The next `.ci/run` took 24.8 minutes and 160 CPU minutes in all, with 3 to
5 transients a trim run (mostly 4) and the same figures as before.

The DAC bench's mismatch draws changed with its netlist, which no longer
holds the ring's devices, while its nominal currents stayed the same. The
smallest step under mismatch moved from 0.84 to 0.81 LSB.

### On the extraction

Every bench of signoff/kamphase.toml now simulates the drawn core's C-only
extraction. CPU seconds (user and system) of single benches at tt, measured
on floorplan 3 with the 11-unit diode,
nominal, one run alone (`signoff sim signoff/kamphase.toml BENCH --corner
tt --samples 0 -j 1`), against the same bench with `--schematic`, whose core
carries no wiring at all and so runs faster (686 against 397 MHz at code
63):

| Bench at tt | Extracted core | Schematic core |
|---|---|---|
| trim | 77 (2 transients, the search ends at code 63) | 94 (4 transients) |
| pushing | 129 | 128 |
| drift | 122 | 120 |
| startup | 130 | 108 |
| typ | 35 | 32 |
| dac, on the bias cell alone | 19 | 19 |
| dac, with the five starving gates | 20 | 18 |
| core, 20 ns deck | 125 | 100 |
| core, 23 ns deck | 131 | |
| modes | 584 | 371 |
| model | 540 | 267 |

The model figure on the extraction includes about 25 s for a DAC table
made on the whole core held by en low. A whole-circuit transient costs
about 15% more a simulated nanosecond on the extraction (trim bench at
10 ps), and the benches that plan their length in periods (model, modes)
run longer on that slow core.

The first whole run of signoff/kamphase.toml on the extraction (four at a
time, beside other work on the machine) took 51 minutes and 190 CPU
minutes. By bench, in minutes of run time: modes 46, trim 43, model 38,
drift 11, startup 11, dac 11, core 11, pushing 10, faults 3, model_steps
2.8, counter 1.3 and flow 1.0. We then

- raised the step limit of the whole-circuit runs (benches/ring.py) from 10
  to 20 ps. At tt and ff_cold, codes 0, 57 and 63, this moved the frequency
  by at most 0.03% and the phase error by 0.008% of T, and the trim bench
  took 56 instead of 75 CPU s at tt,
- raised it in the model bench's core table as well, which moved
  freq_error_pct from 0.206 to 0.211% at tt and took the bench from about
  515 to 331 CPU s,
- ran the startup bench at 20 ps, which moved its time by 2 ps and took it
  from 130 to 97 CPU s.

The core bench stays at 10 ps. At 20 ps it took 116 instead of 131 CPU s
but moved phase_error_pct by 0.013% of T, and the drawn core's phase error
is held to 0.5% of T with little to spare. A DAC transient of 2 ns instead
of 5 saved only 7% of its run and would see less of a slow settle, so it
stays at 5 ns.

The next whole run of signoff/kamphase.toml on the extraction, with these
cuts, the DAC bench's gate load, the 23 ns core deck and the modes bench's
new planning, took 37 minutes and 138 CPU minutes (four at a time on four
cores, beside other work on the machine), with the verdict open on
trimmed_frequency, supply_pushing_low and power alone. By bench, in
minutes of run time: modes 41, trim 29, model 25, dac 10, core 8.6, drift
6.7, pushing 6.4, startup 5.9, model_steps 1.7, faults 1.8, counter 1.0 and
flow 0.9. signoff/core.toml comes on top of this in CI. On the redrawn,
faster core the model and modes runs shorten with the period, while the
trim search takes three to five transients instead of two to four.

On floorplan 7 with the 10-unit diode and the 3 um sink, the whole run of
signoff/kamphase.toml took 22.1 minutes and 148 CPU minutes with eight at a
time. `.ci/run` on a clean clone (both configurations, the rule script and
the unit tests, empty HOME) then took 24.8 minutes and 158.7 CPU minutes
(commit a2078d6, 12 um sink). The CI run of the final sizes (commit
a78515b) took 26.5 minutes and 167.3 CPU minutes, with the corner sweep
running at the lowest priority beside it for most of its length, so both
figures carry some of that load. The 180 CPU minutes of a two-core machine
leave about 13 minutes, less than the run-to-run spread of a fifth seen
before, so the next cut should come before the next bench.

### Cost of a CI run by bench

CPU seconds (user and system, /usr/bin/time) of each bench alone at tt,
nominal, on floorplan 7 with the 9-unit diode (`make layout-gds`, then
`signoff sim signoff/kamphase.toml BENCH --corner tt --samples 0 -j 1`),
three at a time. Other work kept the machine's load average at 7 to 21 on
its 8 cores, and the same bench took up to a third more CPU time in one
run than in another, so the first column is the first measurement and the
second one of the same code started together with the run of the third
column (in pairs, two pairs or a pair and a single run at a time; model
and model_steps against the halted staircase ran some minutes after their
pair). A CI run takes each bench at its rows' corners and with their
samples: trim at 4 corners x (1 + 4 samples), the DAC bench at 4 corners x
(1 + 8 samples) and 4 more for the DAC fault, model_steps twice (its row
and the DAC fault on the model), counter at tt alone. The CI minutes below
take the tt cost at every corner and the paired measurement.

| Bench | Runs in CI | CPU s before, first | CPU s before, paired | CPU s after | Change | CI CPU min before | CI CPU min after |
|---|---|---|---|---|---|---|---|
| trim | 20 | 166 | 143 | 116 | -19% | 47.8 | 38.6 |
| modes | 4 | 855 | 702 | 510 | -27% | 46.8 | 34.0 |
| model | 4 | 501 | 355 | 294 | -17% | 23.7 | 19.6 |
| dac | 40 | 24 | 26 | 20 | -26% | 17.6 | 13.1 |
| core | 4 | 205 | 161 | 163 | +1% | 10.7 | 10.9 |
| pushing | 4 | 191 | 152 | 131 | -14% | 10.2 | 8.7 |
| drift | 4 | 193 | 154 | 113 | -27% | 10.3 | 7.5 |
| startup | 4 | 152 | 134 | 122 | -8% | 8.9 | 8.2 |
| model_steps | 2 | 169 | 152 | 84 | -44% | 5.1 | 2.8 |
| counter | 1 | 111 | 94 | 68 | -28% | 1.6 | 1.1 |
| sum of the simulated benches | | | | | -21% | 182.5 | 144.5 |
| typ (`make typ`, no CI bench) | 0 | 68 (30 ns deck at 10 ps, code 26) | | 18.5 (code 27) | | | |

The core and startup benches are decks of fixed length and took KLU alone
(+1% and -8%, within the spread), the DAC bench, whose 64 operating points
factor the matrix many times each, 26% less. The logic, flow and faults
other than the DAC ones are not in the sum. `python3 -m pytest -q tests`
took 32.7 s and 32.9 CPU s before and 29.6 s and 28.1 CPU s after (548
tests against 519), half a CPU minute. `signoff run signoff/core.toml -j 3`
took 7.9 minutes and 10.8 CPU minutes (SIGNOFF PASS, faults 322 s; this
round changes nothing in it). With the run-to-run spread above, the sum
says more as a ratio than as minutes: the simulated benches take about a
fifth less CPU time than before, which on the 180 CPU minutes of the last
clean-clone CI run (about 165 of them the kamphase run) would leave about
145 minutes in all. No clean-clone CI run was made in this round.

### Halted transients, KLU and make typ

- **Transients halt at the edge that ends their measurement.** Every
  whole-circuit run of benches/ring.py (trim, pushing, drift, counter, the
  model bench's three codes and typ) planned its stop from an expected
  period with margin, and its first run from a code 0 frequency a third
  under tt, so at tt and ff_cold most runs held three to four settling
  periods where the bench measures after two (the figures were read over
  the last two periods of whatever the run held). The deck now sets ngspice
  breakpoints (`stop when`, `resume` in .control, ring.halted_transient) on
  ph0 and halts at the fifth ph0 rise after enable, the SETTLE_PERIODS +
  MEASURE_PERIODS + 1 that the bench needs. The planned stop only bounds a
  ring slower than planned, so a run is no longer repeated for being short
  unless the ring is slower than its bound. Each rise is found by two
  breakpoints, on the first point below mid-rail and the next point at or
  above it, the points between which measure.rising_crossings places it. A
  breakpoint on time would add a time step, so none is set. Halting changes
  no point of a run: the trim deck of code 22 at tt gave the same time points
  and voltages (difference 0.0) up to its halt at 14.67 ns of 17.9 ns. The
  modes bench halts the same way at the second n0 rise after 10 ns, the end
  of the period that it judges, and its deck of state 0 0 0 0 0 at code 0
  matched the whole run within 0.5 uV up to its halt at 13.7 ns of 17.2 ns.
  The snapshot start that ran 24.1 ns from PLANNING_HZ (160 MHz, from
  floorplan 3) halts like the rest, so that plan now only bounds the run. A
  transient halted on its first point starts again from its operating point
  in a new plot, so the modes deck writes from 20 ps on, as the ring decks do
  from 0.4 ns, and the count lives in a variable outside the plots.
- **What moved.** A run now settles exactly two periods before its
  measured two, where it settled two to four. At tt the trim bench kept code
  19, with freq_error_pct -0.479 to -0.384%, f63 571.59 to 572.44 MHz, the
  phase errors 0.075/0.195/0.067 to 0.083/0.188/0.064% of T (codes 0, 63,
  trimmed) and power 464.2 to 464.6 uW. At ss_cold, where the plan is tight,
  every figure stayed the same but f0 (278.47 to 278.52 MHz) and the code 0
  phase error (0.202 to 0.201%). At ff_cold code 24 stayed, freq_error_pct
  went from 0.297 to 0.360%, f63 from 597.99 to 599.50 MHz (+0.25%, the
  largest move), and the phase errors at codes 63 and trimmed from 0.052 and
  0.160 to 0.067 and 0.173% of T. Pushing at tt went from -0.061 and -4.774%
  to -0.082 and -4.864%, drift from -1.720 and +1.878% to -1.751 and +1.934%,
  and the counter kept code 19 (count error 0.27 to 0.16, 2550 counts at
  398.46 MHz). The modes bench gave the same verdict and the same spacing
  error on each of its 64 starts, and its printed frequencies moved by
  0.01 MHz. The trim bench took 125 CPU s before and 104 after at ss_cold,
  and 123 and 82 at ff_cold (pairs started together). The measured periods
  are the same two as before, and SETTLE_PERIODS is the bench's own
  setting; the runs no longer settle longer than it by chance of the plan.
- **The model's core table halts too.** Its staircase plateaus were planned
  as whole periods of the expected period (settle, measured and one more,
  15% margin), model_steps from the code 0 frequency a third under tt, so
  there a plateau held about eight periods. The current source is now a dc
  source that the deck steps with `alter` as soon as a plateau holds its
  rises (model.core_deck), the stop and restart after the last plateau is a
  dc source in series with the enable drive, and the deck writes the moment
  of each step into a .steps file that the bench reads back
  (Staircase.halted). A plateau holds its first rise and then the whole
  periods of its plan, and the first one two more after enable. A step now
  has no 0.1 ns ramp. At tt the model_steps table moved by at most 0.05%
  (586.92 against 587.19 MHz at the highest current), min_step_pct from
  0.5535 to 0.5529% and max_step_pct from 1.8022 to 1.8013%, and the restart
  delay by 1.3 ps. With two settling periods instead of three a plateau read
  up to 0.16% low, which with the whole-circuit runs reading high would have
  taken model_agreement from 0.35 to about 0.62%. The model bench's
  freq_error_pct is now 0.432% at tt against 0.353%, its circuit
  frequencies 0.04 to 0.15% higher as above, and 0.399% at ff_cold
  against 0.166%, where the circuit's code 63 reads 599.50 against 597.99
  MHz and the model's 597.11 against 597.00 MHz. That is the largest move
  of a judged figure in this round, 0.23 points of the row's 2%. At
  ff_cold the model bench took 487 CPU s before and 357 after (not started
  together), and the modes bench 748 and 618 (together), with the same
  verdict and spacing error on every start.
- **KLU.** `klu` in the [spice] options of signoff/kamphase.toml reaches
  every deck through the header, and the command benches include
  $SIGNOFF_HEADER in theirs (their logs say "Using KLU as Direct Linear
  Solver", the DAC bench's and the model's DAC table too). ngspice's own
  accounting of the trim deck of code 22 at tt gives 2.6 s of factoring and
  0.65 s of solving in a 36 s run with Sparse and 0.67 and 0.22 s with KLU,
  so it saves about 7% of a whole-circuit run, which spends most of its time
  loading the devices (27 of 31 s). No bench here uses .noise. The deck
  benches gave the same figures to five digits (startup, core) and the DAC
  bench the same currents and steps, with every one of its 64 operating
  points converged and settle_lsb 2.0e-7 against 1.6e-7 LSB.
- **make typ** was a 30 ns deck at a 10 ps step (benches/typ.sp). The typ
  bench is now `python3 benches/ring.py typ`, one Simulator.run at the code
  of --at code (27 by default, the Makefile's TRIM) on the same 20 ps step,
  settling and halt as the other whole-circuit runs. It prints frequency,
  the spacing of every phase, phase error, supply current, power and
  cpu_s, the CPU seconds of its ngspice run. At tt, code 27 it gave 437.02
  MHz, 0.099% of T and 423.0 uA in 18.5 CPU s (17 s wall for the
  simulation), where the old deck gave 436.55 MHz, 0.105% and 422.5 uA.
  `rm -rf build && time make typ` in a fresh clone with an empty HOME took
  22.8 s (layout, extraction and the run, load average 16), and the old
  deck 67.4 s in the same way.

Tried and not kept:

- Batching the 32 starts of a modes code into one ngspice run with
  alterparam and reset. A modes run spends about 1.5 s of its 8 to 12 s on
  loading, expanding and parsing the netlist, and reset after alterparam
  redoes the expansion and parsing, so only the 0.3 s of loading would be
  saved. A trimmed copy of the standard cell library (the two cells in use
  instead of 1531 lines) did not shorten the setup either.
- The startup and core benches are decks with fixed lengths. The core
  bench reads its last four periods, and its phase row has little margin,
  so halting it would move the judged window and is left for a study of
  its own. Halting the startup deck would need a full-swing test inside
  ngspice.
- The unit tests take half a CPU minute, most of it the core post tests'
  2 ps waves, and were left alone.

The next cuts, in order of size: the trim bench is a third of the CPU
time, four transients a search over 20 runs; the modes bench spends 10 ns
of each of its 64 starts before the judged period, which the row fixes;
and 36 of the extraction's 227 devices are dummies with all four
terminals on one net, which every step evaluates (dropping them would also
shift the mismatch draws of every device after them, so the samples of the
trim and DAC rows would change).

### The starved core in CI

`.ci/run` on a clean clone of commit 6b33323 with an empty HOME, alone on
the machine's eight cores, took 27.9 minutes and 177.5 CPU minutes (user
10567 s and system 84 s), with both configurations at SIGNOFF PASS and 605
unit tests passed. The kamphase run spent 1342 s in its rows and 84 s in
its faults. The command benches log their own ngspice CPU time: modes 2650
s, trim 2055 s, drift 535 s and pushing 524 s over their corners and
samples, so modes and trim carry 78 of the 177.5 minutes. The rest is the
model, model_steps, DAC, core, startup and counter benches, the flow,
signoff/core.toml (about 11 CPU minutes) and pytest (half a minute).

The cuts above took the benches of the core before this work by about a
fifth at tt (about 145 CPU minutes estimated for that core), and this run
on the starved core took 177.5. Which benches the starved core made longer
was not measured bench by bench. The run misses the 165 CPU minutes aimed
for and stays under the 180 that a two-core machine allows, with less room
than the run-to-run spread of a fifth seen before. A second clean-clone
run of the same benches (commit c4af58e, documents only since 6b33323)
took 27.2 minutes and 163.5 CPU minutes (user 9727 s and system 82 s),
inside the 165. A third (commit 3826e03, netlist comments only since
c4af58e) took 31.1 minutes and 197.0 CPU minutes (user 11729 s and system
93 s), over the 180 of a two-core machine and over 30 minutes. The same
benches thus spread from 163.5 to 197.0 CPU minutes, and the cost stays
listed in signoff/pending as the first thing to cut.

