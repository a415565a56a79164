v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=an}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sp0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sp1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sp2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sn0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sn1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sn2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=kp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=kn}
C {opin.sym} -400 400 0 0 {name=p11 lab=dp}
C {opin.sym} -400 440 0 0 {name=p12 lab=dn}
C {opin.sym} -400 480 0 0 {name=p13 lab=ep0}
C {opin.sym} -400 520 0 0 {name=p14 lab=ep1}
C {opin.sym} -400 560 0 0 {name=p15 lab=ep2}
C {opin.sym} -400 600 0 0 {name=p16 lab=en0}
C {opin.sym} -400 640 0 0 {name=p17 lab=en1}
C {opin.sym} -400 680 0 0 {name=p18 lab=en2}
C {opin.sym} -400 720 0 0 {name=p19 lab=hp}
C {opin.sym} -400 760 0 0 {name=p20 lab=hn}
C {iopin.sym} -400 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 840 0 0 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtaper_p1_p l=0.13u w=21u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=taper_p1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mtaper_p1_n l=0.13u w=9.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=taper_p1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {fanout 3.6} 120 -40 0 0 0.25 0.25 {}
T {With the gate's NAND this stage sets the chain's rise against fall. The two are sized so that the bridge} 120 -100 0 0 0.25 0.25 {}
T {output lasts half a period at ss_cold, which takes up the last driver stage's and the bridge's own narrowing} 120 -80 0 0 0.25 0.25 {}
T {there (about 2% of the period), and the chain alone is within 1% of balanced at ff_cold.} 120 -60 0 0 0.25 0.25 {}
T {fanout 3.6} 120 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mtaper_p2_p l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=taper_p1}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=taper_p2}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mtaper_p2_n l=0.13u w=35u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l13 lab=taper_p2}
C {lab_pin.sym} 880 120 0 0 {name=l14 lab=taper_p1}
C {lab_pin.sym} 920 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l16 lab=vss}
T {fanout 3.4} 1020 -40 0 0 0.25 0.25 {}
T {fanout 3.4} 1020 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mtaper_p3_p l=0.13u w=270u ng=108 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=taper_p2}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=Mtaper_p3_n l=0.13u w=116u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 1780 120 0 0 {name=l22 lab=taper_p2}
C {lab_pin.sym} 1820 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l24 lab=vss}
T {drives about 1.8 pF of last stage and segment gates} 1920 -40 0 0 0.25 0.25 {}
T {drives about 1.8 pF of last stage and segment gates} 1920 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=Mtaper_n1_p l=0.13u w=21u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l26 lab=an}
C {lab_pin.sym} 2720 30 0 0 {name=l27 lab=taper_n1}
C {lab_pin.sym} 2720 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=Mtaper_n1_n l=0.13u w=9.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l29 lab=taper_n1}
C {lab_pin.sym} 2680 120 0 0 {name=l30 lab=an}
C {lab_pin.sym} 2720 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2720 120 0 0 {name=l32 lab=vss}
T {fanout 3.6} 2820 -40 0 0 0.25 0.25 {}
T {fanout 3.6} 2820 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=Mtaper_n2_p l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l34 lab=taper_n1}
C {lab_pin.sym} 3620 30 0 0 {name=l35 lab=taper_n2}
C {lab_pin.sym} 3620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 120 0 0 {name=Mtaper_n2_n l=0.13u w=35u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 90 0 0 {name=l37 lab=taper_n2}
C {lab_pin.sym} 3580 120 0 0 {name=l38 lab=taper_n1}
C {lab_pin.sym} 3620 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3620 120 0 0 {name=l40 lab=vss}
T {fanout 3.4} 3720 -40 0 0 0.25 0.25 {}
T {fanout 3.4} 3720 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=Mtaper_n3_p l=0.13u w=270u ng=108 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l42 lab=taper_n2}
C {lab_pin.sym} 4520 30 0 0 {name=l43 lab=dn}
C {lab_pin.sym} 4520 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 120 0 0 {name=Mtaper_n3_n l=0.13u w=116u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 90 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 4480 120 0 0 {name=l46 lab=taper_n2}
C {lab_pin.sym} 4520 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 4520 120 0 0 {name=l48 lab=vss}
T {drives about 1.8 pF of last stage and segment gates} 4620 -40 0 0 0.25 0.25 {}
T {drives about 1.8 pF of last stage and segment gates} 4620 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mseg_p0a_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=sp0}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=seg_p0}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mseg_p0a_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l53 lab=seg_p0}
C {lab_pin.sym} -20 720 0 0 {name=l54 lab=sp0}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l56 lab=vss}
T {fanout 4.4} 120 560 0 0 0.25 0.25 {}
T {fanout 4.4} 120 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mseg_p0b_p l=0.13u w=6.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=seg_p0}
C {lab_pin.sym} 920 630 0 0 {name=l59 lab=ep0}
C {lab_pin.sym} 920 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=Mseg_p0b_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l61 lab=ep0}
C {lab_pin.sym} 880 720 0 0 {name=l62 lab=seg_p0}
C {lab_pin.sym} 920 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 720 0 0 {name=l64 lab=vss}
T {fanout 4.5 into the segment gates} 1020 560 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 1020 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=Mseg_p1a_p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=sp1}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=seg_p1}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=Mseg_p1a_n l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l69 lab=seg_p1}
C {lab_pin.sym} 1780 720 0 0 {name=l70 lab=sp1}
C {lab_pin.sym} 1820 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l72 lab=vss}
T {fanout 4.4} 1920 560 0 0 0.25 0.25 {}
T {fanout 4.4} 1920 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=Mseg_p1b_p l=0.13u w=13.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2680 600 0 0 {name=l74 lab=seg_p1}
C {lab_pin.sym} 2720 630 0 0 {name=l75 lab=ep1}
C {lab_pin.sym} 2720 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 720 0 0 {name=Mseg_p1b_n l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 690 0 0 {name=l77 lab=ep1}
C {lab_pin.sym} 2680 720 0 0 {name=l78 lab=seg_p1}
C {lab_pin.sym} 2720 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2720 720 0 0 {name=l80 lab=vss}
T {fanout 4.5 into the segment gates} 2820 560 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 2820 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=Mseg_p2a_p l=0.13u w=5.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3580 600 0 0 {name=l82 lab=sp2}
C {lab_pin.sym} 3620 630 0 0 {name=l83 lab=seg_p2}
C {lab_pin.sym} 3620 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 720 0 0 {name=Mseg_p2a_n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l85 lab=seg_p2}
C {lab_pin.sym} 3580 720 0 0 {name=l86 lab=sp2}
C {lab_pin.sym} 3620 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3620 720 0 0 {name=l88 lab=vss}
T {fanout 4.4} 3720 560 0 0 0.25 0.25 {}
T {fanout 4.4} 3720 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 600 0 0 {name=Mseg_p2b_p l=0.13u w=24u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 4480 600 0 0 {name=l90 lab=seg_p2}
C {lab_pin.sym} 4520 630 0 0 {name=l91 lab=ep2}
C {lab_pin.sym} 4520 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 720 0 0 {name=Mseg_p2b_n l=0.13u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 690 0 0 {name=l93 lab=ep2}
C {lab_pin.sym} 4480 720 0 0 {name=l94 lab=seg_p2}
C {lab_pin.sym} 4520 750 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 4520 720 0 0 {name=l96 lab=vss}
T {fanout 4.5 into the segment gates} 4620 560 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 4620 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpark_pa_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=kp}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=park_p}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mpark_pa_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l101 lab=park_p}
C {lab_pin.sym} -20 1320 0 0 {name=l102 lab=kp}
C {lab_pin.sym} 20 1350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l104 lab=vss}
T {fanout 4.4} 120 1160 0 0 0.25 0.25 {}
T {fanout 4.4} 120 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mpark_pb_p l=0.13u w=4.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l106 lab=park_p}
C {lab_pin.sym} 920 1230 0 0 {name=l107 lab=hp}
C {lab_pin.sym} 920 1200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=Mpark_pb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l109 lab=hp}
C {lab_pin.sym} 880 1320 0 0 {name=l110 lab=park_p}
C {lab_pin.sym} 920 1350 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 1320 0 0 {name=l112 lab=vss}
T {fanout 2 into the park inverter} 1020 1160 0 0 0.25 0.25 {}
T {fanout 2 into the park inverter} 1020 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Mseg_n0a_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l114 lab=sn0}
C {lab_pin.sym} 1820 1230 0 0 {name=l115 lab=seg_n0}
C {lab_pin.sym} 1820 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=Mseg_n0a_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l117 lab=seg_n0}
C {lab_pin.sym} 1780 1320 0 0 {name=l118 lab=sn0}
C {lab_pin.sym} 1820 1350 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 1320 0 0 {name=l120 lab=vss}
T {fanout 4.4} 1920 1160 0 0 0.25 0.25 {}
T {fanout 4.4} 1920 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=Mseg_n0b_p l=0.13u w=6.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2680 1200 0 0 {name=l122 lab=seg_n0}
C {lab_pin.sym} 2720 1230 0 0 {name=l123 lab=en0}
C {lab_pin.sym} 2720 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1320 0 0 {name=Mseg_n0b_n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1290 0 0 {name=l125 lab=en0}
C {lab_pin.sym} 2680 1320 0 0 {name=l126 lab=seg_n0}
C {lab_pin.sym} 2720 1350 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2720 1320 0 0 {name=l128 lab=vss}
T {fanout 4.5 into the segment gates} 2820 1160 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 2820 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=Mseg_n1a_p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3580 1200 0 0 {name=l130 lab=sn1}
C {lab_pin.sym} 3620 1230 0 0 {name=l131 lab=seg_n1}
C {lab_pin.sym} 3620 1200 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1320 0 0 {name=Mseg_n1a_n l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 0 {name=l133 lab=seg_n1}
C {lab_pin.sym} 3580 1320 0 0 {name=l134 lab=sn1}
C {lab_pin.sym} 3620 1350 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3620 1320 0 0 {name=l136 lab=vss}
T {fanout 4.4} 3720 1160 0 0 0.25 0.25 {}
T {fanout 4.4} 3720 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1200 0 0 {name=Mseg_n1b_p l=0.13u w=13.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4480 1200 0 0 {name=l138 lab=seg_n1}
C {lab_pin.sym} 4520 1230 0 0 {name=l139 lab=en1}
C {lab_pin.sym} 4520 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1320 0 0 {name=Mseg_n1b_n l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1290 0 0 {name=l141 lab=en1}
C {lab_pin.sym} 4480 1320 0 0 {name=l142 lab=seg_n1}
C {lab_pin.sym} 4520 1350 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 4520 1320 0 0 {name=l144 lab=vss}
T {fanout 4.5 into the segment gates} 4620 1160 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 4620 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mseg_n2a_p l=0.13u w=5.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=sn2}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=seg_n2}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=Mseg_n2a_n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l149 lab=seg_n2}
C {lab_pin.sym} -20 1920 0 0 {name=l150 lab=sn2}
C {lab_pin.sym} 20 1950 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l152 lab=vss}
T {fanout 4.4} 120 1760 0 0 0.25 0.25 {}
T {fanout 4.4} 120 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=Mseg_n2b_p l=0.13u w=24u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l154 lab=seg_n2}
C {lab_pin.sym} 920 1830 0 0 {name=l155 lab=en2}
C {lab_pin.sym} 920 1800 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1920 0 0 {name=Mseg_n2b_n l=0.13u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l157 lab=en2}
C {lab_pin.sym} 880 1920 0 0 {name=l158 lab=seg_n2}
C {lab_pin.sym} 920 1950 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 1920 0 0 {name=l160 lab=vss}
T {fanout 4.5 into the segment gates} 1020 1760 0 0 0.25 0.25 {}
T {fanout 4.5 into the segment gates} 1020 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=Mpark_na_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1780 1800 0 0 {name=l162 lab=kn}
C {lab_pin.sym} 1820 1830 0 0 {name=l163 lab=park_n}
C {lab_pin.sym} 1820 1800 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=Mpark_na_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l165 lab=park_n}
C {lab_pin.sym} 1780 1920 0 0 {name=l166 lab=kn}
C {lab_pin.sym} 1820 1950 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1920 0 0 {name=l168 lab=vss}
T {fanout 4.4} 1920 1760 0 0 0.25 0.25 {}
T {fanout 4.4} 1920 1890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1800 0 0 {name=Mpark_nb_p l=0.13u w=4.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2680 1800 0 0 {name=l170 lab=park_n}
C {lab_pin.sym} 2720 1830 0 0 {name=l171 lab=hn}
C {lab_pin.sym} 2720 1800 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1920 0 0 {name=Mpark_nb_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1890 0 0 {name=l173 lab=hn}
C {lab_pin.sym} 2680 1920 0 0 {name=l174 lab=park_n}
C {lab_pin.sym} 2720 1950 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2720 1920 0 0 {name=l176 lab=vss}
T {fanout 2 into the park inverter} 2820 1760 0 0 0.25 0.25 {}
T {fanout 2 into the park inverter} 2820 1890 0 0 0.25 0.25 {}
C {capa.sym} 3600 1800 0 0 {name=Cwire_taper_p2 m=1 value=10f footprint=1206 device=capacitor}
C {lab_pin.sym} 3600 1770 0 0 {name=l177 lab=taper_p2}
C {lab_pin.sym} 3600 1830 0 0 {name=l178 lab=vss}
T {wire estimate across the last stage} 3640 1790 0 0 0.25 0.25 {}
C {capa.sym} 4500 1800 0 0 {name=Cwire_taper_n2 m=1 value=10f footprint=1206 device=capacitor}
C {lab_pin.sym} 4500 1770 0 0 {name=l179 lab=taper_n2}
C {lab_pin.sym} 4500 1830 0 0 {name=l180 lab=vss}
T {wire estimate across the last stage} 4540 1790 0 0 0.25 0.25 {}
