* kamphase core: bias diodes, negative skewed delay ring, phase buffers
* sg13_lv devices leave as, ad, ps and pd at zero, so the models compute them from w and ng

* STARVED STAGE
* in_n from node j-1, in_p from node j-3; en_p and en_n cut the stack mid-way, away from
* the starving devices' sources, so that the mirror ratio holds while the ring runs
.subckt nsd_stage in_n in_p out vbp vbn en_p en_n vdd vss
XMPS sp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10    $ 10 units against the 16-unit diode, Ip = 0.62 ictl
XMPE se en_p sp vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ enable
XMPW out in_p se vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ weak, so In still wins while in_p leads
XMNW out in_n ne vss sg13_lv_nmos w=3u l=0.13u ng=1    $ strong, In must stay starving-limited at ss, 1.08 V
XMNE ne en_n sn vss sg13_lv_nmos w=4u l=0.13u ng=1     $ enable
XMNS sn vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=15    $ 15 units against the 8-unit vbn diode, In = 1.9 ictl = 3 Ip
.ends nsd_stage

* SNAPSHOT HOLD
* every node carries both devices so that all five nodes see the same load;
* the unused one has its gate tied off
.subckt snap_hold node gate_p gate_n vdd vss
XMH node gate_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ minimum, only holds a rail
XML node gate_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends snap_hold

* PHASE BUFFER
.subckt phase_buffer in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ small first stage, it loads the ring node
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ drives a flop clock pin and 15 fF of wire
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends phase_buffer

.subckt core ictl en ph0 ph1 ph2 ph3 ph4 vdd vss

* BIAS DIODES
XMPD ictl ictl vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16  $ Vsg under 650 mV at 55.5 uA, ss, -20 C
XMPM vbn ictl vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16  $ copies ictl into the NMOS diode
XMND vbn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=8

* ENABLE
XMEN1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMEN2 enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP2 enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RING
X0 n4 n2 n0 ictl vbn enb enbuf vdd vss nsd_stage
X1 n0 n3 n1 ictl vbn enb enbuf vdd vss nsd_stage
X2 n1 n4 n2 ictl vbn enb enbuf vdd vss nsd_stage
X3 n2 n0 n3 ictl vbn enb enbuf vdd vss nsd_stage
X4 n3 n1 n4 ictl vbn enb enbuf vdd vss nsd_stage

* SNAPSHOT n0..n4 = 1 1 0 1 0
XH0 n0 enbuf vss vdd vss snap_hold
XH1 n1 enbuf vss vdd vss snap_hold
XH2 n2 vdd enb vdd vss snap_hold
XH3 n3 enbuf vss vdd vss snap_hold
XH4 n4 vdd enb vdd vss snap_hold

* RING WIRES
* interleaved placement gives every node the same fan-out span
C0 n0 vss 2f
C1 n1 vss 2f
C2 n2 vss 2f
C3 n3 vss 2f
C4 n4 vss 2f

* PHASE BUFFERS
XB0 n0 ph0 vdd vss phase_buffer
XB1 n2 ph1 vdd vss phase_buffer
XB2 n4 ph2 vdd vss phase_buffer
XB3 n1 ph3 vdd vss phase_buffer
XB4 n3 ph4 vdd vss phase_buffer

* TEST TAP DUMMIES
* ph0 also clocks the test block's first flop, so the other phases carry the same cell
XD1 dq1 ph1 vss vdd vdd vss sg13g2_dfrbpq_1
XD2 dq2 ph2 vss vdd vdd vss sg13g2_dfrbpq_1
XD3 dq3 ph3 vss vdd vdd vss sg13g2_dfrbpq_1
XD4 dq4 ph4 vss vdd vdd vss sg13g2_dfrbpq_1
.ends core
