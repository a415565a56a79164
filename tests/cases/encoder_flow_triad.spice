* Macro netlist lines that the flow bench reads
.param encoder_arrival_slow=0.371n encoder_arrival_typ=0.236n encoder_arrival_fast=0.151n
.subckt triad slot_clk pwm0 pwm1 pwm2 frame vdd vss
xbuf_pwm0 pwm0 pwm0_cell vdd vss sg13g2_buf_2
xbuf_pwm1 pwm1 pwm1_cell vdd vss sg13g2_buf_2
xbuf_pwm2 pwm2 pwm2_cell vdd vss sg13g2_buf_2
xbuf_frame frame frame_cell vdd vss sg13g2_buf_4
.ends triad
