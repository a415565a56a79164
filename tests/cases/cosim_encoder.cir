Co-simulated encoder through the bridges of the macro
* The release time and the d_cosim delay are parameters that the test sets.
.param release=0.5n cosim_delay=0.4n
vclk clk 0 pulse(1.2 0 0.975n 50p 50p 950p 2n)
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} 1.2)
vhigh high 0 1.2
vlow low 0 0
ain [clk rst_n low high low low high low low low]
+ [dclk drst_n dcode0 dcode1 dcode2 dcode3 dcode4 dtest_en dtest_way0 dtest_way1] bridge_in
aencoder [dclk drst_n dcode0 dcode1 dcode2 dcode3 dcode4 dtest_en dtest_way0 dtest_way1]
+ [dpwm0 dpwm1 dpwm2 dframe] encoder
aout [dpwm0 dpwm1 dpwm2 dframe] [pwm0 pwm1 pwm2 frame] bridge_out
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.model encoder d_cosim simulation="ivlng" sim_args=["encoder_cosim.vvp"] delay={cosim_delay}
.tran 10p 10n
.control
run
meas tran frame_rise when v(frame)=0.6 rise=1
meas tran pwm_rise when v(pwm0)=0.6 rise=1
meas tran pwm_before find v(pwm0) at=4.5n
let frame_ns = frame_rise * 1e9
let pwm_ns = pwm_rise * 1e9
echo "frame_ns = $&frame_ns"
echo "pwm_ns = $&pwm_ns"
echo "pwm_before_v = $&pwm_before"
.endc
.end
