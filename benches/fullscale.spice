Triad full scale: l = 18 at the corner's supplies
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/harness.spice
.include benches/pins_default.spice

* reset until 0.5 ns, ahead of the first slot_clk falling edge, then code 18 throughout
vrst rst_n_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
rrst rst_n_src rst_n 200
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}

.save v(lp) v(ln) i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
.tran 10p 24.2n

.control
run
set filetype=binary
write fullscale.raw v(lp) v(ln) i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
.endc
.end
