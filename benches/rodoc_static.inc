* RODOC static control pins: codes code0..code3, sel and swap from .param

* thermometer codes: code k sets bits 0 to k-1
vcal0_0 cal0_0 0 {code0 > 0 ? vdd_logic : 0}
vcal0_1 cal0_1 0 {code0 > 1 ? vdd_logic : 0}
vcal0_2 cal0_2 0 {code0 > 2 ? vdd_logic : 0}
vcal0_3 cal0_3 0 {code0 > 3 ? vdd_logic : 0}
vcal0_4 cal0_4 0 {code0 > 4 ? vdd_logic : 0}
vcal0_5 cal0_5 0 {code0 > 5 ? vdd_logic : 0}
vcal0_6 cal0_6 0 {code0 > 6 ? vdd_logic : 0}
vcal0_7 cal0_7 0 {code0 > 7 ? vdd_logic : 0}
vcal0_8 cal0_8 0 {code0 > 8 ? vdd_logic : 0}
vcal0_9 cal0_9 0 {code0 > 9 ? vdd_logic : 0}
vcal0_10 cal0_10 0 {code0 > 10 ? vdd_logic : 0}
vcal0_11 cal0_11 0 {code0 > 11 ? vdd_logic : 0}
vcal1_0 cal1_0 0 {code1 > 0 ? vdd_logic : 0}
vcal1_1 cal1_1 0 {code1 > 1 ? vdd_logic : 0}
vcal1_2 cal1_2 0 {code1 > 2 ? vdd_logic : 0}
vcal1_3 cal1_3 0 {code1 > 3 ? vdd_logic : 0}
vcal1_4 cal1_4 0 {code1 > 4 ? vdd_logic : 0}
vcal1_5 cal1_5 0 {code1 > 5 ? vdd_logic : 0}
vcal1_6 cal1_6 0 {code1 > 6 ? vdd_logic : 0}
vcal1_7 cal1_7 0 {code1 > 7 ? vdd_logic : 0}
vcal1_8 cal1_8 0 {code1 > 8 ? vdd_logic : 0}
vcal1_9 cal1_9 0 {code1 > 9 ? vdd_logic : 0}
vcal1_10 cal1_10 0 {code1 > 10 ? vdd_logic : 0}
vcal1_11 cal1_11 0 {code1 > 11 ? vdd_logic : 0}
vcal2_0 cal2_0 0 {code2 > 0 ? vdd_logic : 0}
vcal2_1 cal2_1 0 {code2 > 1 ? vdd_logic : 0}
vcal2_2 cal2_2 0 {code2 > 2 ? vdd_logic : 0}
vcal2_3 cal2_3 0 {code2 > 3 ? vdd_logic : 0}
vcal2_4 cal2_4 0 {code2 > 4 ? vdd_logic : 0}
vcal2_5 cal2_5 0 {code2 > 5 ? vdd_logic : 0}
vcal2_6 cal2_6 0 {code2 > 6 ? vdd_logic : 0}
vcal2_7 cal2_7 0 {code2 > 7 ? vdd_logic : 0}
vcal2_8 cal2_8 0 {code2 > 8 ? vdd_logic : 0}
vcal2_9 cal2_9 0 {code2 > 9 ? vdd_logic : 0}
vcal2_10 cal2_10 0 {code2 > 10 ? vdd_logic : 0}
vcal2_11 cal2_11 0 {code2 > 11 ? vdd_logic : 0}
vcal3_0 cal3_0 0 {code3 > 0 ? vdd_logic : 0}
vcal3_1 cal3_1 0 {code3 > 1 ? vdd_logic : 0}
vcal3_2 cal3_2 0 {code3 > 2 ? vdd_logic : 0}
vcal3_3 cal3_3 0 {code3 > 3 ? vdd_logic : 0}
vcal3_4 cal3_4 0 {code3 > 4 ? vdd_logic : 0}
vcal3_5 cal3_5 0 {code3 > 5 ? vdd_logic : 0}
vcal3_6 cal3_6 0 {code3 > 6 ? vdd_logic : 0}
vcal3_7 cal3_7 0 {code3 > 7 ? vdd_logic : 0}
vcal3_8 cal3_8 0 {code3 > 8 ? vdd_logic : 0}
vcal3_9 cal3_9 0 {code3 > 9 ? vdd_logic : 0}
vcal3_10 cal3_10 0 {code3 > 10 ? vdd_logic : 0}
vcal3_11 cal3_11 0 {code3 > 11 ? vdd_logic : 0}

* detector controls, static here
vsel0 sel0 0 {(sel == 1 || sel == 3) ? vdd_logic : 0}
vsel1 sel1 0 {sel >= 2 ? vdd_logic : 0}
vswap swap 0 {swap * vdd_logic}
