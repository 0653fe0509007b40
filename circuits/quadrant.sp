* quadrant: 0-degree and 45-degree current-mode adders with calibration arrays

* calibration cell: unit source and steering pair
* A high gate sends the unit to tail_q, a low one lets the switch on the
* fixed level ref take it to tail_i, so the cell needs no inverter.
.subckt quadrant_cell gnd gate ref bias tail_i tail_q
* 28.5 uA, 0.03 of the fixed tail: the pairs' emitter resistance leaves 0.72 of the
* ideal phase slope, so 0.018 gave +/-3.6 degrees; 3% sigma moves a step by 0.03 degree.
* 1.24/1 um (0.62 of the reference) gives 29.6 uA at the 0.45 to 0.65 V that the
* steering pair leaves it at tt, and 27.7 uA at 0.33 to 0.48 V at slow_cold, which
* keeps 5 degrees a side there; 1.14 um gave 27 and 25 uA.
xmu unit bias gnd gnd sg13_lv_nmos w=1.24u l=1u as=0.42p ad=0.42p ps=3.16u pd=3.16u
* 2 x 4 um, q fingers outside the i fingers (ABBA): near weak inversion at 28 uA,
* so 0.2 V of gate difference steers 99.7% at slow_cold
xsq tail_q gate unit gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=9.36u
xsi tail_i ref unit gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.76u pd=4.76u
.ends quadrant_cell

.subckt quadrant vcc vdd_logic gnd ib ap an bp bn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 o0p o0n o45p o45n

* mirror reference: 50 uA at about 0.65 V, gm/ID near 5
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* steering level
* A switch replica sets ref at Vgs + 0.67*(vdd_logic - Vgs), which follows the
* switch threshold. The unit keeps 0.33 V or more when ref steers, and a high code
* bit sits 0.19 V (slow_cold) to 0.29 V (fast_cold) above ref, so under 1% leaks.
* 18 to 30 uA from vdd_logic.
xrref1 vdd_logic ref gnd rppd w=0.5u l=18u
xrref2 ref replica gnd rppd w=0.5u l=36u
xmrep replica replica gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
* 0.2 pF holds ref while code bits switch next to it
xcref ref gnd cap_cmim w=11.5u l=11.5u

* base level about 0.6 V below vcc: 100 uA through 5.4 kOhm
xmlvl lvs ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=1.16p ps=5.74u pd=7.16u
xrlvl vcc lvl gnd rppd w=1u l=20.7u
* 2.4 kOhm and one Vbe leave 1.19 V on the drain at fast_cold 2.7 V, and the Vbe shrinks hot as Vdsat grows
xqlvd lvl lvl lvd gnd npn13G2 Nx=1
xrlvs lvd lvs gnd rppd w=1u l=9u
* keeps the level on vcc at 20 GHz
xclvl lvl vcc cap_cmim w=26u l=26u

* input bases: 4 kOhm each, four quadrants in parallel on each line
xrap lvl ap gnd rppd w=1u l=15.3u
xran lvl an gnd rppd w=1u l=15.3u
xrbp lvl bp gnd rppd w=1u l=15.3u
xrbn lvl bn gnd rppd w=1u l=15.3u

* shared collector feed: 22 Ohm drops 0.1 V at the constant 4.5 mA total,
* which keeps Vce under 1.35 V at 2.7 V
xrsh vcc vq gnd rppd w=10u l=0.58u

* 0-degree adder: both pairs on line a, so it has the 45-degree adder's delay.
* Every pair device is two separate Nx=1 halves (common centroid in the layout);
* together they give Nx=2's 18 Ohm of emitter resistance, linear for 17 mV per side.
xq01pa o0n ap t01 gnd npn13G2 Nx=1
xq01pb o0n ap t01 gnd npn13G2 Nx=1
xq01na o0p an t01 gnd npn13G2 Nx=1
xq01nb o0p an t01 gnd npn13G2 Nx=1
xq02pa o0n ap t02 gnd npn13G2 Nx=1
xq02pb o0n ap t02 gnd npn13G2 Nx=1
xq02na o0p an t02 gnd npn13G2 Nx=1
xq02nb o0p an t02 gnd npn13G2 Nx=1
* R0 = 150 Ohm: 0.18 V drop, about 50 mV per side at the driver inputs
xr0p vq o0p gnd rppd w=4u l=2.06u
xr0n vq o0n gnd rppd w=4u l=2.06u
* R0*C0 = R45*C45: the 0-degree outputs get 0.41 of the 34 fF node capacitance
xc0p o0p gnd cap_cmim w=3.05u l=3.05u
xc0n o0n gnd cap_cmim w=3.05u l=3.05u

* 45-degree adder: I pair on line a, Q pair on line b
xqipa o45n ap ti gnd npn13G2 Nx=1
xqipb o45n ap ti gnd npn13G2 Nx=1
xqina o45p an ti gnd npn13G2 Nx=1
xqinb o45p an ti gnd npn13G2 Nx=1
xqqpa o45n bp tq gnd npn13G2 Nx=1
xqqpb o45n bp tq gnd npn13G2 Nx=1
xqqna o45p bn tq gnd npn13G2 Nx=1
xqqnb o45p bn tq gnd npn13G2 Nx=1
* R45 = R0*sqrt(2) = 212 Ohm equalises the output amplitudes; 0.26 V drop
xr45p vq o45p gnd rppd w=4u l=3.03u
xr45n vq o45n gnd rppd w=4u l=3.03u

* fixed tails: 0.95 mA each (19 x the reference), 38 um2 for 0.4% sigma
xmt01 t01 ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmt02 t02 ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmti ti ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u
xmtq tq ib gnd gnd sg13_lv_nmos w=38u l=1u ng=19 as=5.8p ad=5.51p ps=50.6u pd=48.2u

* 45-degree calibration array: code k puts k units on the Q pair and 12-k on the I pair
xk0 gnd c0 ref ib ti tq quadrant_cell
xk1 gnd c1 ref ib ti tq quadrant_cell
xk2 gnd c2 ref ib ti tq quadrant_cell
xk3 gnd c3 ref ib ti tq quadrant_cell
xk4 gnd c4 ref ib ti tq quadrant_cell
xk5 gnd c5 ref ib ti tq quadrant_cell
xk6 gnd c6 ref ib ti tq quadrant_cell
xk7 gnd c7 ref ib ti tq quadrant_cell
xk8 gnd c8 ref ib ti tq quadrant_cell
xk9 gnd c9 ref ib ti tq quadrant_cell
xk10 gnd c10 ref ib ti tq quadrant_cell
xk11 gnd c11 ref ib ti tq quadrant_cell

* 0-degree array held at mid-scale: the same twelve cells, six tied high and six
* low, so its tails carry the 45-degree adder's currents and switch capacitance
xm0 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm1 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm2 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm3 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm4 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm5 gnd vdd_logic ref ib t02 t01 quadrant_cell
xm6 gnd gnd ref ib t02 t01 quadrant_cell
xm7 gnd gnd ref ib t02 t01 quadrant_cell
xm8 gnd gnd ref ib t02 t01 quadrant_cell
xm9 gnd gnd ref ib t02 t01 quadrant_cell
xm10 gnd gnd ref ib t02 t01 quadrant_cell
xm11 gnd gnd ref ib t02 t01 quadrant_cell

.ends quadrant
