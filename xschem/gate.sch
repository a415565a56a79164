v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=slot_clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pwm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rst_n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t2}
C {opin.sym} -400 320 0 0 {name=p9 lab=ap}
C {opin.sym} -400 360 0 0 {name=p10 lab=an}
C {opin.sym} -400 400 0 0 {name=p11 lab=sp0}
C {opin.sym} -400 440 0 0 {name=p12 lab=sp1}
C {opin.sym} -400 480 0 0 {name=p13 lab=sp2}
C {opin.sym} -400 520 0 0 {name=p14 lab=sn0}
C {opin.sym} -400 560 0 0 {name=p15 lab=sn1}
C {opin.sym} -400 600 0 0 {name=p16 lab=sn2}
C {opin.sym} -400 640 0 0 {name=p17 lab=kp}
C {opin.sym} -400 680 0 0 {name=p18 lab=kn}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mchain1_p l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=slot_clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=chain1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mchain1_n l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=chain1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=slot_clk}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {tune stage, narrower is later} 120 -40 0 0 0.25 0.25 {}
T {tune stage, narrower is later} 120 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mchain2_p l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=chain1}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=slot_delayed}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mchain2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l13 lab=slot_delayed}
C {lab_pin.sym} 880 120 0 0 {name=l14 lab=chain1}
C {lab_pin.sym} 920 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l16 lab=vss}
T {load for the tune stage, drives the flop clocks} 1020 -40 0 0 0.25 0.25 {}
T {load for the tune stage, drives the flop clocks} 1020 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mflop_ckb_p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=slot_delayed}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=flop_ckb}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=Mflop_ckb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l21 lab=flop_ckb}
C {lab_pin.sym} 1780 120 0 0 {name=l22 lab=slot_delayed}
C {lab_pin.sym} 1820 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l24 lab=vss}
T {drives four transmission gates} 1920 -40 0 0 0.25 0.25 {}
T {drives four transmission gates} 1920 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=Mflop_ck_p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l26 lab=flop_ckb}
C {lab_pin.sym} 2720 30 0 0 {name=l27 lab=flop_ck}
C {lab_pin.sym} 2720 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=Mflop_ck_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l29 lab=flop_ck}
C {lab_pin.sym} 2680 120 0 0 {name=l30 lab=flop_ckb}
C {lab_pin.sym} 2720 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2720 120 0 0 {name=l32 lab=vss}
T {drives four transmission gates} 2820 -40 0 0 0.25 0.25 {}
T {drives four transmission gates} 2820 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=Mflop_tgd_p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=pwm}
C {lab_pin.sym} 3580 0 0 0 {name=l34 lab=flop_ck}
C {lab_pin.sym} 3620 30 0 0 {name=l35 lab=master}
C {lab_pin.sym} 3620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 120 0 0 {name=Mflop_tgd_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 90 0 0 {name=l37 lab=master}
C {lab_pin.sym} 3580 120 0 0 {name=l38 lab=flop_ckb}
C {lab_pin.sym} 3620 150 0 0 {name=l39 lab=pwm}
C {lab_pin.sym} 3620 120 0 0 {name=l40 lab=vss}
T {drives the master NAND} 3720 -40 0 0 0.25 0.25 {}
T {drives the master NAND} 3720 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=Mflop_master_pa l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l42 lab=master}
C {lab_pin.sym} 4520 30 0 0 {name=l43 lab=master_b}
C {lab_pin.sym} 4520 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=Mflop_master_pb l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 4820 30 0 0 {name=l47 lab=master_b}
C {lab_pin.sym} 4820 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 120 0 0 {name=Mflop_master_na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 90 0 0 {name=l49 lab=master_b}
C {lab_pin.sym} 4480 120 0 0 {name=l50 lab=master}
C {lab_pin.sym} 4520 150 0 0 {name=l51 lab=flop_master_stack}
C {lab_pin.sym} 4520 120 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 240 0 0 {name=Mflop_master_nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 210 0 0 {name=l53 lab=flop_master_stack}
C {lab_pin.sym} 4480 240 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 4520 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 4520 240 0 0 {name=l56 lab=vss}
T {drives the slave through its gate} 4620 -40 0 0 0.25 0.25 {}
T {drives the slave through its gate} 4920 -40 0 0 0.25 0.25 {}
T {drives the slave through its gate} 4620 90 0 0 0.25 0.25 {}
T {drives the slave through its gate} 4620 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mflop_master_fb_p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=master_b}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=master_fb}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mflop_master_fb_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 lab=master_fb}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=master_b}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l64 lab=vss}
T {keeper, weak} 120 560 0 0 0.25 0.25 {}
T {keeper, weak} 120 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mflop_tgm_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=master_fb}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=flop_ckb}
C {lab_pin.sym} 920 630 0 0 {name=l67 lab=master}
C {lab_pin.sym} 920 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=Mflop_tgm_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l69 lab=master}
C {lab_pin.sym} 880 720 0 0 {name=l70 lab=flop_ck}
C {lab_pin.sym} 920 750 0 0 {name=l71 lab=master_fb}
C {lab_pin.sym} 920 720 0 0 {name=l72 lab=vss}
T {keeper gate} 1020 560 0 0 0.25 0.25 {}
T {keeper gate} 1020 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=Mflop_tgs_p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l73 lab=master_b}
C {lab_pin.sym} 1780 600 0 0 {name=l74 lab=flop_ckb}
C {lab_pin.sym} 1820 630 0 0 {name=l75 lab=slave}
C {lab_pin.sym} 1820 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=Mflop_tgs_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l77 lab=slave}
C {lab_pin.sym} 1780 720 0 0 {name=l78 lab=flop_ck}
C {lab_pin.sym} 1820 750 0 0 {name=l79 lab=master_b}
C {lab_pin.sym} 1820 720 0 0 {name=l80 lab=vss}
T {passes master to slave} 1920 560 0 0 0.25 0.25 {}
T {passes master to slave} 1920 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=Mflop_out_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2680 600 0 0 {name=l82 lab=slave}
C {lab_pin.sym} 2720 630 0 0 {name=l83 lab=retimed}
C {lab_pin.sym} 2720 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 720 0 0 {name=Mflop_out_n l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 690 0 0 {name=l85 lab=retimed}
C {lab_pin.sym} 2680 720 0 0 {name=l86 lab=slave}
C {lab_pin.sym} 2720 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2720 720 0 0 {name=l88 lab=vss}
T {drives the P latch input} 2820 560 0 0 0.25 0.25 {}
T {drives the P latch input} 2820 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=Mflop_slave_pa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3580 600 0 0 {name=l90 lab=retimed}
C {lab_pin.sym} 3620 630 0 0 {name=l91 lab=slave_fb}
C {lab_pin.sym} 3620 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 600 0 0 {name=Mflop_slave_pb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3880 600 0 0 {name=l94 lab=rst_n}
C {lab_pin.sym} 3920 630 0 0 {name=l95 lab=slave_fb}
C {lab_pin.sym} 3920 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 720 0 0 {name=Mflop_slave_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l97 lab=slave_fb}
C {lab_pin.sym} 3580 720 0 0 {name=l98 lab=retimed}
C {lab_pin.sym} 3620 750 0 0 {name=l99 lab=flop_slave_stack}
C {lab_pin.sym} 3620 720 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 840 0 0 {name=Mflop_slave_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 810 0 0 {name=l101 lab=flop_slave_stack}
C {lab_pin.sym} 3580 840 0 0 {name=l102 lab=rst_n}
C {lab_pin.sym} 3620 870 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3620 840 0 0 {name=l104 lab=vss}
T {keeper, clear sets slave high} 3720 560 0 0 0.25 0.25 {}
T {keeper, clear sets slave high} 4020 560 0 0 0.25 0.25 {}
T {keeper, clear sets slave high} 3720 690 0 0 0.25 0.25 {}
T {keeper, clear sets slave high} 3720 810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 600 0 0 {name=Mflop_tgk_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l105 lab=slave_fb}
C {lab_pin.sym} 4480 600 0 0 {name=l106 lab=flop_ck}
C {lab_pin.sym} 4520 630 0 0 {name=l107 lab=slave}
C {lab_pin.sym} 4520 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 720 0 0 {name=Mflop_tgk_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 690 0 0 {name=l109 lab=slave}
C {lab_pin.sym} 4480 720 0 0 {name=l110 lab=flop_ckb}
C {lab_pin.sym} 4520 750 0 0 {name=l111 lab=slave_fb}
C {lab_pin.sym} 4520 720 0 0 {name=l112 lab=vss}
T {keeper gate} 4620 560 0 0 0.25 0.25 {}
T {keeper gate} 4620 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mplatch_ckb_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=clk_p}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=clk_p_b}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mplatch_ckb_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l117 lab=clk_p_b}
C {lab_pin.sym} -20 1320 0 0 {name=l118 lab=clk_p}
C {lab_pin.sym} 20 1350 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l120 lab=vss}
T {fast local complement} 120 1160 0 0 0.25 0.25 {}
T {fast local complement} 120 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mplatch_in_pd l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l122 lab=retimed}
C {lab_pin.sym} 920 1230 0 0 {name=l123 lab=platch_in_ptop}
C {lab_pin.sym} 920 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=Mplatch_in_pc l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l125 lab=platch_in_ptop}
C {lab_pin.sym} 880 1320 0 0 {name=l126 lab=clk_p}
C {lab_pin.sym} 920 1350 0 0 {name=l127 lab=platch_b}
C {lab_pin.sym} 920 1320 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1440 0 0 {name=Mplatch_in_nc l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l129 lab=platch_b}
C {lab_pin.sym} 880 1440 0 0 {name=l130 lab=clk_p_b}
C {lab_pin.sym} 920 1470 0 0 {name=l131 lab=platch_in_nbottom}
C {lab_pin.sym} 920 1440 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=Mplatch_in_nd l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l133 lab=platch_in_nbottom}
C {lab_pin.sym} 880 1560 0 0 {name=l134 lab=retimed}
C {lab_pin.sym} 920 1590 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 1560 0 0 {name=l136 lab=vss}
T {short path from retimed to enp} 1020 1160 0 0 0.25 0.25 {}
T {short path from retimed to enp} 1020 1280 0 0 0.25 0.25 {}
T {short path from retimed to enp} 1020 1400 0 0 0.25 0.25 {}
T {short path from retimed to enp} 1020 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Mplatch_keep_pd l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 lab=enp}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=platch_keep_ptop}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1320 0 0 {name=Mplatch_keep_pc l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l141 lab=platch_keep_ptop}
C {lab_pin.sym} 1780 1320 0 0 {name=l142 lab=clk_p_b}
C {lab_pin.sym} 1820 1350 0 0 {name=l143 lab=platch_b}
C {lab_pin.sym} 1820 1320 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1440 0 0 {name=Mplatch_keep_nc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l145 lab=platch_b}
C {lab_pin.sym} 1780 1440 0 0 {name=l146 lab=clk_p}
C {lab_pin.sym} 1820 1470 0 0 {name=l147 lab=platch_keep_nbottom}
C {lab_pin.sym} 1820 1440 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=Mplatch_keep_nd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l149 lab=platch_keep_nbottom}
C {lab_pin.sym} 1780 1560 0 0 {name=l150 lab=enp}
C {lab_pin.sym} 1820 1590 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 1560 0 0 {name=l152 lab=vss}
T {keeper, weak} 1920 1160 0 0 0.25 0.25 {}
T {keeper, weak} 1920 1280 0 0 0.25 0.25 {}
T {keeper, weak} 1920 1400 0 0 0.25 0.25 {}
T {keeper, weak} 1920 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=Mplatch_clear l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2680 1200 0 0 {name=l154 lab=rst_n}
C {lab_pin.sym} 2720 1230 0 0 {name=l155 lab=platch_b}
C {lab_pin.sym} 2720 1200 0 0 {name=l156 lab=vdd}
T {clears the latch over the keeper} 2820 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=Menp_p l=0.13u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3580 1200 0 0 {name=l158 lab=platch_b}
C {lab_pin.sym} 3620 1230 0 0 {name=l159 lab=enp}
C {lab_pin.sym} 3620 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1320 0 0 {name=Menp_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 0 {name=l161 lab=enp}
C {lab_pin.sym} 3580 1320 0 0 {name=l162 lab=platch_b}
C {lab_pin.sym} 3620 1350 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3620 1320 0 0 {name=l164 lab=vss}
T {fanout 1.5 into six gates} 3720 1160 0 0 0.25 0.25 {}
T {fanout 1.5 into six gates} 3720 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1200 0 0 {name=Mnlatch_ckb_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 4480 1200 0 0 {name=l166 lab=clk_n}
C {lab_pin.sym} 4520 1230 0 0 {name=l167 lab=clk_n_b}
C {lab_pin.sym} 4520 1200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1320 0 0 {name=Mnlatch_ckb_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1290 0 0 {name=l169 lab=clk_n_b}
C {lab_pin.sym} 4480 1320 0 0 {name=l170 lab=clk_n}
C {lab_pin.sym} 4520 1350 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 4520 1320 0 0 {name=l172 lab=vss}
T {fast local complement} 4620 1160 0 0 0.25 0.25 {}
T {fast local complement} 4620 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mnlatch_in_pd l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l174 lab=enp}
C {lab_pin.sym} 20 1830 0 0 {name=l175 lab=nlatch_in_ptop}
C {lab_pin.sym} 20 1800 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=Mnlatch_in_pc l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l177 lab=nlatch_in_ptop}
C {lab_pin.sym} -20 1920 0 0 {name=l178 lab=clk_n}
C {lab_pin.sym} 20 1950 0 0 {name=l179 lab=nlatch_b}
C {lab_pin.sym} 20 1920 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=Mnlatch_in_nc l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l181 lab=nlatch_b}
C {lab_pin.sym} -20 2040 0 0 {name=l182 lab=clk_n_b}
C {lab_pin.sym} 20 2070 0 0 {name=l183 lab=nlatch_in_nbottom}
C {lab_pin.sym} 20 2040 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=Mnlatch_in_nd l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l185 lab=nlatch_in_nbottom}
C {lab_pin.sym} -20 2160 0 0 {name=l186 lab=enp}
C {lab_pin.sym} 20 2190 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l188 lab=vss}
T {matches the P latch load on the clocks} 120 1760 0 0 0.25 0.25 {}
T {matches the P latch load on the clocks} 120 1880 0 0 0.25 0.25 {}
T {matches the P latch load on the clocks} 120 2000 0 0 0.25 0.25 {}
T {matches the P latch load on the clocks} 120 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=Mnlatch_keep_pd l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l190 lab=enn}
C {lab_pin.sym} 920 1830 0 0 {name=l191 lab=nlatch_keep_ptop}
C {lab_pin.sym} 920 1800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1920 0 0 {name=Mnlatch_keep_pc l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l193 lab=nlatch_keep_ptop}
C {lab_pin.sym} 880 1920 0 0 {name=l194 lab=clk_n_b}
C {lab_pin.sym} 920 1950 0 0 {name=l195 lab=nlatch_b}
C {lab_pin.sym} 920 1920 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2040 0 0 {name=Mnlatch_keep_nc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2010 0 0 {name=l197 lab=nlatch_b}
C {lab_pin.sym} 880 2040 0 0 {name=l198 lab=clk_n}
C {lab_pin.sym} 920 2070 0 0 {name=l199 lab=nlatch_keep_nbottom}
C {lab_pin.sym} 920 2040 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2160 0 0 {name=Mnlatch_keep_nd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l201 lab=nlatch_keep_nbottom}
C {lab_pin.sym} 880 2160 0 0 {name=l202 lab=enn}
C {lab_pin.sym} 920 2190 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 920 2160 0 0 {name=l204 lab=vss}
T {keeper, weak} 1020 1760 0 0 0.25 0.25 {}
T {keeper, weak} 1020 1880 0 0 0.25 0.25 {}
T {keeper, weak} 1020 2000 0 0 0.25 0.25 {}
T {keeper, weak} 1020 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=Mnlatch_clear l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l206 lab=rst_n}
C {lab_pin.sym} 1820 1830 0 0 {name=l207 lab=nlatch_b}
C {lab_pin.sym} 1820 1800 0 0 {name=l208 lab=vdd}
T {clears the latch over the keeper} 1920 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1800 0 0 {name=Menn_p l=0.13u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2680 1800 0 0 {name=l210 lab=nlatch_b}
C {lab_pin.sym} 2720 1830 0 0 {name=l211 lab=enn}
C {lab_pin.sym} 2720 1800 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1920 0 0 {name=Menn_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1890 0 0 {name=l213 lab=enn}
C {lab_pin.sym} 2680 1920 0 0 {name=l214 lab=nlatch_b}
C {lab_pin.sym} 2720 1950 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2720 1920 0 0 {name=l216 lab=vss}
T {fanout 1.5 into five gates} 2820 1760 0 0 0.25 0.25 {}
T {fanout 1.5 into five gates} 2820 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1800 0 0 {name=Mgate_p_pa l=0.13u w=6.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3580 1800 0 0 {name=l218 lab=clk_p}
C {lab_pin.sym} 3620 1830 0 0 {name=l219 lab=ap}
C {lab_pin.sym} 3620 1800 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1800 0 0 {name=Mgate_p_pb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 3880 1800 0 0 {name=l222 lab=enp}
C {lab_pin.sym} 3920 1830 0 0 {name=l223 lab=ap}
C {lab_pin.sym} 3920 1800 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1920 0 0 {name=Mgate_p_na l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1890 0 0 {name=l225 lab=ap}
C {lab_pin.sym} 3580 1920 0 0 {name=l226 lab=clk_p}
C {lab_pin.sym} 3620 1950 0 0 {name=l227 lab=gate_p_stack}
C {lab_pin.sym} 3620 1920 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2040 0 0 {name=Mgate_p_nb l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2010 0 0 {name=l229 lab=gate_p_stack}
C {lab_pin.sym} 3580 2040 0 0 {name=l230 lab=enp}
C {lab_pin.sym} 3620 2070 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 3620 2040 0 0 {name=l232 lab=vss}
T {sets the chain's rise against fall} 3720 1760 0 0 0.25 0.25 {}
T {drives 31 um of taper} 4020 1760 0 0 0.25 0.25 {}
T {drives 31 um of taper} 3720 1890 0 0 0.25 0.25 {}
T {drives 31 um of taper} 3720 2010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1800 0 0 {name=Mgate_n_pa l=0.13u w=6.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 4480 1800 0 0 {name=l234 lab=clk_n}
C {lab_pin.sym} 4520 1830 0 0 {name=l235 lab=an}
C {lab_pin.sym} 4520 1800 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1800 0 0 {name=Mgate_n_pb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 4780 1800 0 0 {name=l238 lab=enn}
C {lab_pin.sym} 4820 1830 0 0 {name=l239 lab=an}
C {lab_pin.sym} 4820 1800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1920 0 0 {name=Mgate_n_na l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1890 0 0 {name=l241 lab=an}
C {lab_pin.sym} 4480 1920 0 0 {name=l242 lab=clk_n}
C {lab_pin.sym} 4520 1950 0 0 {name=l243 lab=gate_n_stack}
C {lab_pin.sym} 4520 1920 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2040 0 0 {name=Mgate_n_nb l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2010 0 0 {name=l245 lab=gate_n_stack}
C {lab_pin.sym} 4480 2040 0 0 {name=l246 lab=enn}
C {lab_pin.sym} 4520 2070 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4520 2040 0 0 {name=l248 lab=vss}
T {sets the chain's rise against fall} 4620 1760 0 0 0.25 0.25 {}
T {drives 31 um of taper} 4920 1760 0 0 0.25 0.25 {}
T {drives 31 um of taper} 4620 1890 0 0 0.25 0.25 {}
T {drives 31 um of taper} 4620 2010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mseg_p0_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l250 lab=t0}
C {lab_pin.sym} 20 2430 0 0 {name=l251 lab=sp0_b}
C {lab_pin.sym} 20 2400 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=Mseg_p0_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=l254 lab=seg_on}
C {lab_pin.sym} 320 2430 0 0 {name=l255 lab=sp0_b}
C {lab_pin.sym} 320 2400 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=Mseg_p0_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l257 lab=sp0_b}
C {lab_pin.sym} -20 2520 0 0 {name=l258 lab=t0}
C {lab_pin.sym} 20 2550 0 0 {name=l259 lab=seg_p0_stack}
C {lab_pin.sym} 20 2520 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=Mseg_p0_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l261 lab=seg_p0_stack}
C {lab_pin.sym} -20 2640 0 0 {name=l262 lab=seg_on}
C {lab_pin.sym} 20 2670 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l264 lab=vss}
T {static within a slot} 120 2360 0 0 0.25 0.25 {}
T {static within a slot} 420 2360 0 0 0.25 0.25 {}
T {static within a slot} 120 2490 0 0 0.25 0.25 {}
T {static within a slot} 120 2610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=Mseg_p0_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 880 2400 0 0 {name=l266 lab=sp0_b}
C {lab_pin.sym} 920 2430 0 0 {name=l267 lab=sp0}
C {lab_pin.sym} 920 2400 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2520 0 0 {name=Mseg_p0_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2490 0 0 {name=l269 lab=sp0}
C {lab_pin.sym} 880 2520 0 0 {name=l270 lab=sp0_b}
C {lab_pin.sym} 920 2550 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 920 2520 0 0 {name=l272 lab=vss}
T {drives a small buffer} 1020 2360 0 0 0.25 0.25 {}
T {drives a small buffer} 1020 2490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=Mseg_p1_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1780 2400 0 0 {name=l274 lab=t1}
C {lab_pin.sym} 1820 2430 0 0 {name=l275 lab=sp1_b}
C {lab_pin.sym} 1820 2400 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=Mseg_p1_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2080 2400 0 0 {name=l278 lab=seg_on}
C {lab_pin.sym} 2120 2430 0 0 {name=l279 lab=sp1_b}
C {lab_pin.sym} 2120 2400 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2520 0 0 {name=Mseg_p1_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2490 0 0 {name=l281 lab=sp1_b}
C {lab_pin.sym} 1780 2520 0 0 {name=l282 lab=t1}
C {lab_pin.sym} 1820 2550 0 0 {name=l283 lab=seg_p1_stack}
C {lab_pin.sym} 1820 2520 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2640 0 0 {name=Mseg_p1_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 0 {name=l285 lab=seg_p1_stack}
C {lab_pin.sym} 1780 2640 0 0 {name=l286 lab=seg_on}
C {lab_pin.sym} 1820 2670 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1820 2640 0 0 {name=l288 lab=vss}
T {static within a slot} 1920 2360 0 0 0.25 0.25 {}
T {static within a slot} 2220 2360 0 0 0.25 0.25 {}
T {static within a slot} 1920 2490 0 0 0.25 0.25 {}
T {static within a slot} 1920 2610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2400 0 0 {name=Mseg_p1_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 2680 2400 0 0 {name=l290 lab=sp1_b}
C {lab_pin.sym} 2720 2430 0 0 {name=l291 lab=sp1}
C {lab_pin.sym} 2720 2400 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2520 0 0 {name=Mseg_p1_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2490 0 0 {name=l293 lab=sp1}
C {lab_pin.sym} 2680 2520 0 0 {name=l294 lab=sp1_b}
C {lab_pin.sym} 2720 2550 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2720 2520 0 0 {name=l296 lab=vss}
T {drives a small buffer} 2820 2360 0 0 0.25 0.25 {}
T {drives a small buffer} 2820 2490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2400 0 0 {name=Mseg_p2_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 3580 2400 0 0 {name=l298 lab=t2}
C {lab_pin.sym} 3620 2430 0 0 {name=l299 lab=sp2_b}
C {lab_pin.sym} 3620 2400 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 2400 0 0 {name=Mseg_p2_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 2370 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 3880 2400 0 0 {name=l302 lab=seg_on}
C {lab_pin.sym} 3920 2430 0 0 {name=l303 lab=sp2_b}
C {lab_pin.sym} 3920 2400 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2520 0 0 {name=Mseg_p2_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2490 0 0 {name=l305 lab=sp2_b}
C {lab_pin.sym} 3580 2520 0 0 {name=l306 lab=t2}
C {lab_pin.sym} 3620 2550 0 0 {name=l307 lab=seg_p2_stack}
C {lab_pin.sym} 3620 2520 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2640 0 0 {name=Mseg_p2_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2610 0 0 {name=l309 lab=seg_p2_stack}
C {lab_pin.sym} 3580 2640 0 0 {name=l310 lab=seg_on}
C {lab_pin.sym} 3620 2670 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 3620 2640 0 0 {name=l312 lab=vss}
T {static within a slot} 3720 2360 0 0 0.25 0.25 {}
T {static within a slot} 4020 2360 0 0 0.25 0.25 {}
T {static within a slot} 3720 2490 0 0 0.25 0.25 {}
T {static within a slot} 3720 2610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 2400 0 0 {name=Mseg_p2_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 2370 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 4480 2400 0 0 {name=l314 lab=sp2_b}
C {lab_pin.sym} 4520 2430 0 0 {name=l315 lab=sp2}
C {lab_pin.sym} 4520 2400 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2520 0 0 {name=Mseg_p2_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2490 0 0 {name=l317 lab=sp2}
C {lab_pin.sym} 4480 2520 0 0 {name=l318 lab=sp2_b}
C {lab_pin.sym} 4520 2550 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 4520 2520 0 0 {name=l320 lab=vss}
T {drives a small buffer} 4620 2360 0 0 0.25 0.25 {}
T {drives a small buffer} 4620 2490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mpark_p_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l322 lab=enp}
C {lab_pin.sym} 20 3030 0 0 {name=l323 lab=kp}
C {lab_pin.sym} 20 3000 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=Mpark_p_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l325 lab=kp}
C {lab_pin.sym} -20 3120 0 0 {name=l326 lab=enp}
C {lab_pin.sym} 20 3150 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l328 lab=vss}
T {drives a small buffer} 120 2960 0 0 0.25 0.25 {}
T {drives a small buffer} 120 3090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=Mseg_n0_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 880 3000 0 0 {name=l330 lab=t0}
C {lab_pin.sym} 920 3030 0 0 {name=l331 lab=sn0_b}
C {lab_pin.sym} 920 3000 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mseg_n0_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l334 lab=seg_on}
C {lab_pin.sym} 1220 3030 0 0 {name=l335 lab=sn0_b}
C {lab_pin.sym} 1220 3000 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3120 0 0 {name=Mseg_n0_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3090 0 0 {name=l337 lab=sn0_b}
C {lab_pin.sym} 880 3120 0 0 {name=l338 lab=t0}
C {lab_pin.sym} 920 3150 0 0 {name=l339 lab=seg_n0_stack}
C {lab_pin.sym} 920 3120 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3240 0 0 {name=Mseg_n0_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3210 0 0 {name=l341 lab=seg_n0_stack}
C {lab_pin.sym} 880 3240 0 0 {name=l342 lab=seg_on}
C {lab_pin.sym} 920 3270 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 920 3240 0 0 {name=l344 lab=vss}
T {static within a slot} 1020 2960 0 0 0.25 0.25 {}
T {static within a slot} 1320 2960 0 0 0.25 0.25 {}
T {static within a slot} 1020 3090 0 0 0.25 0.25 {}
T {static within a slot} 1020 3210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=Mseg_n0_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1780 3000 0 0 {name=l346 lab=sn0_b}
C {lab_pin.sym} 1820 3030 0 0 {name=l347 lab=sn0}
C {lab_pin.sym} 1820 3000 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3120 0 0 {name=Mseg_n0_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 0 {name=l349 lab=sn0}
C {lab_pin.sym} 1780 3120 0 0 {name=l350 lab=sn0_b}
C {lab_pin.sym} 1820 3150 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1820 3120 0 0 {name=l352 lab=vss}
T {drives a small buffer} 1920 2960 0 0 0.25 0.25 {}
T {drives a small buffer} 1920 3090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3000 0 0 {name=Mseg_n1_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2970 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 2680 3000 0 0 {name=l354 lab=t1}
C {lab_pin.sym} 2720 3030 0 0 {name=l355 lab=sn1_b}
C {lab_pin.sym} 2720 3000 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3000 0 0 {name=Mseg_n1_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 2980 3000 0 0 {name=l358 lab=seg_on}
C {lab_pin.sym} 3020 3030 0 0 {name=l359 lab=sn1_b}
C {lab_pin.sym} 3020 3000 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3120 0 0 {name=Mseg_n1_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3090 0 0 {name=l361 lab=sn1_b}
C {lab_pin.sym} 2680 3120 0 0 {name=l362 lab=t1}
C {lab_pin.sym} 2720 3150 0 0 {name=l363 lab=seg_n1_stack}
C {lab_pin.sym} 2720 3120 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3240 0 0 {name=Mseg_n1_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3210 0 0 {name=l365 lab=seg_n1_stack}
C {lab_pin.sym} 2680 3240 0 0 {name=l366 lab=seg_on}
C {lab_pin.sym} 2720 3270 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2720 3240 0 0 {name=l368 lab=vss}
T {static within a slot} 2820 2960 0 0 0.25 0.25 {}
T {static within a slot} 3120 2960 0 0 0.25 0.25 {}
T {static within a slot} 2820 3090 0 0 0.25 0.25 {}
T {static within a slot} 2820 3210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3000 0 0 {name=Mseg_n1_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2970 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 3580 3000 0 0 {name=l370 lab=sn1_b}
C {lab_pin.sym} 3620 3030 0 0 {name=l371 lab=sn1}
C {lab_pin.sym} 3620 3000 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3120 0 0 {name=Mseg_n1_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3090 0 0 {name=l373 lab=sn1}
C {lab_pin.sym} 3580 3120 0 0 {name=l374 lab=sn1_b}
C {lab_pin.sym} 3620 3150 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 3620 3120 0 0 {name=l376 lab=vss}
T {drives a small buffer} 3720 2960 0 0 0.25 0.25 {}
T {drives a small buffer} 3720 3090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 3000 0 0 {name=Mseg_n2_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 2970 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 4480 3000 0 0 {name=l378 lab=t2}
C {lab_pin.sym} 4520 3030 0 0 {name=l379 lab=sn2_b}
C {lab_pin.sym} 4520 3000 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 3000 0 0 {name=Mseg_n2_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 2970 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 4780 3000 0 0 {name=l382 lab=seg_on}
C {lab_pin.sym} 4820 3030 0 0 {name=l383 lab=sn2_b}
C {lab_pin.sym} 4820 3000 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 3120 0 0 {name=Mseg_n2_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 3090 0 0 {name=l385 lab=sn2_b}
C {lab_pin.sym} 4480 3120 0 0 {name=l386 lab=t2}
C {lab_pin.sym} 4520 3150 0 0 {name=l387 lab=seg_n2_stack}
C {lab_pin.sym} 4520 3120 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 3240 0 0 {name=Mseg_n2_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 3210 0 0 {name=l389 lab=seg_n2_stack}
C {lab_pin.sym} 4480 3240 0 0 {name=l390 lab=seg_on}
C {lab_pin.sym} 4520 3270 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 4520 3240 0 0 {name=l392 lab=vss}
T {static within a slot} 4620 2960 0 0 0.25 0.25 {}
T {static within a slot} 4920 2960 0 0 0.25 0.25 {}
T {static within a slot} 4620 3090 0 0 0.25 0.25 {}
T {static within a slot} 4620 3210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=Mseg_n2_p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l394 lab=sn2_b}
C {lab_pin.sym} 20 3630 0 0 {name=l395 lab=sn2}
C {lab_pin.sym} 20 3600 0 0 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3720 0 0 {name=Mseg_n2_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 0 {name=l397 lab=sn2}
C {lab_pin.sym} -20 3720 0 0 {name=l398 lab=sn2_b}
C {lab_pin.sym} 20 3750 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 20 3720 0 0 {name=l400 lab=vss}
T {drives a small buffer} 120 3560 0 0 0.25 0.25 {}
T {drives a small buffer} 120 3690 0 0 0.25 0.25 {}
C {capa.sym} 1800 3600 0 0 {name=Cwire_enp m=1 value=5f footprint=1206 device=capacitor}
C {lab_pin.sym} 1800 3570 0 0 {name=l409 lab=enp}
C {lab_pin.sym} 1800 3630 0 0 {name=l410 lab=vss}
T {wire estimate} 1840 3590 0 0 0.25 0.25 {}
C {capa.sym} 2700 3600 0 0 {name=Cwire_enn m=1 value=5f footprint=1206 device=capacitor}
C {lab_pin.sym} 2700 3570 0 0 {name=l411 lab=enn}
C {lab_pin.sym} 2700 3630 0 0 {name=l412 lab=vss}
T {wire estimate} 2740 3590 0 0 0.25 0.25 {}
C {capa.sym} 3600 3600 0 0 {name=Cwire_ap m=1 value=10f footprint=1206 device=capacitor}
C {lab_pin.sym} 3600 3570 0 0 {name=l413 lab=ap}
C {lab_pin.sym} 3600 3630 0 0 {name=l414 lab=vss}
T {wire estimate} 3640 3590 0 0 0.25 0.25 {}
C {capa.sym} 4500 3600 0 0 {name=Cwire_an m=1 value=10f footprint=1206 device=capacitor}
C {lab_pin.sym} 4500 3570 0 0 {name=l415 lab=an}
C {lab_pin.sym} 4500 3630 0 0 {name=l416 lab=vss}
T {wire estimate} 4540 3590 0 0 0.25 0.25 {}
T {N park: released with enP, because the park gate falls about 650 ps after enP at ss_cold} 900 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3600 0 0 {name=Mpark_n_pa l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l1000 lab=vdd}
C {lab_pin.sym} 880 3600 0 0 {name=l1001 lab=enp}
C {lab_pin.sym} 920 3630 0 0 {name=l1002 lab=park_n_stack}
C {lab_pin.sym} 920 3600 0 0 {name=l1003 lab=vdd}
T {stacked pair, twice the inverter it replaces} 1020 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=Mpark_n_pb l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l1004 lab=park_n_stack}
C {lab_pin.sym} 1180 3600 0 0 {name=l1005 lab=enn}
C {lab_pin.sym} 1220 3630 0 0 {name=l1006 lab=kn}
C {lab_pin.sym} 1220 3600 0 0 {name=l1007 lab=vdd}
T {stacked pair, twice the inverter it replaces} 1320 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3720 0 0 {name=Mpark_n_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3690 0 0 {name=l1008 lab=kn}
C {lab_pin.sym} 880 3720 0 0 {name=l1009 lab=enp}
C {lab_pin.sym} 920 3750 0 0 {name=l1010 lab=vss}
C {lab_pin.sym} 920 3720 0 0 {name=l1011 lab=vss}
T {releases the N park with enP, half a cycle early} 1020 3680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3720 0 0 {name=Mpark_n_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3690 0 0 {name=l1012 lab=kn}
C {lab_pin.sym} 1180 3720 0 0 {name=l1013 lab=enn}
C {lab_pin.sym} 1220 3750 0 0 {name=l1014 lab=vss}
C {lab_pin.sym} 1220 3720 0 0 {name=l1015 lab=vss}
T {holds it until enN falls} 1320 3680 0 0 0.25 0.25 {}
T {Trim enable: on from the PWM bit until enN falls, so the segments drive the first cycle} 0 3900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4020 0 0 {name=Msegon_pa l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l1016 lab=vdd}
C {lab_pin.sym} -20 4020 0 0 {name=l1017 lab=pwm}
C {lab_pin.sym} 20 4050 0 0 {name=l1018 lab=segon_s1}
C {lab_pin.sym} 20 4020 0 0 {name=l1019 lab=vdd}
T {three in series, speed is not needed, the enable leads by a slot} 120 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4020 0 0 {name=Msegon_pb l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3990 0 0 {name=l1020 lab=segon_s1}
C {lab_pin.sym} 280 4020 0 0 {name=l1021 lab=enp}
C {lab_pin.sym} 320 4050 0 0 {name=l1022 lab=segon_s2}
C {lab_pin.sym} 320 4020 0 0 {name=l1023 lab=vdd}
T {three in series} 420 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4020 0 0 {name=Msegon_pc l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3990 0 0 {name=l1024 lab=segon_s2}
C {lab_pin.sym} 580 4020 0 0 {name=l1025 lab=enn}
C {lab_pin.sym} 620 4050 0 0 {name=l1026 lab=seg_on_b}
C {lab_pin.sym} 620 4020 0 0 {name=l1027 lab=vdd}
T {three in series} 720 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4140 0 0 {name=Msegon_na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4110 0 0 {name=l1028 lab=seg_on_b}
C {lab_pin.sym} -20 4140 0 0 {name=l1029 lab=pwm}
C {lab_pin.sym} 20 4170 0 0 {name=l1030 lab=vss}
C {lab_pin.sym} 20 4140 0 0 {name=l1031 lab=vss}
T {minimum} 120 4100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4140 0 0 {name=Msegon_nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4110 0 0 {name=l1032 lab=seg_on_b}
C {lab_pin.sym} 280 4140 0 0 {name=l1033 lab=enp}
C {lab_pin.sym} 320 4170 0 0 {name=l1034 lab=vss}
C {lab_pin.sym} 320 4140 0 0 {name=l1035 lab=vss}
T {minimum} 420 4100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4140 0 0 {name=Msegon_nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4110 0 0 {name=l1036 lab=seg_on_b}
C {lab_pin.sym} 580 4140 0 0 {name=l1037 lab=enn}
C {lab_pin.sym} 620 4170 0 0 {name=l1038 lab=vss}
C {lab_pin.sym} 620 4140 0 0 {name=l1039 lab=vss}
T {minimum} 720 4100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4020 0 0 {name=Msegon_ip l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3990 0 0 {name=l1040 lab=vdd}
C {lab_pin.sym} 880 4020 0 0 {name=l1041 lab=seg_on_b}
C {lab_pin.sym} 920 4050 0 0 {name=l1042 lab=seg_on}
C {lab_pin.sym} 920 4020 0 0 {name=l1043 lab=vdd}
T {drives the six segment NAND gates} 1020 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4140 0 0 {name=Msegon_in l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4110 0 0 {name=l1044 lab=seg_on}
C {lab_pin.sym} 880 4140 0 0 {name=l1045 lab=seg_on_b}
C {lab_pin.sym} 920 4170 0 0 {name=l1046 lab=vss}
C {lab_pin.sym} 920 4140 0 0 {name=l1047 lab=vss}
T {drives the six segment NAND gates} 1020 4100 0 0 0.25 0.25 {}
