* ppf: two-stage RC polyphase filter with input and output followers
.subckt ppf vcc gnd ib inp inn ip in qp qn

* bias
xmdiode ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 kohm at 50 uA, level 50 mV below vcc
xrlevel vcc level gnd rppd w=1u l=3.6u
* two Vbe keep the lv sink drain below 1.32 V at fast_cold
xqlevel1 level level level1 gnd npn13G2 Nx=1
xqlevel2 level1 level1 level2 gnd npn13G2 Nx=1
xmlevel level2 ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input couplers and followers
* 216 fF against 5 kohm, corner near 150 MHz
xcinp base_p inp cap_cmim w=12u l=12u
xcinn base_n inn cap_cmim w=12u l=12u
xrbasep level base_p gnd rppd w=1u l=19.1u
xrbasen level base_n gnd rppd w=1u l=19.1u
* 1.5 mA, Nx=2 for a lower base resistance into the filter
xqinp vcc base_p follower_p gnd npn13G2 Nx=2
xqinn vcc base_n follower_n gnd npn13G2 Nx=2
* The follower emitters sit near 1.56 V at tt. This 500 ohm drop keeps the lv sinks
* below 1.32 V at fast_cold and isolates their drain capacitance from the filter.
xrsinkp follower_p sink_p gnd rppd w=2u l=3.588u
xrsinkn follower_n sink_n gnd rppd w=2u l=3.588u
xmsinkp sink_p ib gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xmsinkn sink_n ib gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u

* stage 1
* 400 ohm and 22.4 fF, pole at 17.8 GHz. At 250 ohm the follower current swing
* shifts the poles at 0 dBm and adds 0.25 deg of quadrature error.
xr10 follower_p stage1_0 gnd rppd w=4u l=5.893u
xr11 follower_p stage1_1 gnd rppd w=4u l=5.893u
xr12 follower_n stage1_2 gnd rppd w=4u l=5.893u
xr13 follower_n stage1_3 gnd rppd w=4u l=5.893u
xc10 stage1_0 follower_p cap_cmim w=3.807u l=3.807u
xc11 stage1_1 follower_n cap_cmim w=3.807u l=3.807u
xc12 stage1_2 follower_n cap_cmim w=3.807u l=3.807u
xc13 stage1_3 follower_p cap_cmim w=3.807u l=3.807u

* stage 2
* 500 ohm and 14.3 fF, pole at 22.2 GHz
* The poles sit closer than a 16.5/24 GHz pair, which would leave 0.9 deg of quadrature error.
xr20 stage1_0 stage2_0 gnd rppd w=4u l=7.434u
xr21 stage1_1 stage2_1 gnd rppd w=4u l=7.434u
xr22 stage1_2 stage2_2 gnd rppd w=4u l=7.434u
xr23 stage1_3 stage2_3 gnd rppd w=4u l=7.434u
xc20 stage2_0 stage1_1 cap_cmim w=3.039u l=3.039u
xc21 stage2_1 stage1_2 cap_cmim w=3.039u l=3.039u
xc22 stage2_2 stage1_3 cap_cmim w=3.039u l=3.039u
xc23 stage2_3 stage1_0 cap_cmim w=3.039u l=3.039u

* output followers
* Collectors hang one Vbe below vcc to keep Vce near 1 V at fast_cold.
* The quadrature currents cancel on this rail at the fundamental. 4.8 mA, Nx=4.
xqrail vcc vcc rail gnd npn13G2 Nx=4
xcrail rail gnd cap_cmim w=25u l=25u
* 1.2 mA, Nx=2; each drives 486 fF into about 240 fF of Nx=2 adder bases, 0.45 mA peak
xqout0 rail stage2_0 out0 gnd npn13G2 Nx=2
xqout1 rail stage2_1 out1 gnd npn13G2 Nx=2
xqout2 rail stage2_2 out2 gnd npn13G2 Nx=2
xqout3 rail stage2_3 out3 gnd npn13G2 Nx=2
xmout0 out0 ib gnd gnd sg13_lv_nmos w=48u l=1u ng=24 as=9.6p ad=9.12p ps=61.2u pd=57.1u
xmout1 out1 ib gnd gnd sg13_lv_nmos w=48u l=1u ng=24 as=9.6p ad=9.12p ps=61.2u pd=57.1u
xmout2 out2 ib gnd gnd sg13_lv_nmos w=48u l=1u ng=24 as=9.6p ad=9.12p ps=61.2u pd=57.1u
xmout3 out3 ib gnd gnd sg13_lv_nmos w=48u l=1u ng=24 as=9.6p ad=9.12p ps=61.2u pd=57.1u

* output couplers
xcout0 ip out0 cap_cmim w=18u l=18u
xcout1 qp out1 cap_cmim w=18u l=18u
xcout2 in out2 cap_cmim w=18u l=18u
xcout3 qn out3 cap_cmim w=18u l=18u

* wire loads
cw_inp inp gnd 24.8f
cw_inn inn gnd 24.8f
cw_base_p base_p gnd 3f
cw_base_n base_n gnd 3f
cw_follower_p follower_p gnd 7.5f
cw_follower_n follower_n gnd 7.5f
cw_stage1_0 stage1_0 gnd 4.4f
cw_stage1_1 stage1_1 gnd 4.4f
cw_stage1_2 stage1_2 gnd 4.4f
cw_stage1_3 stage1_3 gnd 4.4f
cw_stage2_0 stage2_0 gnd 3f
cw_stage2_1 stage2_1 gnd 3f
cw_stage2_2 stage2_2 gnd 3f
cw_stage2_3 stage2_3 gnd 3f
cw_out0 out0 gnd 50.9f
cw_out1 out1 gnd 50.9f
cw_out2 out2 gnd 50.9f
cw_out3 out3 gnd 50.9f
cw_ip ip gnd 2f
cw_qp qp gnd 2f
cw_in in gnd 2f
cw_qn qn gnd 2f
.ends ppf
