* Triad way: gate and predriver

.subckt way slot_clk pwm clk_p clk_n rst_n t0 t1 t2 dp dn ep0 ep1 ep2 en0 en1 en2 hp hn vdd vss
xgate slot_clk pwm clk_p clk_n rst_n t0 t1 t2 ap an sp0 sp1 sp2 sn0 sn1 sn2 kp kn vdd vss gate
xpredriver ap an sp0 sp1 sp2 sn0 sn1 sn2 kp kn dp dn ep0 ep1 ep2 en0 en1 en2 hp hn vdd vss predriver
.ends way
