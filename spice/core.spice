* Triad core: squarer, three ways, output stage and decoupling

.subckt core rf_p rf_n slot_clk rst_n pwm0 pwm1 pwm2
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss

xsquarer rf_p rf_n clk_p clk_n vdd vss squarer

xway0 slot_clk pwm0 clk_p clk_n rst_n trim0_0 trim0_1 trim0_2
+ d0p d0n e0p0 e0p1 e0p2 e0n0 e0n1 e0n2 k0p k0n vdd vss way
xway1 slot_clk pwm1 clk_p clk_n rst_n trim1_0 trim1_1 trim1_2
+ d1p d1n e1p0 e1p1 e1p2 e1n0 e1n1 e1n2 k1p k1n vdd vss way
xway2 slot_clk pwm2 clk_p clk_n rst_n trim2_0 trim2_1 trim2_2
+ d2p d2n e2p0 e2p1 e2p2 e2n0 e2n1 e2n2 k2p k2n vdd vss way

xout d0p d0n e0p0 e0p1 e0p2 e0n0 e0n1 e0n2 k0p k0n sw0p sw0n
+ d1p d1n e1p0 e1p1 e1p2 e1n0 e1n1 e1n2 k1p k1n sw1p sw1n
+ d2p d2n e2p0 e2p1 e2p2 e2n0 e2n1 e2n2 k2p k2n sw2p sw2n
+ vdd vpa vss vpa0 vss0 vpa1 vss1 vpa2 vss2 output_stage

* wiring of each way's current loop, calculated from the drawn stage by layout/wiring.py: one output branch, vpa and vss feeds
* The drawn stage is extracted for capacitance only, so its path resistance is placed here, with the metals' temperature coefficient.
.param rwire_out0=0.175 rwire_out1=0.175 rwire_out2=0.175
.param rwire_vpa0=0.197 rwire_vpa1=0.197 rwire_vpa2=0.197
.param rwire_vss0=0.265 rwire_vss1=0.265 rwire_vss2=0.265
rwire_out0_p sw0p out0_p {rwire_out0} tc1=3.7e-3
rwire_out0_n sw0n out0_n {rwire_out0} tc1=3.7e-3
rwire_out1_p sw1p out1_p {rwire_out1} tc1=3.7e-3
rwire_out1_n sw1n out1_n {rwire_out1} tc1=3.7e-3
rwire_out2_p sw2p out2_p {rwire_out2} tc1=3.7e-3
rwire_out2_n sw2n out2_n {rwire_out2} tc1=3.7e-3
rwire_vpa0 vpa vpa0 {rwire_vpa0} tc1=3.7e-3
rwire_vpa1 vpa vpa1 {rwire_vpa1} tc1=3.7e-3
rwire_vpa2 vpa vpa2 {rwire_vpa2} tc1=3.7e-3
rwire_vss0 vss0 vss {rwire_vss0} tc1=3.7e-3
rwire_vss1 vss1 vss {rwire_vss1} tc1=3.7e-3
rwire_vss2 vss2 vss {rwire_vss2} tc1=3.7e-3

* wire estimates: clocks across the three ways, slot clock, predriver to output stage
cwire_clk_p clk_p vss 60f
cwire_clk_n clk_n vss 60f
cwire_slot slot_clk vss 40f
cwire_d0p d0p vss 30f
cwire_d0n d0n vss 30f
cwire_d1p d1p vss 30f
cwire_d1n d1n vss 30f
cwire_d2p d2p vss 30f
cwire_d2n d2n vss 30f

* vdd decoupling: MOS capacitors, 0.2 nF fast and 2 nF damped bulk
* The bulk goes through 0.5 ohm of silicided poly, so the resonance with the 0.5 nH package loop peaks at 0.68 ohm (Q 1.4).
xcvdd_fast vss vdd vss vss sg13_lv_nmos w=7700u l=2u ng=770
xcvdd_bulk vss vdd_bulk vss vss sg13_lv_nmos w=77000u l=2u ng=7700
xrvdd_bulk vdd vdd_bulk vss rsil w=25u l=0.5u m=1 b=0

* vpa decoupling: twice the vdd network at half its impedance
xcvpa_fast vss vpa vss vss sg13_lv_nmos w=15400u l=2u ng=1540
xcvpa_bulk vss vpa_bulk vss vss sg13_lv_nmos w=154000u l=2u ng=15400
xrvpa_bulk vpa vpa_bulk vss rsil w=50u l=0.5u m=1 b=0
.ends core
