* kamphase core: bias diodes, negative skewed delay ring, phase buffers
* sg13_lv devices leave as, ad, ps and pd at zero, so the models compute them from w and ng

* STARVED STAGE
* in_n is node j-1 and gates the NMOS switch and the second PMOS switch, in_p is node j-3 and
* gates the main PMOS switch, which turns on 2T/10 before in_n falls. Both PMOS switches share
* one starving device, so the pull-up current is Ip whichever of them conducts.
.subckt nsd_stage in_n in_p out vbp vbn en_p en_n vdd vss
XMPS sp vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14    $ 14 units against the 10-unit diode, Ip = 14/10 of the diode current
XMPE se en_p sp vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ enable, wide for the rise at ss, 1.08 V, narrow for the charge that it stores
XMPW out in_p se vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ main switch, 2.5u so that enable and switches drop under 0.1 V at ss, 1.08 V, code 63
XMPA out in_n se vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ second switch, same size, so no state of the ring is static
XMNW out in_n ne vss sg13_lv_nmos w=3u l=0.13u ng=1    $ In stays starving-limited at ss, 1.08 V, code 63
XMNE ne en_n sn vss sg13_lv_nmos w=4u l=0.13u ng=1     $ enable
XMNS sn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=8      $ 8 units against the 4-unit vbn diode, In = 16/10 of the diode current, Ip/In = 0.875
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
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1   $ threshold mismatch over the node's slow edge is phase error
XMP1 mid in vdd vdd sg13_lv_pmos w=0.75u l=0.26u ng=1  $ half the earlier gate, which loaded every ring node and drew through its slow edges
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ drives two flop clock pins and 15 fF of wire
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends phase_buffer

* BIAS
* the starving devices repeat the diodes' unit (1u/0.5u a finger), so Ip/In is set by counts
.subckt core_bias vbp vbn vdd vss
XMPD vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10    $ 10 units put ff_cold, 1.32 V near code 15 and ss_cold, 1.08 V near code 27
XMPM vbn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8      $ copies 8/10 of the diode current into the NMOS diode
XMND vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=4

* SUPPLY COEFFICIENT
* A triode sink on vbp draws more with vdd (gate and drain both follow it), so the diode
* current rises with vdd against the ring's 1/vdd at a fixed current.
* It acts on ictl, so Ip and In move together and their ratio stays set by counts.
XMSC vbp vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ng=1   $ sized on the starved ring, pushing bench on the extraction at four corners
.ends core_bias

.subckt core ictl en ph0 ph1 ph2 ph3 ph4 vdd vss

* BIAS
XD ictl vbn vdd vss core_bias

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

* PHASE BUFFERS
XB0 n0 ph0 vdd vss phase_buffer
XB1 n2 ph1 vdd vss phase_buffer
XB2 n4 ph2 vdd vss phase_buffer
XB3 n1 ph3 vdd vss phase_buffer
XB4 n3 ph4 vdd vss phase_buffer

.ends core
