Pulse width through the clock, gate, predriver and output stage chain
.include spice/core.spice
.include spice/way.spice
.include benches/balun.spice
.include benches/package.spice
.include benches/pins_default.spice

* Feed the core from ideal supplies, so that the chain's own rise against fall shows without supply droop
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
vvss vss 0 0

* Drive the carrier and the slot clock as the harness does
vrf_p rf_p_src 0 sin(0 0.3 2g 0 0 0)
rrf_p rf_p_src rf_p 50
vrf_n rf_n_src 0 sin(0 -0.3 2g 0 0 0)
rrf_n rf_n_src rf_n 50
vslot slot_src 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
rslot slot_src slot_clk 200

* Release reset at 1.5 ns with way 0 at full duty and ways 1 and 2 parked
vrst rst_n_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrst rst_n_src rst_n 200
vpwm0 pwm0 0 {vdd}
vpwm1 pwm1 0 0
vpwm2 pwm2 0 0

xcore rf_p rf_n slot_clk rst_n pwm0 pwm1 pwm2
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss core

* Load the outputs with the package and the balun into 25 ohm
xpkg0_p out0_p pin0_p package
xpkg0_n out0_n pin0_n package
xpkg1_p out1_p pin1_p package
xpkg1_n out1_n pin1_n package
xpkg2_p out2_p pin2_p package
xpkg2_n out2_n pin2_n package
xbalun pin0_p pin0_n pin1_p pin1_n pin2_p pin2_n lp ln balun
rload_p lp 0 12.5
rload_n ln 0 12.5

.save v(xcore.clk_p) v(xcore.xway0.ap) v(xcore.xway0.xpredriver.taper_p1) v(xcore.xway0.xpredriver.taper_p2)
+ v(xcore.d0p) v(xcore.xout.g0p) v(out0_p) v(vdd) v(vpa)
+ v(xcore.xway0.xgate.enp) v(xcore.xway0.kp) v(xcore.k0p) v(xcore.xout.kb0p) v(xcore.xout.gk0p)
+ v(xcore.xway0.xgate.enn) v(xcore.xway0.kn) v(xcore.k0n) v(xcore.xout.kb0n) v(xcore.xout.gk0n) v(xcore.xout.g0n) v(out0_n)
.tran 10p 14n

.control
set filetype=binary
run
write pulse_chain.raw
echo "pulse_chain: transient done"

* Mean width of the P pulse at each stage over the 8 pulses from 9 ns, in percent of the period
* Each node carries the pulse high or low in turn, so the low ones are read from their falls.
let period = 500p
let logic_half = v(vdd)[0] / 2
let pa_half = v(vpa)[0] / 2
let widths = vector(7)
let node_index = 0
foreach node xcore.clk_p xcore.xway0.ap xcore.xway0.xpredriver.taper_p1 xcore.xway0.xpredriver.taper_p2 xcore.d0p xcore.xout.g0p out0_p
  let half = logic_half
  if node_index ge 5
    let half = pa_half
  end
  let low_pulse = (node_index eq 1) or (node_index eq 3) or (node_index eq 5)
  let total = 0
  let k = 1
  while k le 8
    if low_pulse
      meas tran lead when v($node)=$&half fall=$&k from=9n > /dev/null
      meas tran trail when v($node)=$&half rise=1 from=$&lead > /dev/null
    else
      meas tran lead when v($node)=$&half rise=$&k from=9n > /dev/null
      meas tran trail when v($node)=$&half fall=1 from=$&lead > /dev/null
    end
    let total = total + trail - lead
    let k = k + 1
  end
  let widths[$&node_index] = 100 * total / 8 / period
  let node_index = node_index + 1
end
let clock_pct = widths[0]
let gate_step_pct = widths[1] - widths[0]
let predriver_step_pct = widths[4] - widths[1]
let last_stage_step_pct = widths[5] - widths[4]
let bridge_step_pct = widths[6] - widths[5]
let output_pct = widths[6]
print clock_pct gate_step_pct predriver_step_pct last_stage_step_pct bridge_step_pct output_pct
.endc
.end
