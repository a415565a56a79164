* Triad macro: encoder, encoder buffers and core

* Encoder's routed arrival at its output buffers' inputs after the slot_clk falling edge at its pin
* ss_hot and ss_cold (vdd 1.08 V) take it from the slow Liberty (1.08 V, 125 C), ff_cold (1.32 V) from the fast one
* (1.32 V, -40 C) and tt from the typical one. Each is the latest pwm arrival at the slow and typical Liberty and the
* earliest at the fast one, without derate (make flow), and the flow bench fails when the routed encoder drifts from them.
.param encoder_arrival_slow=0.371n encoder_arrival_typ=0.236n encoder_arrival_fast=0.151n
.param encoder_arrival={vdd < 1.14 ? encoder_arrival_slow : vdd > 1.26 ? encoder_arrival_fast : encoder_arrival_typ}

* Bridges of the co-simulated encoder
* The bridges pass their edges in 1 ps, and the d_cosim delay is the arrival less the 25 ps that the dac_bridge's
* ramp takes to reach half the supply, so the transistor buffers below count once.
.model triad_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model triad_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model triad_encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"]
+ delay={encoder_arrival - 25p - 1p}

.subckt triad rf_p rf_n slot_clk rst_n code0 code1 code2 code3 code4 test_en test_way0 test_way1
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ frame out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss

* encoder, co-simulated; its supply current is not drawn from vdd
ain [slot_clk rst_n code0 code1 code2 code3 code4 test_en test_way0 test_way1]
+ [d_slot_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_test_en d_test_way0 d_test_way1] triad_logic_in
aencoder [d_slot_clk d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_test_en d_test_way0 d_test_way1]
+ [d_pwm0 d_pwm1 d_pwm2 d_frame] triad_encoder
aout [d_pwm0 d_pwm1 d_pwm2 d_frame] [pwm0_cell pwm1_cell pwm2_cell frame_cell] triad_logic_out

* encoder output buffers, the kit cells that end the routed encoder
xbuf_pwm0 pwm0 pwm0_cell vdd vss sg13g2_buf_2
xbuf_pwm1 pwm1 pwm1_cell vdd vss sg13g2_buf_2
xbuf_pwm2 pwm2 pwm2_cell vdd vss sg13g2_buf_2
xbuf_frame frame frame_cell vdd vss sg13g2_buf_4

* wire estimates, encoder to the ways
cwire_pwm0 pwm0 vss 20f
cwire_pwm1 pwm1 vss 20f
cwire_pwm2 pwm2 vss 20f

xcore rf_p rf_n slot_clk rst_n pwm0 pwm1 pwm2
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss core
.ends triad
