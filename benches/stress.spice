Triad stress: long park, l = 14, l = 18, park all, l = 18 and reset at four carrier phases
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/harness.spice
.include benches/pins_default.spice

* codes 0, 14, 14, 18, 0 and 18 by frame, each set a nanosecond ahead of its launch
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 16n 0 16.05n {vdd} 52n {vdd} 52.05n 0 64n 0 64.05n {vdd})
vcode2 code2 0 pwl(0 0 16n 0 16.05n {vdd} 40n {vdd} 40.05n 0)
vcode3 code3 0 pwl(0 0 16n 0 16.05n {vdd} 40n {vdd} 40.05n 0)
vcode4 code4 0 pwl(0 0 40n 0 40.05n {vdd} 52n {vdd} 52.05n 0 64n 0 64.05n {vdd})

* reset pulses at l = 18, each falling 125 ps later in the carrier cycle than the one before
* The gates act on rst_n 0.6 to 0.8 ns after its source falls. The encoder relaunches l = 18 at the third
* slot_clk falling edge after a release, through its reset synchroniser, and the ways run 1.2 ns later, so the
* pulses are 8 ns apart. The first release comes ahead of the first falling edge.
vrst rst_n_src 0 pwl(0 0 0.5n 0 0.55n {vdd}
+ 67.3n {vdd} 67.35n 0 67.8n 0 67.85n {vdd}
+ 75.425n {vdd} 75.475n 0 75.925n 0 75.975n {vdd}
+ 83.55n {vdd} 83.6n 0 84.05n 0 84.1n {vdd}
+ 91.675n {vdd} 91.725n 0)
rrst rst_n_src rst_n 200

* primary currents, and every terminal net of the output devices and of the last driver stage
.save v(frame) v(code0) v(code1) v(code2) v(code3) v(code4) v(rst_n) v(vdd) v(vpa) v(vss)
+ v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
+ v(xdut.xcore.vpa0) v(xdut.xcore.vss0) l.xbalun.xt0.lpri#branch
+ v(xdut.xcore.sw0p) v(xdut.xcore.d0p) v(xdut.xcore.xout.g0p) v(xdut.xcore.xout.gk0p) v(xdut.xcore.xout.kb0p)
+ v(xdut.xcore.e0p0) v(xdut.xcore.e0p1) v(xdut.xcore.e0p2)
+ v(xdut.xcore.xout.eb0p0) v(xdut.xcore.xout.eb0p1) v(xdut.xcore.xout.eb0p2)
+ v(xdut.xcore.xout.gsp0p0) v(xdut.xcore.xout.gsp0p1) v(xdut.xcore.xout.gsp0p2)
+ v(xdut.xcore.xout.gsn0p0) v(xdut.xcore.xout.gsn0p1) v(xdut.xcore.xout.gsn0p2)
+ v(xdut.xcore.xout.sn0p0) v(xdut.xcore.xout.sn0p1) v(xdut.xcore.xout.sn0p2)
+ v(xdut.xcore.xout.sp0p0) v(xdut.xcore.xout.sp0p1) v(xdut.xcore.xout.sp0p2)
+ v(xdut.xcore.sw0n) v(xdut.xcore.d0n) v(xdut.xcore.xout.g0n) v(xdut.xcore.xout.gk0n) v(xdut.xcore.xout.kb0n)
+ v(xdut.xcore.e0n0) v(xdut.xcore.e0n1) v(xdut.xcore.e0n2)
+ v(xdut.xcore.xout.eb0n0) v(xdut.xcore.xout.eb0n1) v(xdut.xcore.xout.eb0n2)
+ v(xdut.xcore.xout.gsp0n0) v(xdut.xcore.xout.gsp0n1) v(xdut.xcore.xout.gsp0n2)
+ v(xdut.xcore.xout.gsn0n0) v(xdut.xcore.xout.gsn0n1) v(xdut.xcore.xout.gsn0n2)
+ v(xdut.xcore.xout.sn0n0) v(xdut.xcore.xout.sn0n1) v(xdut.xcore.xout.sn0n2)
+ v(xdut.xcore.xout.sp0n0) v(xdut.xcore.xout.sp0n1) v(xdut.xcore.xout.sp0n2)
+ v(xdut.xcore.vpa1) v(xdut.xcore.vss1) l.xbalun.xt1.lpri#branch
+ v(xdut.xcore.sw1p) v(xdut.xcore.d1p) v(xdut.xcore.xout.g1p) v(xdut.xcore.xout.gk1p) v(xdut.xcore.xout.kb1p)
+ v(xdut.xcore.e1p0) v(xdut.xcore.e1p1) v(xdut.xcore.e1p2)
+ v(xdut.xcore.xout.eb1p0) v(xdut.xcore.xout.eb1p1) v(xdut.xcore.xout.eb1p2)
+ v(xdut.xcore.xout.gsp1p0) v(xdut.xcore.xout.gsp1p1) v(xdut.xcore.xout.gsp1p2)
+ v(xdut.xcore.xout.gsn1p0) v(xdut.xcore.xout.gsn1p1) v(xdut.xcore.xout.gsn1p2)
+ v(xdut.xcore.xout.sn1p0) v(xdut.xcore.xout.sn1p1) v(xdut.xcore.xout.sn1p2)
+ v(xdut.xcore.xout.sp1p0) v(xdut.xcore.xout.sp1p1) v(xdut.xcore.xout.sp1p2)
+ v(xdut.xcore.sw1n) v(xdut.xcore.d1n) v(xdut.xcore.xout.g1n) v(xdut.xcore.xout.gk1n) v(xdut.xcore.xout.kb1n)
+ v(xdut.xcore.e1n0) v(xdut.xcore.e1n1) v(xdut.xcore.e1n2)
+ v(xdut.xcore.xout.eb1n0) v(xdut.xcore.xout.eb1n1) v(xdut.xcore.xout.eb1n2)
+ v(xdut.xcore.xout.gsp1n0) v(xdut.xcore.xout.gsp1n1) v(xdut.xcore.xout.gsp1n2)
+ v(xdut.xcore.xout.gsn1n0) v(xdut.xcore.xout.gsn1n1) v(xdut.xcore.xout.gsn1n2)
+ v(xdut.xcore.xout.sn1n0) v(xdut.xcore.xout.sn1n1) v(xdut.xcore.xout.sn1n2)
+ v(xdut.xcore.xout.sp1n0) v(xdut.xcore.xout.sp1n1) v(xdut.xcore.xout.sp1n2)
+ v(xdut.xcore.vpa2) v(xdut.xcore.vss2) l.xbalun.xt2.lpri#branch
+ v(xdut.xcore.sw2p) v(xdut.xcore.d2p) v(xdut.xcore.xout.g2p) v(xdut.xcore.xout.gk2p) v(xdut.xcore.xout.kb2p)
+ v(xdut.xcore.e2p0) v(xdut.xcore.e2p1) v(xdut.xcore.e2p2)
+ v(xdut.xcore.xout.eb2p0) v(xdut.xcore.xout.eb2p1) v(xdut.xcore.xout.eb2p2)
+ v(xdut.xcore.xout.gsp2p0) v(xdut.xcore.xout.gsp2p1) v(xdut.xcore.xout.gsp2p2)
+ v(xdut.xcore.xout.gsn2p0) v(xdut.xcore.xout.gsn2p1) v(xdut.xcore.xout.gsn2p2)
+ v(xdut.xcore.xout.sn2p0) v(xdut.xcore.xout.sn2p1) v(xdut.xcore.xout.sn2p2)
+ v(xdut.xcore.xout.sp2p0) v(xdut.xcore.xout.sp2p1) v(xdut.xcore.xout.sp2p2)
+ v(xdut.xcore.sw2n) v(xdut.xcore.d2n) v(xdut.xcore.xout.g2n) v(xdut.xcore.xout.gk2n) v(xdut.xcore.xout.kb2n)
+ v(xdut.xcore.e2n0) v(xdut.xcore.e2n1) v(xdut.xcore.e2n2)
+ v(xdut.xcore.xout.eb2n0) v(xdut.xcore.xout.eb2n1) v(xdut.xcore.xout.eb2n2)
+ v(xdut.xcore.xout.gsp2n0) v(xdut.xcore.xout.gsp2n1) v(xdut.xcore.xout.gsp2n2)
+ v(xdut.xcore.xout.gsn2n0) v(xdut.xcore.xout.gsn2n1) v(xdut.xcore.xout.gsn2n2)
+ v(xdut.xcore.xout.sn2n0) v(xdut.xcore.xout.sn2n1) v(xdut.xcore.xout.sn2n2)
+ v(xdut.xcore.xout.sp2n0) v(xdut.xcore.xout.sp2n1) v(xdut.xcore.xout.sp2n2)
.tran 10p 93.3n

.control
run
set filetype=binary
write stress.raw
.endc
.end
