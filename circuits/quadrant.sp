* quadrant: 0-degree and 45-degree current-mode adders with calibration arrays
* Quadrant k takes line k*90 on (ap, an) and line k*90+90 on (bp, bn), and gives
* line 2k on (o0p, o0n) and line 2k+1 on (o45p, o45n). Code c0..c11 is a thermometer
* code: a high bit steers its unit current from the I pair to the Q pair.

.subckt quadrant vcc vdd_logic gnd ib ap an bp bn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 o0p o0n o45p o45n

* one calibration cell: unit source and complementary steering switches
.subckt quadrant_cell vdd_logic gnd gate bias tail_i tail_q
* 28.5 uA, 0.03 of the fixed tail: the pairs' emitter resistance leaves 0.72 of the
* ideal phase slope, so 0.018 gave +/-3.6 degrees; 3% sigma moves a step by 0.03 degree
xmu unit bias gnd gnd sg13_lv_nmos w=1.14u l=1u as=0.33p ad=0.33p ps=2.86u pd=2.86u
* switches sit about 0.45 V below the pair emitters, so the unit source keeps 0.4 V at slow_cold
xsq tail_q gate unit gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsi tail_i gateb unit gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* code inverter on vdd_logic
xip gateb gate vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.78u pd=1.78u
xin gateb gate gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u
cw_unit unit gnd 1f
cw_gateb gateb gnd 0.5f
.ends quadrant_cell

* mirror reference: 50 uA at about 0.65 V, gm/ID near 5
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* base level 0.55 V below vcc: 100 uA through 5.4 kOhm
xmlvl lvl ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=1.16p ps=5.74u pd=7.16u
xrlvl vcc lvl gnd rppd w=1u l=20.7u
* keeps the level on vcc at 20 GHz
xclvl lvl vcc cap_cmim w=26u l=26u
cw_lvl lvl gnd 5f

* input bases: 4 kOhm each, four quadrants in parallel on each line
xrap lvl ap gnd rppd w=1u l=15.3u
xran lvl an gnd rppd w=1u l=15.3u
xrbp lvl bp gnd rppd w=1u l=15.3u
xrbn lvl bn gnd rppd w=1u l=15.3u

* shared collector feed: 22 Ohm drops 0.1 V at the constant 4.5 mA total,
* which keeps Vce under 1.35 V at 2.7 V
xrsh vcc vq gnd rppd w=10u l=0.58u
cw_vq vq gnd 5f

* 0-degree adder: both pairs on line a, so it has the 45-degree adder's delay
* Nx=2 at 0.56 mA: linear for 17 mV per side; Nx=1 has 36 Ohm of emitter
* resistance, which costs a third of the gain
xq01p o0n ap t01 gnd npn13G2 Nx=2
xq01n o0p an t01 gnd npn13G2 Nx=2
xq02p o0n ap t02 gnd npn13G2 Nx=2
xq02n o0p an t02 gnd npn13G2 Nx=2
* R0 = 150 Ohm: 0.18 V drop, about 50 mV per side at the driver inputs
xr0p vq o0p gnd rppd w=4u l=2.06u
xr0n vq o0n gnd rppd w=4u l=2.06u
* R0*C0 = R45*C45: the 0-degree outputs get 0.41 of the 34 fF node capacitance
xc0p o0p gnd cap_cmim w=3.05u l=3.05u
xc0n o0n gnd cap_cmim w=3.05u l=3.05u

* 45-degree adder: I pair on line a, Q pair on line b
xqip o45n ap ti gnd npn13G2 Nx=2
xqin o45p an ti gnd npn13G2 Nx=2
xqqp o45n bp tq gnd npn13G2 Nx=2
xqqn o45p bn tq gnd npn13G2 Nx=2
* R45 = R0*sqrt(2) = 212 Ohm equalises the output amplitudes; 0.26 V drop
xr45p vq o45p gnd rppd w=4u l=3.03u
xr45n vq o45n gnd rppd w=4u l=3.03u

* fixed tails: 0.95 mA each (19 x the reference), 38 um2 for 0.4% sigma
xmt01 t01 ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmt02 t02 ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmti ti ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmtq tq ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u

* 45-degree calibration array: code k puts k units on the Q pair and 12-k on the I pair
xk0 vdd_logic gnd c0 ib ti tq quadrant_cell
xk1 vdd_logic gnd c1 ib ti tq quadrant_cell
xk2 vdd_logic gnd c2 ib ti tq quadrant_cell
xk3 vdd_logic gnd c3 ib ti tq quadrant_cell
xk4 vdd_logic gnd c4 ib ti tq quadrant_cell
xk5 vdd_logic gnd c5 ib ti tq quadrant_cell
xk6 vdd_logic gnd c6 ib ti tq quadrant_cell
xk7 vdd_logic gnd c7 ib ti tq quadrant_cell
xk8 vdd_logic gnd c8 ib ti tq quadrant_cell
xk9 vdd_logic gnd c9 ib ti tq quadrant_cell
xk10 vdd_logic gnd c10 ib ti tq quadrant_cell
xk11 vdd_logic gnd c11 ib ti tq quadrant_cell

* 0-degree array at mid-scale: six units on each pair, built as one source a pair.
* Its tails see the same currents as the 45-degree adder's at mid-scale; the array's
* switch capacitance on the tails is kept as cw_t01 and cw_t02.
xmm01 t01 ib gnd gnd sg13_lv_nmos w=6.84u l=1u ng=6 as=1.38p ad=1.32p ps=11.8u pd=11.1u
xmm02 t02 ib gnd gnd sg13_lv_nmos w=6.84u l=1u ng=6 as=1.38p ad=1.32p ps=11.8u pd=11.1u

* wire loads
cw_o0p o0p gnd 4f
cw_o0n o0n gnd 4f
cw_o45p o45p gnd 4f
cw_o45n o45n gnd 4f
cw_ap ap gnd 3f
cw_an an gnd 3f
cw_bp bp gnd 3f
cw_bn bn gnd 3f
cw_t01 t01 gnd 16f
cw_t02 t02 gnd 16f
cw_ti ti gnd 6f
cw_tq tq gnd 6f
.ends quadrant
