Triad code sweep: nine codes, one frame each
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/harness.spice
.include benches/pins_default.spice

* reset until 1.5 ns; codes 0, 1, 2, 6, 9, 12, 14, 17 and 18, each set a nanosecond ahead of its frame
vrst rst_n_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrst rst_n_src rst_n 200
vcode0 code0 0 pwl(0 0 14n 0 14.05n {vdd} 26n {vdd} 26.05n 0 50n 0 50.05n {vdd} 62n {vdd} 62.05n 0 86n 0 86.05n {vdd} 98n {vdd} 98.05n 0)
vcode1 code1 0 pwl(0 0 26n 0 26.05n {vdd} 50n {vdd} 50.05n 0 74n 0 74.05n {vdd} 86n {vdd} 86.05n 0 98n 0 98.05n {vdd})
vcode2 code2 0 pwl(0 0 38n 0 38.05n {vdd} 50n {vdd} 50.05n 0 62n 0 62.05n {vdd} 86n {vdd} 86.05n 0)
vcode3 code3 0 pwl(0 0 50n 0 50.05n {vdd} 86n {vdd} 86.05n 0)
vcode4 code4 0 pwl(0 0 86n 0 86.05n {vdd})

.save v(frame) v(code0) v(code1) v(code2) v(code3) v(code4) v(lp) v(ln)
+ v(out0_p) v(out1_p) v(out2_p) i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
.tran 10p 115.5n

.control
run
set filetype=binary
write sweep.raw v(frame) v(code0) v(code1) v(code2) v(code3) v(code4) v(lp) v(ln)
+ v(out0_p) v(out1_p) v(out2_p) i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
.endc
.end
