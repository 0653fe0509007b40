* lo_path: LO input to the eight LO transistor bases, with the bias and the detector

.subckt lo_path vcc vdd_logic gnd lo_in
+ cal0_0 cal0_1 cal0_2 cal0_3 cal0_4 cal0_5 cal0_6 cal0_7 cal0_8 cal0_9 cal0_10 cal0_11
+ cal1_0 cal1_1 cal1_2 cal1_3 cal1_4 cal1_5 cal1_6 cal1_7 cal1_8 cal1_9 cal1_10 cal1_11
+ cal2_0 cal2_1 cal2_2 cal2_3 cal2_4 cal2_5 cal2_6 cal2_7 cal2_8 cal2_9 cal2_10 cal2_11
+ cal3_0 cal3_1 cal3_2 cal3_3 cal3_4 cal3_5 cal3_6 cal3_7 cal3_8 cal3_9 cal3_10 cal3_11
+ sel0 sel1 swap det_en cmp bias_ok lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_core ib_if

xbias vcc vdd_logic gnd bias_ok ib_balun ib_ppf ib_q0 ib_q1 ib_q2 ib_q3
+ ib_d0 ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_d6 ib_d7 ib_core ib_if ib_det bias
xbalun vcc gnd ib_balun lo_in bal_p bal_n balun
xppf vcc gnd ib_ppf bal_p bal_n ip in qp qn ppf

* quadrant k: line a = k*90, line b = k*90+90
xq0 vcc vdd_logic gnd ib_q0 ip in qp qn
+ cal0_0 cal0_1 cal0_2 cal0_3 cal0_4 cal0_5 cal0_6 cal0_7 cal0_8 cal0_9 cal0_10 cal0_11
+ a0p a0n a1p a1n quadrant
xq1 vcc vdd_logic gnd ib_q1 qp qn in ip
+ cal1_0 cal1_1 cal1_2 cal1_3 cal1_4 cal1_5 cal1_6 cal1_7 cal1_8 cal1_9 cal1_10 cal1_11
+ a2p a2n a3p a3n quadrant
xq2 vcc vdd_logic gnd ib_q2 in ip qn qp
+ cal2_0 cal2_1 cal2_2 cal2_3 cal2_4 cal2_5 cal2_6 cal2_7 cal2_8 cal2_9 cal2_10 cal2_11
+ a4p a4n a5p a5n quadrant
xq3 vcc vdd_logic gnd ib_q3 qn qp ip in
+ cal3_0 cal3_1 cal3_2 cal3_3 cal3_4 cal3_5 cal3_6 cal3_7 cal3_8 cal3_9 cal3_10 cal3_11
+ a6p a6n a7p a7n quadrant

* one driver a line: line 2k from quadrant k's 0-degree adder, 2k+1 from its 45-degree adder
xd0 vcc gnd ib_d0 a0p a0n lo0 tap0 lo_driver
xd1 vcc gnd ib_d1 a1p a1n lo1 tap1 lo_driver
xd2 vcc gnd ib_d2 a2p a2n lo2 tap2 lo_driver
xd3 vcc gnd ib_d3 a3p a3n lo3 tap3 lo_driver
xd4 vcc gnd ib_d4 a4p a4n lo4 tap4 lo_driver
xd5 vcc gnd ib_d5 a5p a5n lo5 tap5 lo_driver
xd6 vcc gnd ib_d6 a6p a6n lo6 tap6 lo_driver
xd7 vcc gnd ib_d7 a7p a7n lo7 tap7 lo_driver

xdet vcc vdd_logic gnd ib_det tap0 tap2 tap4 tap6 tap1 tap3 tap5 tap7 sel0 sel1 swap det_en cmp detector

* wire loads: ppf lines run past four quadrants, about 150 um each
cw_ip ip gnd 20f
cw_in in gnd 20f
cw_qp qp gnd 20f
cw_qn qn gnd 20f
* adder to driver, about 40 um
cw_a0p a0p gnd 6f
cw_a0n a0n gnd 6f
cw_a1p a1p gnd 6f
cw_a1n a1n gnd 6f
cw_a2p a2p gnd 6f
cw_a2n a2n gnd 6f
cw_a3p a3p gnd 6f
cw_a3n a3n gnd 6f
cw_a4p a4p gnd 6f
cw_a4n a4n gnd 6f
cw_a5p a5p gnd 6f
cw_a5n a5n gnd 6f
cw_a6p a6p gnd 6f
cw_a6n a6n gnd 6f
cw_a7p a7p gnd 6f
cw_a7n a7n gnd 6f
* driver to core and to the detector, about 100 um, equal for all eight lines
cw_lo0 lo0 gnd 12f
cw_tap0 tap0 gnd 12f
cw_lo1 lo1 gnd 12f
cw_tap1 tap1 gnd 12f
cw_lo2 lo2 gnd 12f
cw_tap2 tap2 gnd 12f
cw_lo3 lo3 gnd 12f
cw_tap3 tap3 gnd 12f
cw_lo4 lo4 gnd 12f
cw_tap4 tap4 gnd 12f
cw_lo5 lo5 gnd 12f
cw_tap5 tap5 gnd 12f
cw_lo6 lo6 gnd 12f
cw_tap6 tap6 gnd 12f
cw_lo7 lo7 gnd 12f
cw_tap7 tap7 gnd 12f
cw_bal_p bal_p gnd 5f
cw_bal_n bal_n gnd 5f
.ends lo_path
