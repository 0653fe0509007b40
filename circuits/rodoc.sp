* rodoc: 4x subharmonic downconverter, 81 GHz RF to 1 GHz IF with a 20 GHz LO

.subckt rodoc vcc vdd_logic gnd lo_in rf_p rf_n if_p if_n
+ cal0_0 cal0_1 cal0_2 cal0_3 cal0_4 cal0_5 cal0_6 cal0_7 cal0_8 cal0_9 cal0_10 cal0_11
+ cal1_0 cal1_1 cal1_2 cal1_3 cal1_4 cal1_5 cal1_6 cal1_7 cal1_8 cal1_9 cal1_10 cal1_11
+ cal2_0 cal2_1 cal2_2 cal2_3 cal2_4 cal2_5 cal2_6 cal2_7 cal2_8 cal2_9 cal2_10 cal2_11
+ cal3_0 cal3_1 cal3_2 cal3_3 cal3_4 cal3_5 cal3_6 cal3_7 cal3_8 cal3_9 cal3_10 cal3_11
+ sel0 sel1 swap det_en cmp bias_ok

xlo vcc vdd_logic gnd lo_in
+ cal0_0 cal0_1 cal0_2 cal0_3 cal0_4 cal0_5 cal0_6 cal0_7 cal0_8 cal0_9 cal0_10 cal0_11
+ cal1_0 cal1_1 cal1_2 cal1_3 cal1_4 cal1_5 cal1_6 cal1_7 cal1_8 cal1_9 cal1_10 cal1_11
+ cal2_0 cal2_1 cal2_2 cal2_3 cal2_4 cal2_5 cal2_6 cal2_7 cal2_8 cal2_9 cal2_10 cal2_11
+ cal3_0 cal3_1 cal3_2 cal3_3 cal3_4 cal3_5 cal3_6 cal3_7 cal3_8 cal3_9 cal3_10 cal3_11
+ sel0 sel1 swap det_en cmp bias_ok lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_core ib_if lo_path
xmatch gnd rf_p rf_n rfb_p rfb_n rf_match
xcore vcc gnd ib_core lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 rfb_p rfb_n ifc_p ifc_n shm_core
xif vcc gnd ib_if ifc_p ifc_n if_p if_n if_buffer

* wire loads: RF feed about 60 um, IF feed about 80 um
cw_rfb_p rfb_p gnd 5f
cw_rfb_n rfb_n gnd 5f
cw_ifc_p ifc_p gnd 8f
cw_ifc_n ifc_n gnd 8f
.ends rodoc
