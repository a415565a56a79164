Triad park with the carrier stopped: full duty, carrier held with rf_p high, then rst_n low
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/balun.spice
.include benches/package.spice
.include benches/park_case.spice

* the carrier stops with rf_p high at 12.125 ns and rst_n falls at 16 ns
vvdd_stop vdd_stop 0 {vdd}
vvpa_stop vpa_stop 0 {vpa}
brf_p rf_p_stop 0 v = time < 12.125n ? 0.3 * sin(2 * pi * 2e9 * time) : 0.3
brf_n rf_n_stop 0 v = time < 12.125n ? -0.3 * sin(2 * pi * 2e9 * time) : -0.3
vslot slot_stop 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
vrst rst_stop 0 pwl(0 0 0.5n 0 0.55n {vdd} 16n {vdd} 16.05n 0)
vcode code_stop 0 {vdd}
xstop vdd_stop vpa_stop rf_p_stop rf_n_stop slot_stop rst_stop code_stop code_stop
+ stop0_p stop0_n stop1_p stop1_n stop2_p stop2_n park_case

.save v(stop0_p) v(stop0_n) v(stop1_p) v(stop1_n) v(stop2_p) v(stop2_n) i(vvpa_stop)
+ v(xstop.vpa) v(xstop.xdut.xcore.vpa0) v(xstop.xdut.xcore.vpa1) v(xstop.xdut.xcore.vpa2)
.tran 10p 20n

.control
run
set filetype=binary
write park.raw v(stop0_p) v(stop0_n) v(stop1_p) v(stop1_n) v(stop2_p) v(stop2_n) i(vvpa_stop)
+ v(xstop.vpa) v(xstop.xdut.xcore.vpa0) v(xstop.xdut.xcore.vpa1) v(xstop.xdut.xcore.vpa2)
.endc
.end
