* Triad bench harness: supplies, carrier, slot clock, package, balun and load

.include benches/balun.spice
.include benches/package.spice

* supplies and ground through the package
vvdd vdd_src 0 {vdd}
rpkg_vdd vdd_src vdd_pkg 0.05
lpkg_vdd vdd_pkg vdd 0.25n
vvpa vpa_src 0 {vpa}
rpkg_vpa vpa_src vpa_pkg 0.05
lpkg_vpa vpa_pkg vpa 0.25n
rpkg_vss 0 vss_pkg 0.05
lpkg_vss vss_pkg vss 0.25n

* carrier, 0.6 V peak-to-peak each side through 50 ohm, rising at multiples of 500 ps
vrf_p rf_p_src 0 sin(0 0.3 2g 0 0 0)
rrf_p rf_p_src rf_p 50
vrf_n rf_n_src 0 sin(0 -0.3 2g 0 0 0)
rrf_n rf_n_src rf_n 50

* slot clock through 200 ohm, rising with the carrier at even nanoseconds
* It starts high so that a falling edge reaches the encoder while reset is low.
.param slot_shift=0
vslot slot_src 0 pulse({vdd} 0 {0.975e-9 + slot_shift} 50p 50p 950p 2n)
rslot slot_src slot_clk 200

xdut rf_p rf_n slot_clk rst_n code0 code1 code2 code3 code4 test_en test_way0 test_way1
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ frame out0_p out0_n out1_p out1_n out2_p out2_n vdd vpa vss triad

* frame output load
cframe frame vss 20f

* package of each output pin
xpkg0_p out0_p pin0_p vss package
xpkg0_n out0_n pin0_n vss package
xpkg1_p out1_p pin1_p vss package
xpkg1_n out1_n pin1_n vss package
xpkg2_p out2_p pin2_p vss package
xpkg2_n out2_n pin2_n vss package

* balun and 25 ohm differential load
xbalun pin0_p pin0_n pin1_p pin1_n pin2_p pin2_n lp ln balun
rload_p lp 0 12.5
rload_n ln 0 12.5
