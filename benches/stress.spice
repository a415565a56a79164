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

* frame, code and outputs, primary currents, and every terminal net of every device of the macro
* Regenerate the device nets with python3 -m benches.post saves --netlist cells.spice after a change of a cell.
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
.save l.xbalun.xt0.lpri#branch l.xbalun.xt1.lpri#branch l.xbalun.xt2.lpri#branch
.save v(frame) v(rst_n) v(slot_clk) v(trim0_0) v(trim0_1) v(trim0_2) v(trim1_0) v(trim1_1)
+ v(trim1_2) v(trim2_0) v(trim2_1) v(trim2_2) v(vdd) v(vpa) v(vss) v(xdut.frame_cell) v(xdut.pwm0)
+ v(xdut.pwm0_cell) v(xdut.pwm1) v(xdut.pwm1_cell) v(xdut.pwm2) v(xdut.pwm2_cell)
+ v(xdut.xbuf_frame.net1) v(xdut.xbuf_pwm0.net1) v(xdut.xbuf_pwm1.net1) v(xdut.xbuf_pwm2.net1)
+ v(xdut.xcore.clk_n) v(xdut.xcore.clk_p) v(xdut.xcore.d0n) v(xdut.xcore.d0p) v(xdut.xcore.d1n)
+ v(xdut.xcore.d1p) v(xdut.xcore.d2n) v(xdut.xcore.d2p) v(xdut.xcore.e0n0) v(xdut.xcore.e0n1)
+ v(xdut.xcore.e0n2) v(xdut.xcore.e0p0) v(xdut.xcore.e0p1) v(xdut.xcore.e0p2) v(xdut.xcore.e1n0)
+ v(xdut.xcore.e1n1) v(xdut.xcore.e1n2) v(xdut.xcore.e1p0) v(xdut.xcore.e1p1) v(xdut.xcore.e1p2)
+ v(xdut.xcore.e2n0) v(xdut.xcore.e2n1) v(xdut.xcore.e2n2) v(xdut.xcore.e2p0) v(xdut.xcore.e2p1)
+ v(xdut.xcore.e2p2) v(xdut.xcore.k0n) v(xdut.xcore.k0p) v(xdut.xcore.k1n) v(xdut.xcore.k1p)
+ v(xdut.xcore.k2n) v(xdut.xcore.k2p) v(xdut.xcore.sw0n) v(xdut.xcore.sw0p) v(xdut.xcore.sw1n)
+ v(xdut.xcore.sw1p) v(xdut.xcore.sw2n) v(xdut.xcore.sw2p) v(xdut.xcore.vdd_bulk) v(xdut.xcore.vpa0)
+ v(xdut.xcore.vpa1) v(xdut.xcore.vpa2) v(xdut.xcore.vpa_bulk) v(xdut.xcore.vss0) v(xdut.xcore.vss1)
+ v(xdut.xcore.vss2) v(xdut.xcore.xout.ea0n0) v(xdut.xcore.xout.ea0n1) v(xdut.xcore.xout.ea0n2)
+ v(xdut.xcore.xout.ea0p0) v(xdut.xcore.xout.ea0p1) v(xdut.xcore.xout.ea0p2)
+ v(xdut.xcore.xout.ea1n0) v(xdut.xcore.xout.ea1n1) v(xdut.xcore.xout.ea1n2)
+ v(xdut.xcore.xout.ea1p0) v(xdut.xcore.xout.ea1p1) v(xdut.xcore.xout.ea1p2)
+ v(xdut.xcore.xout.ea2n0) v(xdut.xcore.xout.ea2n1) v(xdut.xcore.xout.ea2n2)
+ v(xdut.xcore.xout.ea2p0) v(xdut.xcore.xout.ea2p1) v(xdut.xcore.xout.ea2p2)
+ v(xdut.xcore.xout.eb0n0) v(xdut.xcore.xout.eb0n1) v(xdut.xcore.xout.eb0n2)
+ v(xdut.xcore.xout.eb0p0) v(xdut.xcore.xout.eb0p1) v(xdut.xcore.xout.eb0p2)
+ v(xdut.xcore.xout.eb1n0) v(xdut.xcore.xout.eb1n1) v(xdut.xcore.xout.eb1n2)
+ v(xdut.xcore.xout.eb1p0) v(xdut.xcore.xout.eb1p1) v(xdut.xcore.xout.eb1p2)
+ v(xdut.xcore.xout.eb2n0) v(xdut.xcore.xout.eb2n1) v(xdut.xcore.xout.eb2n2)
+ v(xdut.xcore.xout.eb2p0) v(xdut.xcore.xout.eb2p1) v(xdut.xcore.xout.eb2p2) v(xdut.xcore.xout.g0n)
+ v(xdut.xcore.xout.g0p) v(xdut.xcore.xout.g1n) v(xdut.xcore.xout.g1p) v(xdut.xcore.xout.g2n)
+ v(xdut.xcore.xout.g2p) v(xdut.xcore.xout.gk0n) v(xdut.xcore.xout.gk0p) v(xdut.xcore.xout.gk1n)
+ v(xdut.xcore.xout.gk1p) v(xdut.xcore.xout.gk2n) v(xdut.xcore.xout.gk2p) v(xdut.xcore.xout.gsn0n0)
+ v(xdut.xcore.xout.gsn0n1) v(xdut.xcore.xout.gsn0n2) v(xdut.xcore.xout.gsn0p0)
+ v(xdut.xcore.xout.gsn0p1) v(xdut.xcore.xout.gsn0p2) v(xdut.xcore.xout.gsn1n0)
+ v(xdut.xcore.xout.gsn1n1) v(xdut.xcore.xout.gsn1n2) v(xdut.xcore.xout.gsn1p0)
+ v(xdut.xcore.xout.gsn1p1) v(xdut.xcore.xout.gsn1p2) v(xdut.xcore.xout.gsn2n0)
+ v(xdut.xcore.xout.gsn2n1) v(xdut.xcore.xout.gsn2n2) v(xdut.xcore.xout.gsn2p0)
+ v(xdut.xcore.xout.gsn2p1) v(xdut.xcore.xout.gsn2p2) v(xdut.xcore.xout.gsp0n0)
+ v(xdut.xcore.xout.gsp0n1) v(xdut.xcore.xout.gsp0n2) v(xdut.xcore.xout.gsp0p0)
+ v(xdut.xcore.xout.gsp0p1) v(xdut.xcore.xout.gsp0p2) v(xdut.xcore.xout.gsp1n0)
+ v(xdut.xcore.xout.gsp1n1) v(xdut.xcore.xout.gsp1n2) v(xdut.xcore.xout.gsp1p0)
+ v(xdut.xcore.xout.gsp1p1) v(xdut.xcore.xout.gsp1p2) v(xdut.xcore.xout.gsp2n0)
+ v(xdut.xcore.xout.gsp2n1) v(xdut.xcore.xout.gsp2n2) v(xdut.xcore.xout.gsp2p0)
+ v(xdut.xcore.xout.gsp2p1) v(xdut.xcore.xout.gsp2p2) v(xdut.xcore.xout.kb0n)
+ v(xdut.xcore.xout.kb0p) v(xdut.xcore.xout.kb1n) v(xdut.xcore.xout.kb1p) v(xdut.xcore.xout.kb2n)
+ v(xdut.xcore.xout.kb2p) v(xdut.xcore.xout.sn0n0) v(xdut.xcore.xout.sn0n1) v(xdut.xcore.xout.sn0n2)
+ v(xdut.xcore.xout.sn0p0) v(xdut.xcore.xout.sn0p1) v(xdut.xcore.xout.sn0p2)
+ v(xdut.xcore.xout.sn1n0) v(xdut.xcore.xout.sn1n1) v(xdut.xcore.xout.sn1n2)
+ v(xdut.xcore.xout.sn1p0) v(xdut.xcore.xout.sn1p1) v(xdut.xcore.xout.sn1p2)
+ v(xdut.xcore.xout.sn2n0) v(xdut.xcore.xout.sn2n1) v(xdut.xcore.xout.sn2n2)
+ v(xdut.xcore.xout.sn2p0) v(xdut.xcore.xout.sn2p1) v(xdut.xcore.xout.sn2p2)
+ v(xdut.xcore.xout.sp0n0) v(xdut.xcore.xout.sp0n1) v(xdut.xcore.xout.sp0n2)
+ v(xdut.xcore.xout.sp0p0) v(xdut.xcore.xout.sp0p1) v(xdut.xcore.xout.sp0p2)
+ v(xdut.xcore.xout.sp1n0) v(xdut.xcore.xout.sp1n1) v(xdut.xcore.xout.sp1n2)
+ v(xdut.xcore.xout.sp1p0) v(xdut.xcore.xout.sp1p1) v(xdut.xcore.xout.sp1p2)
+ v(xdut.xcore.xout.sp2n0) v(xdut.xcore.xout.sp2n1) v(xdut.xcore.xout.sp2n2)
+ v(xdut.xcore.xout.sp2p0) v(xdut.xcore.xout.sp2p1) v(xdut.xcore.xout.sp2p2)
+ v(xdut.xcore.xsquarer.buf_n) v(xdut.xcore.xsquarer.buf_p) v(xdut.xcore.xsquarer.gate_n)
+ v(xdut.xcore.xsquarer.gate_p) v(xdut.xcore.xsquarer.inv_n) v(xdut.xcore.xsquarer.inv_p)
+ v(xdut.xcore.xway0.an) v(xdut.xcore.xway0.ap) v(xdut.xcore.xway0.kn) v(xdut.xcore.xway0.kp)
+ v(xdut.xcore.xway0.sn0) v(xdut.xcore.xway0.sn1) v(xdut.xcore.xway0.sn2) v(xdut.xcore.xway0.sp0)
+ v(xdut.xcore.xway0.sp1) v(xdut.xcore.xway0.sp2) v(xdut.xcore.xway0.xgate.chain1)
+ v(xdut.xcore.xway0.xgate.clk_n_b) v(xdut.xcore.xway0.xgate.clk_p_b) v(xdut.xcore.xway0.xgate.enn)
+ v(xdut.xcore.xway0.xgate.enn_b) v(xdut.xcore.xway0.xgate.enp) v(xdut.xcore.xway0.xgate.enp_b)
+ v(xdut.xcore.xway0.xgate.flop_ck) v(xdut.xcore.xway0.xgate.flop_ckb)
+ v(xdut.xcore.xway0.xgate.flop_master_stack) v(xdut.xcore.xway0.xgate.flop_slave_stack)
+ v(xdut.xcore.xway0.xgate.gate_n_stack) v(xdut.xcore.xway0.xgate.gate_p_stack)
+ v(xdut.xcore.xway0.xgate.master) v(xdut.xcore.xway0.xgate.master_b)
+ v(xdut.xcore.xway0.xgate.master_fb) v(xdut.xcore.xway0.xgate.nlatch_b)
+ v(xdut.xcore.xway0.xgate.nlatch_in_nbottom) v(xdut.xcore.xway0.xgate.nlatch_in_ptop)
+ v(xdut.xcore.xway0.xgate.nlatch_keep_nbottom) v(xdut.xcore.xway0.xgate.nlatch_keep_ptop)
+ v(xdut.xcore.xway0.xgate.park_n_stack) v(xdut.xcore.xway0.xgate.platch_b)
+ v(xdut.xcore.xway0.xgate.platch_in_nbottom) v(xdut.xcore.xway0.xgate.platch_in_ptop)
+ v(xdut.xcore.xway0.xgate.platch_keep_nbottom) v(xdut.xcore.xway0.xgate.platch_keep_ptop)
+ v(xdut.xcore.xway0.xgate.retimed) v(xdut.xcore.xway0.xgate.seg_n0_stack)
+ v(xdut.xcore.xway0.xgate.seg_n1_stack) v(xdut.xcore.xway0.xgate.seg_n2_stack)
+ v(xdut.xcore.xway0.xgate.seg_on) v(xdut.xcore.xway0.xgate.seg_on_b)
+ v(xdut.xcore.xway0.xgate.seg_p0_pstack) v(xdut.xcore.xway0.xgate.seg_p1_pstack)
+ v(xdut.xcore.xway0.xgate.seg_p2_pstack) v(xdut.xcore.xway0.xgate.segon_s1)
+ v(xdut.xcore.xway0.xgate.segon_s2) v(xdut.xcore.xway0.xgate.slave)
+ v(xdut.xcore.xway0.xgate.slave_fb) v(xdut.xcore.xway0.xgate.slot_delayed)
+ v(xdut.xcore.xway0.xgate.sn0_b) v(xdut.xcore.xway0.xgate.sn1_b) v(xdut.xcore.xway0.xgate.sn2_b)
+ v(xdut.xcore.xway0.xgate.sp0_b) v(xdut.xcore.xway0.xgate.sp1_b) v(xdut.xcore.xway0.xgate.sp2_b)
+ v(xdut.xcore.xway0.xpredriver.park_n) v(xdut.xcore.xway0.xpredriver.park_p)
+ v(xdut.xcore.xway0.xpredriver.seg_n0) v(xdut.xcore.xway0.xpredriver.seg_n1)
+ v(xdut.xcore.xway0.xpredriver.seg_n2) v(xdut.xcore.xway0.xpredriver.seg_p0)
+ v(xdut.xcore.xway0.xpredriver.seg_p1) v(xdut.xcore.xway0.xpredriver.seg_p2)
+ v(xdut.xcore.xway0.xpredriver.taper_n1) v(xdut.xcore.xway0.xpredriver.taper_n2)
+ v(xdut.xcore.xway0.xpredriver.taper_p1) v(xdut.xcore.xway0.xpredriver.taper_p2)
+ v(xdut.xcore.xway1.an) v(xdut.xcore.xway1.ap) v(xdut.xcore.xway1.kn) v(xdut.xcore.xway1.kp)
+ v(xdut.xcore.xway1.sn0) v(xdut.xcore.xway1.sn1) v(xdut.xcore.xway1.sn2) v(xdut.xcore.xway1.sp0)
+ v(xdut.xcore.xway1.sp1) v(xdut.xcore.xway1.sp2) v(xdut.xcore.xway1.xgate.chain1)
+ v(xdut.xcore.xway1.xgate.clk_n_b) v(xdut.xcore.xway1.xgate.clk_p_b) v(xdut.xcore.xway1.xgate.enn)
+ v(xdut.xcore.xway1.xgate.enn_b) v(xdut.xcore.xway1.xgate.enp) v(xdut.xcore.xway1.xgate.enp_b)
+ v(xdut.xcore.xway1.xgate.flop_ck) v(xdut.xcore.xway1.xgate.flop_ckb)
+ v(xdut.xcore.xway1.xgate.flop_master_stack) v(xdut.xcore.xway1.xgate.flop_slave_stack)
+ v(xdut.xcore.xway1.xgate.gate_n_stack) v(xdut.xcore.xway1.xgate.gate_p_stack)
+ v(xdut.xcore.xway1.xgate.master) v(xdut.xcore.xway1.xgate.master_b)
+ v(xdut.xcore.xway1.xgate.master_fb) v(xdut.xcore.xway1.xgate.nlatch_b)
+ v(xdut.xcore.xway1.xgate.nlatch_in_nbottom) v(xdut.xcore.xway1.xgate.nlatch_in_ptop)
+ v(xdut.xcore.xway1.xgate.nlatch_keep_nbottom) v(xdut.xcore.xway1.xgate.nlatch_keep_ptop)
+ v(xdut.xcore.xway1.xgate.park_n_stack) v(xdut.xcore.xway1.xgate.platch_b)
+ v(xdut.xcore.xway1.xgate.platch_in_nbottom) v(xdut.xcore.xway1.xgate.platch_in_ptop)
+ v(xdut.xcore.xway1.xgate.platch_keep_nbottom) v(xdut.xcore.xway1.xgate.platch_keep_ptop)
+ v(xdut.xcore.xway1.xgate.retimed) v(xdut.xcore.xway1.xgate.seg_n0_stack)
+ v(xdut.xcore.xway1.xgate.seg_n1_stack) v(xdut.xcore.xway1.xgate.seg_n2_stack)
+ v(xdut.xcore.xway1.xgate.seg_on) v(xdut.xcore.xway1.xgate.seg_on_b)
+ v(xdut.xcore.xway1.xgate.seg_p0_pstack) v(xdut.xcore.xway1.xgate.seg_p1_pstack)
+ v(xdut.xcore.xway1.xgate.seg_p2_pstack) v(xdut.xcore.xway1.xgate.segon_s1)
+ v(xdut.xcore.xway1.xgate.segon_s2) v(xdut.xcore.xway1.xgate.slave)
+ v(xdut.xcore.xway1.xgate.slave_fb) v(xdut.xcore.xway1.xgate.slot_delayed)
+ v(xdut.xcore.xway1.xgate.sn0_b) v(xdut.xcore.xway1.xgate.sn1_b) v(xdut.xcore.xway1.xgate.sn2_b)
+ v(xdut.xcore.xway1.xgate.sp0_b) v(xdut.xcore.xway1.xgate.sp1_b) v(xdut.xcore.xway1.xgate.sp2_b)
+ v(xdut.xcore.xway1.xpredriver.park_n) v(xdut.xcore.xway1.xpredriver.park_p)
+ v(xdut.xcore.xway1.xpredriver.seg_n0) v(xdut.xcore.xway1.xpredriver.seg_n1)
+ v(xdut.xcore.xway1.xpredriver.seg_n2) v(xdut.xcore.xway1.xpredriver.seg_p0)
+ v(xdut.xcore.xway1.xpredriver.seg_p1) v(xdut.xcore.xway1.xpredriver.seg_p2)
+ v(xdut.xcore.xway1.xpredriver.taper_n1) v(xdut.xcore.xway1.xpredriver.taper_n2)
+ v(xdut.xcore.xway1.xpredriver.taper_p1) v(xdut.xcore.xway1.xpredriver.taper_p2)
+ v(xdut.xcore.xway2.an) v(xdut.xcore.xway2.ap) v(xdut.xcore.xway2.kn) v(xdut.xcore.xway2.kp)
+ v(xdut.xcore.xway2.sn0) v(xdut.xcore.xway2.sn1) v(xdut.xcore.xway2.sn2) v(xdut.xcore.xway2.sp0)
+ v(xdut.xcore.xway2.sp1) v(xdut.xcore.xway2.sp2) v(xdut.xcore.xway2.xgate.chain1)
+ v(xdut.xcore.xway2.xgate.clk_n_b) v(xdut.xcore.xway2.xgate.clk_p_b) v(xdut.xcore.xway2.xgate.enn)
+ v(xdut.xcore.xway2.xgate.enn_b) v(xdut.xcore.xway2.xgate.enp) v(xdut.xcore.xway2.xgate.enp_b)
+ v(xdut.xcore.xway2.xgate.flop_ck) v(xdut.xcore.xway2.xgate.flop_ckb)
+ v(xdut.xcore.xway2.xgate.flop_master_stack) v(xdut.xcore.xway2.xgate.flop_slave_stack)
+ v(xdut.xcore.xway2.xgate.gate_n_stack) v(xdut.xcore.xway2.xgate.gate_p_stack)
+ v(xdut.xcore.xway2.xgate.master) v(xdut.xcore.xway2.xgate.master_b)
+ v(xdut.xcore.xway2.xgate.master_fb) v(xdut.xcore.xway2.xgate.nlatch_b)
+ v(xdut.xcore.xway2.xgate.nlatch_in_nbottom) v(xdut.xcore.xway2.xgate.nlatch_in_ptop)
+ v(xdut.xcore.xway2.xgate.nlatch_keep_nbottom) v(xdut.xcore.xway2.xgate.nlatch_keep_ptop)
+ v(xdut.xcore.xway2.xgate.park_n_stack) v(xdut.xcore.xway2.xgate.platch_b)
+ v(xdut.xcore.xway2.xgate.platch_in_nbottom) v(xdut.xcore.xway2.xgate.platch_in_ptop)
+ v(xdut.xcore.xway2.xgate.platch_keep_nbottom) v(xdut.xcore.xway2.xgate.platch_keep_ptop)
+ v(xdut.xcore.xway2.xgate.retimed) v(xdut.xcore.xway2.xgate.seg_n0_stack)
+ v(xdut.xcore.xway2.xgate.seg_n1_stack) v(xdut.xcore.xway2.xgate.seg_n2_stack)
+ v(xdut.xcore.xway2.xgate.seg_on) v(xdut.xcore.xway2.xgate.seg_on_b)
+ v(xdut.xcore.xway2.xgate.seg_p0_pstack) v(xdut.xcore.xway2.xgate.seg_p1_pstack)
+ v(xdut.xcore.xway2.xgate.seg_p2_pstack) v(xdut.xcore.xway2.xgate.segon_s1)
+ v(xdut.xcore.xway2.xgate.segon_s2) v(xdut.xcore.xway2.xgate.slave)
+ v(xdut.xcore.xway2.xgate.slave_fb) v(xdut.xcore.xway2.xgate.slot_delayed)
+ v(xdut.xcore.xway2.xgate.sn0_b) v(xdut.xcore.xway2.xgate.sn1_b) v(xdut.xcore.xway2.xgate.sn2_b)
+ v(xdut.xcore.xway2.xgate.sp0_b) v(xdut.xcore.xway2.xgate.sp1_b) v(xdut.xcore.xway2.xgate.sp2_b)
+ v(xdut.xcore.xway2.xpredriver.park_n) v(xdut.xcore.xway2.xpredriver.park_p)
+ v(xdut.xcore.xway2.xpredriver.seg_n0) v(xdut.xcore.xway2.xpredriver.seg_n1)
+ v(xdut.xcore.xway2.xpredriver.seg_n2) v(xdut.xcore.xway2.xpredriver.seg_p0)
+ v(xdut.xcore.xway2.xpredriver.seg_p1) v(xdut.xcore.xway2.xpredriver.seg_p2)
+ v(xdut.xcore.xway2.xpredriver.taper_n1) v(xdut.xcore.xway2.xpredriver.taper_n2)
+ v(xdut.xcore.xway2.xpredriver.taper_p1) v(xdut.xcore.xway2.xpredriver.taper_p2)
* With the P output's park released by enN, KLU stopped this deck at tt with "Timestep too small" at 70.98 ns, with
* ways parked by a reset. 10 pS from every node instead of the configuration's 1 pS lets it run through, and the
* SPARSE solver gave the same output-device figures to 0.1 mV (stress bench at tt, 2026-12-22).
.options rshunt=1e11
.tran 10p 93.3n

.control
run
set filetype=binary
write stress.raw
.endc
.end
