Co-simulation delay of a falling-edge flop through the bridges
* The bridge and co-simulation delays are parameters so that the default
* (1 ns each, as ngspice gives them) and a short delay can be compared.
.param bridge_delay=1n cosim_delay=1n
vclk clk 0 pulse(1.2 0 1n 50p 50p 950p 2n)
vd d 0 1.2
ain [clk d] [dclk dd] bridge_in
aflop [dclk dd] [dq] flop
aout [dq] [q] bridge_out
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay={bridge_delay} fall_delay={bridge_delay}
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.model flop d_cosim simulation="ivlng" sim_args=["cosim_flop.vvp"] delay={cosim_delay}
.tran 10p 6n
.control
run
meas tran clk_fall when v(clk)=0.6 fall=1
meas tran q_rise when v(q)=0.6 rise=1
let delay = (q_rise - clk_fall) * 1e9
echo "clock_to_q_ns = $&delay"
.endc
.end
