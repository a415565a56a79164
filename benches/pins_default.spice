* Triad static pins: test mode off, trim code 4 on every way

vtest_en test_en 0 0
vtest_way0 test_way0 0 0
vtest_way1 test_way1 0 0
vtrim0_0 trim0_0 0 0
vtrim0_1 trim0_1 0 0
vtrim0_2 trim0_2 0 {vdd}
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 {vdd}
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 {vdd}
