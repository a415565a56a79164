Triad function: codes 1, 14 and 17, one frame each
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/harness.spice
.include benches/pins_default.spice

* reset until 0.5 ns, ahead of the first slot_clk falling edge; each code is set a nanosecond ahead of its frame's launch
vrst rst_n_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
rrst rst_n_src rst_n 200
vcode0 code0 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 28n 0 28.05n {vdd})
vcode1 code1 0 pwl(0 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0)
vcode2 code2 0 pwl(0 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0)
vcode3 code3 0 pwl(0 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0)
vcode4 code4 0 pwl(0 0 28n 0 28.05n {vdd})

.save v(frame) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
+ v(xdut.xcore.clk_p) v(xdut.xcore.clk_n)
+ v(xdut.xcore.xway0.ap) v(xdut.xcore.xway0.an) v(xdut.xcore.d0p) v(xdut.xcore.d0n) v(xdut.xcore.xout.g0p) v(xdut.xcore.xout.g0n)
+ v(xdut.xcore.xway1.ap) v(xdut.xcore.xway1.an) v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(xdut.xcore.xout.g1p) v(xdut.xcore.xout.g1n)
+ v(xdut.xcore.xway2.ap) v(xdut.xcore.xway2.an) v(xdut.xcore.d2p) v(xdut.xcore.d2n) v(xdut.xcore.xout.g2p) v(xdut.xcore.xout.g2n)
+ v(vdd) v(vpa) v(vss) l.xbalun.xt0.lpri#branch l.xbalun.xt1.lpri#branch l.xbalun.xt2.lpri#branch
+ v(slot_clk) v(xdut.pwm0) v(xdut.pwm1) v(xdut.pwm2)
+ v(xdut.xcore.xway0.xgate.flop_ck) v(xdut.xcore.xway1.xgate.flop_ck) v(xdut.xcore.xway2.xgate.flop_ck)
.tran 10p 43.5n

.control
run
set filetype=binary
write function.raw
.endc
.end
