* kamphase DAC bench: bias and dac sinking from the core's diode and starving gates, codes 0 to 63

* the core's bias cell, from the schematic also when the core itself is simulated as its extraction
.include spice/core.spice

* SUPPLIES
* the reference is fed from the bench's own 3.3 V
Vdd vdd 0 {vdd}
Vbench vbench 0 3.3

* REFERENCE CURRENT
* tester source: 20 uA with 5 Mohm output resistance and 2 pF of pin and cable
Iref vbench irefs 20u
Rref irefs 0 5meg
Cref irefs 0 2p
Rpin irefs iref 50

* TRIM
Vt0 tp0 0 {vdd}
Vt1 tp1 0 {vdd}
Vt2 tp2 0 {vdd}
Vt3 tp3 0 {vdd}
Vt4 tp4 0 {vdd}
Vt5 tp5 0 {vdd}
Xtb0 trim0 tp0 vdd 0 sg13g2_inv_1
Xtb1 trim1 tp1 vdd 0 sg13g2_inv_1
Xtb2 trim2 tp2 vdd 0 sg13g2_inv_1
Xtb3 trim3 tp3 vdd 0 sg13g2_inv_1
Xtb4 trim4 tp4 vdd 0 sg13g2_inv_1
Xtb5 trim5 tp5 vdd 0 sg13g2_inv_1

* BLOCKS
Xbias iref vrefn vdd 0 bias
Xdac vrefn ictl_dac trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 dac
Vsense ictl ictl_dac 0
* The core's bias cell carries every DC path of ictl. The five starving PMOS of the stages
* (XMPS in spice/core.spice) hang their gates on it, with their drains at vdd as while en is low.
* The whole core held by en low in their place gave the same settle_lsb within 1% in more than
* twice the time.
Xdiodes ictl vbn vdd 0 core_bias
XMPS0 vdd ictl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14
XMPS1 vdd ictl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14
XMPS2 vdd ictl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14
XMPS3 vdd ictl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14
XMPS4 vdd ictl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14

* WIRES BETWEEN BLOCKS
Cvrefn vrefn 0 8f
Cictl ictl 0 6f

* Direct Newton never converges on this netlist from a cold start, and its failed iterations
* cost as much as the gmin stepping that follows, so the operating point starts with gmin stepping.
.option noopiter

.control
save vsense#branch ictl

* CODE SWEEP
* Each code gets its own operating point and a 5 ns transient. The current is taken at the
* end of the transient and its spread over the run is kept as settle_lsb, because a failed
* operating point quietly becomes a transient one that may not have settled. The trim sources
* are altered in place, since alterparam and reset would parse the netlist again for every code.
let supply = @vdd[dc]
let code = 0
let currents = vector(64)
let ripples = vector(64)
let ictl_volts = vector(64)
let finished = 0
repeat 64
  foreach bit 0 1 2 3 4 5
    let level = supply * (1 - floor(code / 2^$bit) + 2 * floor(code / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  tran 1n 5n 0 1n
  let sink = vsense#branch
  let last = length(time) - 1
  let final = sink[last]
  let ripple = vecmax(sink) - vecmin(sink)
  let node = v(ictl)
  let ictl_final = node[last]
  let done = time[last] ge 4.99e-9
  set run = "$curplot"
  setplot const
  let currents[code] = {$run}.final
  let ripples[code] = {$run}.ripple
  let ictl_volts[code] = {$run}.ictl_final
  let finished = finished + {$run}.done
  let code = code + 1
end

* LINEARITY
* The mean step is taken as a magnitude, so a DAC whose current falls with code also
* reads negative.
let index = vector(64)
let lsb = abs(currents[63] - currents[0]) / 63
let steps = currents[1,63] - currents[0,62]
let min_step = vecmin(steps) / lsb
let dnl = vecmax(abs(steps / lsb - 1))
let inl = vecmax(abs((currents - currents[0]) / lsb - index))
let settle = vecmax(ripples) / lsb
let i0 = currents[0] * 1e6
let i63 = currents[63] * 1e6
let v0 = ictl_volts[0]
let v63 = ictl_volts[63]

* A code whose transient stopped short has no valid current, so then no figure is printed.
if finished = 64
  echo "min_step_lsb = $&min_step"
  echo "dnl_lsb = $&dnl"
  echo "inl_lsb = $&inl"
  echo "i0_ua = $&i0"
  echo "i63_ua = $&i63"
  echo "settle_lsb = $&settle"
  echo "ictl0_v = $&v0"
  echo "ictl63_v = $&v63"
  * the code table for the model bench, which runs this deck in its own folder
  let row = 0
  echo "* code, DAC current (A)" > dac_currents.txt
  repeat 64
    let value = currents[row]
    echo "$&row $&value" >> dac_currents.txt
    let row = row + 1
  end
else
  echo "dac bench: only $&finished of 64 transients finished"
end
.endc

.end
