* RODOC test fixture: supplies, 50 Ohm LO and RF sources, 50 Ohm IF loads, code pins
* Decks set flo, frf, prf_dbm and plo_dbm, and drive the code and detector pins.

vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}

* LO: available power plo_dbm from 50 Ohm
vlo lo_src 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(plo_dbm/10))} {flo})
rlo lo_src lo_in 50

* RF: available power prf_dbm from 2 x 50 Ohm, differential
vrfp rfp_src 0 dc 0 sin(0 {sqrt(200e-3*10**(prf_dbm/10))} {frf})
vrfn rfn_src 0 dc 0 sin(0 {-sqrt(200e-3*10**(prf_dbm/10))} {frf})
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* IF: off-chip DC blocks into 50 Ohm
cifp if_p ifl_p 100p
cifn if_n ifl_n 100p
rifp ifl_p 0 50
rifn ifl_n 0 50

xr vcc vdd_logic 0 lo_in rf_p rf_n if_p if_n
+ cal0_0 cal0_1 cal0_2 cal0_3 cal0_4 cal0_5 cal0_6 cal0_7 cal0_8 cal0_9 cal0_10 cal0_11
+ cal1_0 cal1_1 cal1_2 cal1_3 cal1_4 cal1_5 cal1_6 cal1_7 cal1_8 cal1_9 cal1_10 cal1_11
+ cal2_0 cal2_1 cal2_2 cal2_3 cal2_4 cal2_5 cal2_6 cal2_7 cal2_8 cal2_9 cal2_10 cal2_11
+ cal3_0 cal3_1 cal3_2 cal3_3 cal3_4 cal3_5 cal3_6 cal3_7 cal3_8 cal3_9 cal3_10 cal3_11
+ sel0 sel1 swap det_en cmp bias_ok rodoc
* cmp and bias_ok each drive a logic input
ccmp cmp 0 5f
cbok bias_ok 0 5f
