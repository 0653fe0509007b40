* detector: phase-balance detector of the calibration search

.subckt detector vcc vdd_logic gnd ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp

* logic cells on vdd_logic
.subckt detector_inv vdd_logic gnd a y
xp y a vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_y y gnd 1f
.ends detector_inv

* switch gate drivers, each on eight 24 um gates, about 0.5 pF
.subckt detector_inv16 vdd_logic gnd a y
xp y a vdd_logic vdd_logic sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
xn y a gnd gnd sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
cw_y y gnd 10f
.ends detector_inv16

* predriver, on one driver and one predriver
.subckt detector_inv4 vdd_logic gnd a y
xp y a vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xn y a gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_y y gnd 2f
.ends detector_inv4

.subckt detector_nor2 vdd_logic gnd a b y
xpa m a vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpb y b m vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_y y gnd 1f
.ends detector_nor2

* Chopped Gilbert cell, always on: quad on q against the level qr, and a straight
* and a crossed lower pair on l against lr. sw_b steers the tail into the straight
* pair and sw into the crossed one, which inverts the product while the quad and
* its loads stay as they are. With the straight pair, op takes the current while
* both lines are on the same side of their levels.
.subckt detector_cell vdd_logic gnd nb sw sw_b q qr l lr op on
xq1 op q ep gnd npn13G2 Nx=1
xq2 on qr ep gnd npn13G2 Nx=1
xq3 on q em gnd npn13G2 Nx=1
xq4 op qr em gnd npn13G2 Nx=1
* straight lower pair in two halves a side
xq5a ep l ts gnd npn13G2 Nx=1
xq5b ep l ts gnd npn13G2 Nx=1
xq6a em lr ts gnd npn13G2 Nx=1
xq6b em lr ts gnd npn13G2 Nx=1
* crossed lower pair in two halves a side
xq7a ep lr tx gnd npn13G2 Nx=1
xq7b ep lr tx gnd npn13G2 Nx=1
xq8a em l tx gnd npn13G2 Nx=1
xq8b em l tx gnd npn13G2 Nx=1
* 0.3 mA, 6 x the reference; 48 um x 1 um, because a tail difference between
* the two cells of a quadrant moves their balance
xmt t nb gnd gnd sg13_lv_nmos w=48u l=1u ng=24 as=11.7p ad=11.5p ps=15.7u pd=11.5u
* Tail steering. The tail mirror sits at the knee of its curve at slow_cold, and
* 24 um keeps the drop to 23 mV there with the gate at 1.08 V (10 um cost the
* tail 1.6 % of its current).
xms ts sw_b t gnd sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
xmx tx sw t gnd sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
* 10 uA keeps the idle lower pair biased. Left to float, its emitters would
* peak-detect the line to about 1.4 V at fast_cold, past the idle switch's 1.32 V.
* The bleed adds equally to both sides of the product and leaves the slope alone.
xmbs bs nb gnd gnd sg13_lv_nmos w=1.6u l=1u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbx bx nb gnd gnd sg13_lv_nmos w=1.6u l=1u as=0.464p ad=0.464p ps=3.78u pd=3.78u
* A switch gate that rises kicks its tail up to 1.36 V at 2.7 V before the
* channel forms. Cascodes with their gates on vdd_logic keep the bleeds below it.
xkbs ts vdd_logic bs gnd sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xkbx tx vdd_logic bx gnd sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
cw_bs bs gnd 1f
cw_bx bx gnd 1f
cw_ep ep gnd 3f
cw_em em gnd 3f
cw_t t gnd 2f
cw_ts ts gnd 3f
cw_tx tx gnd 3f
.ends detector_cell

* product mux: one pair of a quadrant, 2 + 2 devices
.subckt detector_pair gnd ip in cp cn e
xqpa cp ip e gnd npn13G2 Nx=1
xqpb cp ip e gnd npn13G2 Nx=1
xqna cn in e gnd npn13G2 Nx=1
xqnb cn in e gnd npn13G2 Nx=1
cw_e e gnd 2f
.ends detector_pair

* mirror reference: 50 uA at 6.25 uA/um
xmref ib ib gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.92p ps=6.12u pd=1.92u
xcib ib gnd cap_cmim w=14u l=14u
cw_ib ib gnd 5f

* gated copy for everything past the cells
xmen ib det_en nbs gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdis nbs den_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_nbs nbs gnd 3f

* cell levels
* qlvl sits a PTAT 0.35 V below vcc, llvl a further 0.9 Vbe. That leaves both pairs
* of a cell about 0.1 V of forward Vbc at DC and the cell tails about 0.4 V at
* slow_cold.
xrd vcc qlvl gnd rppd w=1u l=26.9u
xqd qlvl qlvl lvx gnd npn13G2 Nx=1
xra qlvl llvl gnd rppd w=0.5u l=66.1u
xrb llvl lvx gnd rppd w=0.5u l=7.15u
* 10 kOhm keeps the sink under 1.3 V at 2.7 V
xrs lvx lvs gnd rppd w=0.5u l=19.2u
xmlv lvs ib gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.92p ps=6.12u pd=1.92u
xcq qlvl vcc cap_cmim w=26u l=26u
xcl llvl vcc cap_cmim w=26u l=26u
cw_qlvl qlvl gnd 5f
cw_llvl llvl gnd 5f
cw_lvx lvx gnd 2f
cw_lvs lvs gnd 2f

* Tap couplers: 60 fF against about 17 fF of port, so a line carries two ports
* of about 13 fF. Every line drives one quad port and one lower port.
xcqa0 z0 qa0 cap_cmim w=6.3u l=6.3u
xcqa1 z1 qa1 cap_cmim w=6.3u l=6.3u
xcqa2 z2 qa2 cap_cmim w=6.3u l=6.3u
xcqa3 z3 qa3 cap_cmim w=6.3u l=6.3u
xcla0 f0 la0 cap_cmim w=6.3u l=6.3u
xcla1 f1 la1 cap_cmim w=6.3u l=6.3u
xcla2 f2 la2 cap_cmim w=6.3u l=6.3u
xcla3 f3 la3 cap_cmim w=6.3u l=6.3u
xcqb0 f0 qb0 cap_cmim w=6.3u l=6.3u
xcqb1 f1 qb1 cap_cmim w=6.3u l=6.3u
xcqb2 f2 qb2 cap_cmim w=6.3u l=6.3u
xcqb3 f3 qb3 cap_cmim w=6.3u l=6.3u
xclb0 z1 lb0 cap_cmim w=6.3u l=6.3u
xclb1 z2 lb1 cap_cmim w=6.3u l=6.3u
xclb2 z3 lb2 cap_cmim w=6.3u l=6.3u
xclb3 z0 lb3 cap_cmim w=6.3u l=6.3u
xrqa0 qlvl qa0 gnd rppd w=0.5u l=15.3u
xrqa1 qlvl qa1 gnd rppd w=0.5u l=15.3u
xrqa2 qlvl qa2 gnd rppd w=0.5u l=15.3u
xrqa3 qlvl qa3 gnd rppd w=0.5u l=15.3u
xrqb0 qlvl qb0 gnd rppd w=0.5u l=15.3u
xrqb1 qlvl qb1 gnd rppd w=0.5u l=15.3u
xrqb2 qlvl qb2 gnd rppd w=0.5u l=15.3u
xrqb3 qlvl qb3 gnd rppd w=0.5u l=15.3u
xrla0 llvl la0 gnd rppd w=0.5u l=15.3u
xrla1 llvl la1 gnd rppd w=0.5u l=15.3u
xrla2 llvl la2 gnd rppd w=0.5u l=15.3u
xrla3 llvl la3 gnd rppd w=0.5u l=15.3u
xrlb0 llvl lb0 gnd rppd w=0.5u l=15.3u
xrlb1 llvl lb1 gnd rppd w=0.5u l=15.3u
xrlb2 llvl lb2 gnd rppd w=0.5u l=15.3u
xrlb3 llvl lb3 gnd rppd w=0.5u l=15.3u
cw_qa0 qa0 gnd 3f
cw_qa1 qa1 gnd 3f
cw_qa2 qa2 gnd 3f
cw_qa3 qa3 gnd 3f
cw_la0 la0 gnd 3f
cw_la1 la1 gnd 3f
cw_la2 la2 gnd 3f
cw_la3 la3 gnd 3f
cw_qb0 qb0 gnd 3f
cw_qb1 qb1 gnd 3f
cw_qb2 qb2 gnd 3f
cw_qb3 qb3 gnd 3f
cw_lb0 lb0 gnd 3f
cw_lb1 lb1 gnd 3f
cw_lb2 lb2 gnd 3f
cw_lb3 lb3 gnd 3f
cw_z0 z0 gnd 3f
cw_z1 z1 gnd 3f
cw_z2 z2 gnd 3f
cw_z3 z3 gnd 3f
cw_f0 f0 gnd 3f
cw_f1 f1 gnd 3f
cw_f2 f2 gnd 3f
cw_f3 f3 gnd 3f

* Quadrant k: A multiplies z_k on its quad by f_k on its lower pair, B multiplies
* f_k by z_k+1, so the 45-degree line sits on opposite ports and a port delay common
* to both cells cancels. The later line of each cell goes to the lower pair, whose
* path through the quad emitters is the slower one: the cells then work further
* from the fold of the product, where its slope is twice that of the other order.
* B's outputs are crossed. All eight cells stay on whatever sel, swap and det_en
* do, and each keeps one lower pair on and one at its bleed, which keeps the line
* loads fixed. swap high moves every cell to its crossed lower pair and inverts
* p_k - n_k, and nothing else in the detector sees swap.
xa0 vdd_logic gnd ib swd swb qa0 qlvl la0 llvl p0 n0 detector_cell
xb0 vdd_logic gnd ib swd swb qb0 qlvl lb0 llvl n0 p0 detector_cell
xa1 vdd_logic gnd ib swd swb qa1 qlvl la1 llvl p1 n1 detector_cell
xb1 vdd_logic gnd ib swd swb qb1 qlvl lb1 llvl n1 p1 detector_cell
xa2 vdd_logic gnd ib swd swb qa2 qlvl la2 llvl p2 n2 detector_cell
xb2 vdd_logic gnd ib swd swb qb2 qlvl lb2 llvl n2 p2 detector_cell
xa3 vdd_logic gnd ib swd swb qa3 qlvl la3 llvl p3 n3 detector_cell
xb3 vdd_logic gnd ib swd swb qb3 qlvl lb3 llvl n3 p3 detector_cell

* product loads: 1.67 kOhm, 0.5 V at the 0.3 mA each node carries at balance
xrp0 vcc p0 gnd rppd w=4u l=25.7u
xrn0 vcc n0 gnd rppd w=4u l=25.7u
xrp1 vcc p1 gnd rppd w=4u l=25.7u
xrn1 vcc n1 gnd rppd w=4u l=25.7u
xrp2 vcc p2 gnd rppd w=4u l=25.7u
xrn2 vcc n2 gnd rppd w=4u l=25.7u
xrp3 vcc p3 gnd rppd w=4u l=25.7u
xrn3 vcc n3 gnd rppd w=4u l=25.7u
cw_p0 p0 gnd 5f
cw_n0 n0 gnd 5f
cw_p1 p1 gnd 5f
cw_n1 n1 gnd 5f
cw_p2 p2 gnd 5f
cw_n2 n2 gnd 5f
cw_p3 p3 gnd 5f
cw_n3 n3 gnd 5f

* 60 fF on each product and 2 kOhm into the mux bases. The product's 40 GHz ripple
* acts back on the two cells unequally and moves the balance (0.6 degree at fast_cold
* with 20 fF, 0.25 with 60 fF), and the mux pairs would rectify what is left.
* 60 fF still lets a new code settle in about 0.5 ns.
xcp0 p0 gnd cap_cmim w=6.3u l=6.3u
xcp1 p1 gnd cap_cmim w=6.3u l=6.3u
xcp2 p2 gnd cap_cmim w=6.3u l=6.3u
xcp3 p3 gnd cap_cmim w=6.3u l=6.3u
xcn0 n0 gnd cap_cmim w=6.3u l=6.3u
xcn1 n1 gnd cap_cmim w=6.3u l=6.3u
xcn2 n2 gnd cap_cmim w=6.3u l=6.3u
xcn3 n3 gnd cap_cmim w=6.3u l=6.3u
xrmp0 p0 mp0 gnd rppd w=0.5u l=3.77u
xrmp1 p1 mp1 gnd rppd w=0.5u l=3.77u
xrmp2 p2 mp2 gnd rppd w=0.5u l=3.77u
xrmp3 p3 mp3 gnd rppd w=0.5u l=3.77u
xrmn0 n0 mn0 gnd rppd w=0.5u l=3.77u
xrmn1 n1 mn1 gnd rppd w=0.5u l=3.77u
xrmn2 n2 mn2 gnd rppd w=0.5u l=3.77u
xrmn3 n3 mn3 gnd rppd w=0.5u l=3.77u
cw_mp0 mp0 gnd 2f
cw_mp1 mp1 gnd 2f
cw_mp2 mp2 gnd 2f
cw_mp3 mp3 gnd 2f
cw_mn0 mn0 gnd 2f
cw_mn1 mn1 gnd 2f
cw_mn2 mn2 gnd 2f
cw_mn3 mn3 gnd 2f

* control buffers
xis0 vdd_logic gnd sel0 sel0_b detector_inv
xis1 vdd_logic gnd sel1 sel1_b detector_inv
xide vdd_logic gnd det_en den_b detector_inv
* Both switch gates are one driver after a predriver, so they cross within one
* small-inverter delay of each other. In the gap the tail mirror pulls its drain
* down: two large drivers in series left both switches off for about 0.1 ns and
* the tail node fell to 0.1 V.
xisa vdd_logic gnd swap swa detector_inv4
xisc vdd_logic gnd swa swc detector_inv4
xisd vdd_logic gnd swa swd detector_inv16
xisw vdd_logic gnd swc swb detector_inv16
cw_swa swa gnd 3f
cw_swc swc gnd 2f
cw_swb swb gnd 20f
cw_swd swd gnd 20f

* Product mux: one pair on each quadrant's products, steered on by sel1 and sel0.
* mo_p - mo_n follows p - n of the watched quadrant in one sense.
xs0 gnd mp0 mn0 mo_n mo_p es0 detector_pair
xs1 gnd mp1 mn1 mo_n mo_p es1 detector_pair
xs2 gnd mp2 mn2 mo_n mo_p es2 detector_pair
xs3 gnd mp3 mn3 mo_n mo_p es3 detector_pair

* An idle pair's emitter floats up to 1.6 V at fast_cold. A cascode with its gate on
* vdd_logic keeps every steering switch under 0.9 V.
xkcs0 es0 vdd_logic cs0 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkcs1 es1 vdd_logic cs1 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkcs2 es2 vdd_logic cs2 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkcs3 es3 vdd_logic cs3 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* About 0.4 uA keeps an idle pair biased. An idle pair still passes its own
* quadrant's product to mo, so the bleed is 0.8 % of the watched pair's current.
xmbs0 cs0 ib gnd gnd sg13_lv_nmos w=0.15u l=4u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmbs1 cs1 ib gnd gnd sg13_lv_nmos w=0.15u l=4u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmbs2 cs2 ib gnd gnd sg13_lv_nmos w=0.15u l=4u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmbs3 cs3 ib gnd gnd sg13_lv_nmos w=0.15u l=4u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* steering tree: sel0, then sel1
xts0 cs0 sel0_b ts01 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xts1 cs1 sel0 ts01 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xts2 cs2 sel0_b ts23 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xts3 cs3 sel0 ts23 gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xts01 ts01 sel1_b root gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xts23 ts23 sel1 root gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 50 uA into 1.8 kOhm, a gain of about 1 with 8 collectors on mo
xmroot root nbs gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.92p ps=6.12u pd=1.92u
cw_cs0 cs0 gnd 1f
cw_cs1 cs1 gnd 1f
cw_cs2 cs2 gnd 1f
cw_cs3 cs3 gnd 1f
cw_ts01 ts01 gnd 1f
cw_ts23 ts23 gnd 1f
cw_root root gnd 2f

* product of the watched quadrant
xrmp vcc mo_p gnd rppd w=1u l=6.76u
xrmn vcc mo_n gnd rppd w=1u l=6.76u
cw_mo_p mo_p gnd 6f
cw_mo_n mo_n gnd 6f

* low-pass: 10 kOhm with 0.5 pF, pole near 30 MHz
xrfp mo_p lp_p gnd rppd w=0.5u l=19.2u
xrfn mo_n lp_n gnd rppd w=0.5u l=19.2u
xcfp lp_p gnd cap_cmim w=18.2u l=18.2u
xcfn lp_n gnd cap_cmim w=18.2u l=18.2u
cw_lp_p lp_p gnd 3f
cw_lp_n lp_n gnd 3f

* comparator followers, 2 + 2 devices
xqfp1 vcc lp_p cf_p gnd npn13G2 Nx=1
xqfp2 vcc lp_p cf_p gnd npn13G2 Nx=1
xqfn1 vcc lp_n cf_n gnd npn13G2 Nx=1
xqfn2 vcc lp_n cf_n gnd npn13G2 Nx=1
* 0.65 V drop keeps the 25 uA sinks under 1.2 V at 2.7 V with det_en high
xrcfp cf_p fs_p gnd rppd w=0.5u l=50u
xrcfn cf_n fs_n gnd rppd w=0.5u l=50u
xmfp fs_p nbs gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
xmfn fs_n nbs gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
cw_cf_p cf_p gnd 2f
cw_cf_n cf_n gnd 2f
cw_fs_p fs_p gnd 1f
cw_fs_n fs_n gnd 1f

* comparator pair, 2 + 2 devices, 50 uA, folded into the logic domain by thick-oxide mirrors
xqca1 ya_p cf_p ta gnd npn13G2 Nx=1
xqca2 ya_p cf_p ta gnd npn13G2 Nx=1
xqcb1 ya_n cf_n ta gnd npn13G2 Nx=1
xqcb2 ya_n cf_n ta gnd npn13G2 Nx=1
xmta ta nbs gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.92p ps=6.12u pd=1.92u
xpap ya_p ya_p vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=4.8p ps=21.2u pd=0.96u
xpan ya_n ya_n vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=4.8p ps=21.2u pd=0.96u
xpam ma ya_p vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=4.8p ps=21.2u pd=0.96u
xpbm mb ya_n vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=4.8p ps=21.2u pd=0.96u
xnma ma ma gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
xnmb mb mb gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
cw_ta ta gnd 2f
cw_ya_p ya_p gnd 3f
cw_ya_n ya_n gnd 3f
cw_ma ma gnd 2f
cw_mb mb gnd 2f

* Current comparison on vdd_logic: x rises when lp_p is above lp_n. The mirrors
* run near 6 uA/um, so that pq and its nMOS keep saturation at 1.08 V.
xnqa pq ma gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
xpq pq pq vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.92p ps=9.16u pd=0.96u
xpx x pq vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=1.92p ps=9.16u pd=0.96u
xnx x mb gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.96p ps=5.16u pd=0.96u
cw_pq pq gnd 2f
cw_x x gnd 2f

* output, low while det_en is low
xout vdd_logic gnd x den_b cmp detector_nor2
cw_cmp cmp gnd 3f
.ends detector
