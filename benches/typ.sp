* kamphase typical run at one code

.include spice/kamphase.spice
.include benches/whole.cir

.control
tran 10p 30n
wrdata typ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) i(Vdd)
.endc
.end
