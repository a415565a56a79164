* Triad park bench: one macro with its packages, balun and load

* supplies and drives come from the ports
.subckt park_case vdd_src vpa_src rf_p_src rf_n_src slot_src rst_n code1 code4 out0_p out0_n out1_p out1_n out2_p out2_n
rpkg_vdd vdd_src vdd_pkg 0.05
lpkg_vdd vdd_pkg vdd 0.25n
rpkg_vpa vpa_src vpa_pkg 0.05
lpkg_vpa vpa_pkg vpa 0.25n
rpkg_vss 0 vss_pkg 0.05
lpkg_vss vss_pkg vss 0.25n
rrf_p rf_p_src rf_p 50
rrf_n rf_n_src rf_n 50
rslot slot_src slot_clk 200
xdut rf_p rf_n slot_clk rst_n 0 code1 0 0 code4 0 0 0
+ 0 0 trim_high 0 0 trim_high 0 0 trim_high
+ frame out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss triad
rtrim trim_high vdd 1k
cframe frame vss 20f
xpkg0_p out0_p pin0_p vss package
xpkg0_n out0_n pin0_n vss package
xpkg1_p out1_p pin1_p vss package
xpkg1_n out1_n pin1_n vss package
xpkg2_p out2_p pin2_p vss package
xpkg2_n out2_n pin2_n vss package
xbalun pin0_p pin0_n pin1_p pin1_n pin2_p pin2_n lp ln balun
rload_p lp 0 12.5
rload_n ln 0 12.5
.ends park_case
