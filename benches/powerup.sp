* kamphase power-up bench: vdd and the reference ramped together with en low, and the settling of vrefn

.include spice/kamphase.spice
.include benches/whole.cir

* en stays low through the run and the code is 63
.param code=63 ten=1 toff=2 ton=3

.control
save v(vdd) v(xdut.vrefn)

* POWER-UP
* vdd, the bench's 3.3 V, the 20 uA reference and the pin drivers' inputs rise together from
* zero over 10 ns, as a tester's sources switched on at once. enp follows vdd, so en stays low.
* The phase-load flops are reset until 2 ns after the ramp, as in the other benches after the
* operating point. The trim drivers' inputs are at 0 for code 63 and stay there.
let vs = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10n $&vs ]
alter @vbench[pwl] = [ 0 0 10n 3.3 ]
alter @iref[pwl] = [ 0 0 10n 20u ]
alter @ven[pwl] = [ 0 0 10n $&vs ]
alter @vrst[pwl] = [ 0 0 10n $&vs 12n $&vs 12.05n 0 ]

* vrefn settles with a time constant near 0.1 us, so 3 us leaves its last microsecond flat
* to well under 0.01%, and steps of at most 1 ns read the settling time to about 1 ns
tran 1n 3u 0 1n
wrdata powerup v(vdd) v(xdut.vrefn)
.endc
.end
