Triad park on a supply ramp: vdd comes up with rst_n low, no carrier and no slot clock
.include spice/triad.spice
.include spice/core.spice
.include spice/way.spice
.include benches/balun.spice
.include benches/package.spice
.include benches/park_case.spice

* vdd comes up over 10 ns with vpa already up
vvdd_ramp vdd_ramp 0 pwl(0 0 10n {vdd})
vvpa_ramp vpa_ramp 0 {vpa}
xramp vdd_ramp vpa_ramp 0 0 0 0 0 0 ramp0_p ramp0_n ramp1_p ramp1_n ramp2_p ramp2_n park_case

.save v(ramp0_p) v(ramp0_n) v(ramp1_p) v(ramp1_n) v(ramp2_p) v(ramp2_n) i(vvpa_ramp)
+ v(xramp.vpa) v(xramp.xdut.xcore.vpa0) v(xramp.xdut.xcore.vpa1) v(xramp.xdut.xcore.vpa2)
.tran 10p 20n

.control
run
set filetype=binary
write park.raw v(ramp0_p) v(ramp0_n) v(ramp1_p) v(ramp1_n) v(ramp2_p) v(ramp2_n) i(vvpa_ramp)
+ v(xramp.vpa) v(xramp.xdut.xcore.vpa0) v(xramp.xdut.xcore.vpa1) v(xramp.xdut.xcore.vpa2)
.endc
.end
