* kamphase start-up bench: enable from the held snapshot, and again after the shortest stop

.include spice/kamphase.spice
.include benches/whole.cir

* en rises at 1 ns, falls at 23 ns and rises again after the 5 ns minimum low time
.param ten=1n toff=23n ton=28n

.control
foreach code 0 63
  alterparam code = $code
  reset
  tran 20p 42n
  wrdata startup_code$code v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)
end
.endc
.end
