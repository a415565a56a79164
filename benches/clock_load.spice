* Clock inputs of one parked way gate
* These are the gate's own devices whose gate is clk_p, clk_n or their local complements, under the same names
* and sizes (benches/tests/test_clock_load.py holds them to build/gate.spice). The nets that rst_n holds in the
* parked gate are tied to the rail they sit at: ap, an and both latch nodes high, enp, enn and retimed low.

.subckt clock_load clk_p clk_n vdd vss

* P side
XMplatch_ckb_p clk_p_b clk_p vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
XMplatch_ckb_n clk_p_b clk_p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMplatch_in_pc vdd clk_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1
XMplatch_in_nc vdd clk_p_b platch_in_nbottom vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMplatch_in_nd platch_in_nbottom vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMplatch_keep_pc vdd clk_p_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMplatch_keep_nc vdd clk_p platch_keep_nbottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMplatch_keep_nd platch_keep_nbottom vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgate_p_pa vdd clk_p vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=3 m=1
XMgate_p_na vdd clk_p gate_p_stack vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMgate_p_nb gate_p_stack vss vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1

* N side
XMnlatch_ckb_p clk_n_b clk_n vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
XMnlatch_ckb_n clk_n_b clk_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMnlatch_in_pc vdd clk_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1
XMnlatch_in_nc vdd clk_n_b nlatch_in_nbottom vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMnlatch_in_nd nlatch_in_nbottom vss vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMnlatch_keep_pc vdd clk_n_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMnlatch_keep_nc vdd clk_n nlatch_keep_nbottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMnlatch_keep_nd nlatch_keep_nbottom vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgate_n_pa vdd clk_n vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=3 m=1
XMgate_n_na vdd clk_n gate_n_stack vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMgate_n_nb gate_n_stack vss vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends clock_load
