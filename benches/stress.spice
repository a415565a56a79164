Triad stress: long park, l = 14, l = 18, park all, l = 18 and reset
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/harness.spice
.include benches/pins_default.spice

* codes 0, 14, 14, 18, 0 and 18 by frame, each set a nanosecond ahead of its launch; reset again at 69.5 ns
vrst rst_n_src 0 pwl(0 0 1.5n 0 1.55n {vdd} 69.5n {vdd} 69.55n 0)
rrst rst_n_src rst_n 200
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 14n 0 14.05n {vdd} 50n {vdd} 50.05n 0 62n 0 62.05n {vdd})
vcode2 code2 0 pwl(0 0 14n 0 14.05n {vdd} 38n {vdd} 38.05n 0)
vcode3 code3 0 pwl(0 0 14n 0 14.05n {vdd} 38n {vdd} 38.05n 0)
vcode4 code4 0 pwl(0 0 38n 0 38.05n {vdd} 50n {vdd} 50.05n 0 62n 0 62.05n {vdd})

* every terminal net of the bridge, trim and park devices
.save v(frame) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
+ v(xdut.xcore.vpa0) v(xdut.xcore.vss0) v(xdut.xcore.sw0p) v(xdut.xcore.xout.g0p)
+ v(xdut.xcore.xout.gk0p) v(xdut.xcore.xout.gsp0p0) v(xdut.xcore.xout.gsp0p1)
+ v(xdut.xcore.xout.gsp0p2) v(xdut.xcore.xout.gsn0p0) v(xdut.xcore.xout.gsn0p1)
+ v(xdut.xcore.xout.gsn0p2) v(xdut.xcore.sw0n) v(xdut.xcore.xout.g0n) v(xdut.xcore.xout.gk0n)
+ v(xdut.xcore.xout.gsp0n0) v(xdut.xcore.xout.gsp0n1) v(xdut.xcore.xout.gsp0n2)
+ v(xdut.xcore.xout.gsn0n0) v(xdut.xcore.xout.gsn0n1) v(xdut.xcore.xout.gsn0n2)
+ v(xdut.xcore.vpa1) v(xdut.xcore.vss1) v(xdut.xcore.sw1p) v(xdut.xcore.xout.g1p)
+ v(xdut.xcore.xout.gk1p) v(xdut.xcore.xout.gsp1p0) v(xdut.xcore.xout.gsp1p1)
+ v(xdut.xcore.xout.gsp1p2) v(xdut.xcore.xout.gsn1p0) v(xdut.xcore.xout.gsn1p1)
+ v(xdut.xcore.xout.gsn1p2) v(xdut.xcore.sw1n) v(xdut.xcore.xout.g1n) v(xdut.xcore.xout.gk1n)
+ v(xdut.xcore.xout.gsp1n0) v(xdut.xcore.xout.gsp1n1) v(xdut.xcore.xout.gsp1n2)
+ v(xdut.xcore.xout.gsn1n0) v(xdut.xcore.xout.gsn1n1) v(xdut.xcore.xout.gsn1n2)
+ v(xdut.xcore.vpa2) v(xdut.xcore.vss2) v(xdut.xcore.sw2p) v(xdut.xcore.xout.g2p)
+ v(xdut.xcore.xout.gk2p) v(xdut.xcore.xout.gsp2p0) v(xdut.xcore.xout.gsp2p1)
+ v(xdut.xcore.xout.gsp2p2) v(xdut.xcore.xout.gsn2p0) v(xdut.xcore.xout.gsn2p1)
+ v(xdut.xcore.xout.gsn2p2) v(xdut.xcore.sw2n) v(xdut.xcore.xout.g2n) v(xdut.xcore.xout.gk2n)
+ v(xdut.xcore.xout.gsp2n0) v(xdut.xcore.xout.gsp2n1) v(xdut.xcore.xout.gsp2n2)
+ v(xdut.xcore.xout.gsn2n0) v(xdut.xcore.xout.gsn2n1) v(xdut.xcore.xout.gsn2n2)
.tran 10p 72n

.control
run
set filetype=binary
write stress.raw v(frame) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
+ v(xdut.xcore.vpa0) v(xdut.xcore.vss0) v(xdut.xcore.sw0p) v(xdut.xcore.xout.g0p)
+ v(xdut.xcore.xout.gk0p) v(xdut.xcore.xout.gsp0p0) v(xdut.xcore.xout.gsp0p1)
+ v(xdut.xcore.xout.gsp0p2) v(xdut.xcore.xout.gsn0p0) v(xdut.xcore.xout.gsn0p1)
+ v(xdut.xcore.xout.gsn0p2) v(xdut.xcore.sw0n) v(xdut.xcore.xout.g0n) v(xdut.xcore.xout.gk0n)
+ v(xdut.xcore.xout.gsp0n0) v(xdut.xcore.xout.gsp0n1) v(xdut.xcore.xout.gsp0n2)
+ v(xdut.xcore.xout.gsn0n0) v(xdut.xcore.xout.gsn0n1) v(xdut.xcore.xout.gsn0n2)
+ v(xdut.xcore.vpa1) v(xdut.xcore.vss1) v(xdut.xcore.sw1p) v(xdut.xcore.xout.g1p)
+ v(xdut.xcore.xout.gk1p) v(xdut.xcore.xout.gsp1p0) v(xdut.xcore.xout.gsp1p1)
+ v(xdut.xcore.xout.gsp1p2) v(xdut.xcore.xout.gsn1p0) v(xdut.xcore.xout.gsn1p1)
+ v(xdut.xcore.xout.gsn1p2) v(xdut.xcore.sw1n) v(xdut.xcore.xout.g1n) v(xdut.xcore.xout.gk1n)
+ v(xdut.xcore.xout.gsp1n0) v(xdut.xcore.xout.gsp1n1) v(xdut.xcore.xout.gsp1n2)
+ v(xdut.xcore.xout.gsn1n0) v(xdut.xcore.xout.gsn1n1) v(xdut.xcore.xout.gsn1n2)
+ v(xdut.xcore.vpa2) v(xdut.xcore.vss2) v(xdut.xcore.sw2p) v(xdut.xcore.xout.g2p)
+ v(xdut.xcore.xout.gk2p) v(xdut.xcore.xout.gsp2p0) v(xdut.xcore.xout.gsp2p1)
+ v(xdut.xcore.xout.gsp2p2) v(xdut.xcore.xout.gsn2p0) v(xdut.xcore.xout.gsn2p1)
+ v(xdut.xcore.xout.gsn2p2) v(xdut.xcore.sw2n) v(xdut.xcore.xout.g2n) v(xdut.xcore.xout.gk2n)
+ v(xdut.xcore.xout.gsp2n0) v(xdut.xcore.xout.gsp2n1) v(xdut.xcore.xout.gsp2n2)
+ v(xdut.xcore.xout.gsn2n0) v(xdut.xcore.xout.gsn2n1) v(xdut.xcore.xout.gsn2n2)
.endc
.end
