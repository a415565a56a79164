v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=rf_n}
C {opin.sym} -300 -200 0 0 {name=p3 lab=clk_p}
C {opin.sym} -300 -150 0 0 {name=p4 lab=clk_n}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
T {Carrier side rf_p squared onto clk_n} -400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=gate_p}
T {386 fF, over 90% of the} -120 60 0 0 0.2 0.2 {}
T {carrier reaches the gate} -120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 0 0 0 {name=R1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 sig_type=std_logic lab=inv_p}
C {lab_pin.sym} 250 30 0 1 {name=l4 sig_type=std_logic lab=gate_p}
T {23 kohm, bias loop} 160 60 0 0 0.2 0.2 {}
T {crosses 0 dB near 150 MHz} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M11 l=0.13u w=13.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l5 sig_type=std_logic lab=inv_p}
C {lab_pin.sym} 480 -100 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 520 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.2 x nmos, trip near vdd/2} 590 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M12 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l9 sig_type=std_logic lab=inv_p}
C {lab_pin.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 520 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 um, near full swing at ss_cold} 590 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M13 l=0.13u w=17.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l13 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 880 -100 0 0 {name=l14 sig_type=std_logic lab=inv_p}
C {lab_pin.sym} 920 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fingers as in stage 1} 990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l17 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 880 100 0 0 {name=l18 sig_type=std_logic lab=inv_p}
C {lab_pin.sym} 920 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fanout 1.3, trip matched to stage 1} 990 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=0.13u w=44u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l21 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1280 -100 0 0 {name=l22 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1320 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {P/N 1.83, equal edges into the load} 1390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M16 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l25 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1280 100 0 0 {name=l26 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {three gates, 58 um and 60 fF} 1390 90 0 0 0.2 0.2 {}
T {Carrier side rf_n squared onto clk_p} -400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l29 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 0 730 0 1 {name=l30 sig_type=std_logic lab=gate_n}
T {386 fF, over 90% of the} -120 760 0 0 0.2 0.2 {}
T {carrier reaches the gate} -120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 700 0 0 {name=R2 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 670 0 0 {name=l31 sig_type=std_logic lab=inv_n}
C {lab_pin.sym} 250 730 0 1 {name=l32 sig_type=std_logic lab=gate_n}
T {23 kohm, bias loop} 160 760 0 0 0.2 0.2 {}
T {crosses 0 dB near 150 MHz} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M21 l=0.13u w=13.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l33 sig_type=std_logic lab=inv_n}
C {lab_pin.sym} 480 600 0 0 {name=l34 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 520 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2.2 x nmos, trip near vdd/2} 590 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M22 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l37 sig_type=std_logic lab=inv_n}
C {lab_pin.sym} 480 800 0 0 {name=l38 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 520 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {6 um, near full swing at ss_cold} 590 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M23 l=0.13u w=17.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l41 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 880 600 0 0 {name=l42 sig_type=std_logic lab=inv_n}
C {lab_pin.sym} 920 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {fingers as in stage 1} 990 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l45 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 880 800 0 0 {name=l46 sig_type=std_logic lab=inv_n}
C {lab_pin.sym} 920 830 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {fanout 1.3, trip matched to stage 1} 990 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M25 l=0.13u w=44u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l49 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1280 600 0 0 {name=l50 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1320 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {P/N 1.83, equal edges into the load} 1390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M26 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l53 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1280 800 0 0 {name=l54 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1320 830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {three gates, 58 um and 60 fF} 1390 790 0 0 0.2 0.2 {}
T {Cross coupling between the clocks} -400 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M31 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l57 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 480 1200 0 0 {name=l58 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 520 1170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {weak, 1/40 of the output driver} 590 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l61 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 480 1400 0 0 {name=l62 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 520 1430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {holds the clocks complementary} 590 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M33 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l65 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 880 1200 0 0 {name=l66 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 920 1170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak, 1/40 of the output driver} 990 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l69 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 880 1400 0 0 {name=l70 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 920 1430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {holds the clocks complementary} 990 1390 0 0 0.2 0.2 {}
T {Cross coupling between the buffers} 1100 1060 0 0 0.2 0.2 {}
T {Three quarters of the buffer, so the buffers switch on the difference of the two sides} 1100 1090 0 0 0.2 0.2 {}
T {and a supply step that moves both sides alike leaves the clocks' duty alone} 1100 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M41 l=0.13u w=13.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l73 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1280 1200 0 0 {name=l74 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1320 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=M42 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l77 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1280 1400 0 0 {name=l78 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1320 1430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=M43 l=0.13u w=13.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 1 {name=l81 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1680 1200 0 0 {name=l82 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1720 1170 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=M44 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l85 sig_type=std_logic lab=buf_p}
C {lab_pin.sym} 1680 1400 0 0 {name=l86 sig_type=std_logic lab=buf_n}
C {lab_pin.sym} 1720 1430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l88 sig_type=std_logic lab=vss}
