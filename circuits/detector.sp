* detector: phase-balance detector of the calibration search

.subckt detector vcc vdd_logic gnd ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp

* logic cells on vdd_logic
.subckt detector_inv vdd_logic gnd a y
xp y a vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_y y gnd 1f
.ends detector_inv

.subckt detector_nor2 vdd_logic gnd a b y
xpa m a vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpb y b m vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_y y gnd 1f
.ends detector_nor2

.subckt detector_nand2 vdd_logic gnd a b y
xpa y a vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpb y b vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xna y a m gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnb m b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_y y gnd 1f
.ends detector_nand2

* y = not (a1 and a2 or b1 and b2)
.subckt detector_aoi22 vdd_logic gnd a1 a2 b1 b2 y
xpa1 m a1 vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpa2 m a2 vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpb1 y b1 m vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpb2 y b2 m vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xna1 y a1 ma gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xna2 ma a2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnb1 y b1 mb gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnb2 mb b2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_y y gnd 1f
.ends detector_aoi22

* one selector input: pair against the reference level, switched tail
.subckt detector_leg gnd nb ca cb in ref en
xqi ca in e gnd npn13G2 Nx=1
xqr cb ref e gnd npn13G2 Nx=1
* The switch sits on top, so the emitter node carries 10 fF of switch instead of
* 40 fF of source: the reference side follows a single-ended drive within a few degrees.
xmw e en t gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=31.9u pd=21.5u
* 1 mA (20 x the reference) for 0.2 V on 200 Ohm; 12.5 uA/um keeps it in saturation at 0.35 V
xms t nb gnd gnd sg13_lv_nmos w=80u l=1u ng=20 as=16p ad=15.2p ps=96u pd=87.6u
* 10 uA keeps an idle pair biased
xmb e nb gnd gnd sg13_lv_nmos w=0.8u l=1u as=0.232p ad=0.232p ps=2.18u pd=2.18u
* holds the switch gate against the 40 GHz emitter ripple, which would lift it past vdd_logic
xcen en gnd cap_cmim w=9u l=9u
cw_e e gnd 5f
cw_t t gnd 3f
.ends detector_leg

* 4:1 selector with a common cascode and loads
.subckt detector_mux vcc gnd nb ref cas in0 in1 in2 in3 en0 en1 en2 en3 outp outn
* cascode: each leg keeps 0.8 V Vce, and the tap sees no Miller load
xqca outn cas ka gnd npn13G2 Nx=1
xqcb outp cas kb gnd npn13G2 Nx=1
* 200 Ohm: 0.2 V per side at 1 mA
xrla vcc outn gnd rppd w=4u l=2.81u
xrlb vcc outp gnd rppd w=4u l=2.81u
xl0 gnd nb ka kb in0 ref en0 detector_leg
xl1 gnd nb ka kb in1 ref en1 detector_leg
xl2 gnd nb ka kb in2 ref en2 detector_leg
xl3 gnd nb ka kb in3 ref en3 detector_leg
cw_ka ka gnd 6f
cw_kb kb gnd 6f
cw_outp outp gnd 4f
cw_outn outn gnd 4f
.ends detector_mux

* level shift from a selector to a lower pair
.subckt detector_shift vcc gnd nb inp inn outp outn
* 0.2 mA slews 12 fF at the 20 GHz edge rate
xqp vcc inp outp gnd npn13G2 Nx=1
xqn vcc inn outn gnd npn13G2 Nx=1
* 0.72 V drop keeps the sinks under 1.3 V at 2.7 V
xrp outp sp gnd rppd w=1u l=13.66u
xrn outn sn gnd rppd w=1u l=13.66u
xmp sp nb gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.9u pd=17.5u
xmn sn nb gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.9u pd=17.5u
cw_outp outp gnd 3f
cw_outn outn gnd 3f
.ends detector_shift

* Gilbert cell: quad on (qp, qn), lower pair on (lp, ln), op - on ~ -q*l
.subckt detector_gilbert gnd nb en qp qn lp ln op on
* The lower port lags by about 30 degrees at 20 GHz (shift follower and the path
* through the quad emitters). 450 Ohm against the quad input delays the quad by as
* much, so both cells work near 45 degrees, where the product is steep.
xrqp qp bp gnd rppd w=1u l=1.47u
xrqn qn bn gnd rppd w=1u l=1.47u
xq1 op bp ep gnd npn13G2 Nx=1
xq2 on bn ep gnd npn13G2 Nx=1
xq3 on bp em gnd npn13G2 Nx=1
xq4 op bn em gnd npn13G2 Nx=1
cw_bp bp gnd 2f
cw_bn bn gnd 2f
xq5 ep lp t gnd npn13G2 Nx=1
xq6 em ln t gnd npn13G2 Nx=1
* 0.5 mA: 2 mV/deg on 200 Ohm
xmw t en s gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.2u pd=10.8u
xms s nb gnd gnd sg13_lv_nmos w=40u l=1u ng=10 as=8.4p ad=7.6p ps=52.2u pd=43.8u
* 5 uA keeps the cell biased when det_en is low
xmb t nb gnd gnd sg13_lv_nmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xcen en gnd cap_cmim w=9u l=9u
cw_ep ep gnd 4f
cw_em em gnd 4f
cw_t t gnd 4f
.ends detector_gilbert

* mirror reference: 50 uA at about 0.5 V
xmref ib ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u
xcib ib gnd cap_cmim w=14u l=14u
cw_ib ib gnd 5f

* cascode bases, fed through 350 Ohm
* No base is tied straight to vcc: a junction at full supply at the first
* iteration of the operating point makes the self-heating model return NaN.
xrcas vcc cas gnd rppd w=2u l=2.4u
xccas cas vcc cap_cmim w=14u l=14u
cw_cas cas gnd 3f

* input level vcc - Vbe - 0.15 V: nearly flat in temperature, so the selector
* tails keep 0.35 V at slow_hot and the idle emitters stay under 1.1 V at fast_cold
xrlva vcc la gnd rppd w=1u l=0.9u
xqlvl la la ld gnd npn13G2 Nx=1
xrlvl ld lvl gnd rppd w=1u l=4.63u
* 0.6 V drop keeps the sink under 1.3 V at 2.7 V
xrlvs lvl lvs gnd rppd w=1u l=22.94u
xmlvl lvs ib gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=1.52p ps=17.2u pd=8.76u
xclvl lvl vcc cap_cmim w=26u l=26u
cw_lvl lvl gnd 5f

* reference bases: 1.33 kOhm carries the base current of the three active pairs,
* so it matches the 4 kOhm drop at the selected input
xrref lvl ref gnd rppd w=1u l=4.88u
xcref ref vcc cap_cmim w=26u l=26u
cw_ref ref gnd 5f

* tap couplers: 60 fF against about 20 fF of base, 4 kOhm bias
xcz0 z0 bz0 cap_cmim w=6.3u l=6.3u
xcz1 z1 bz1 cap_cmim w=6.3u l=6.3u
xcz2 z2 bz2 cap_cmim w=6.3u l=6.3u
xcz3 z3 bz3 cap_cmim w=6.3u l=6.3u
xcf0 f0 bf0 cap_cmim w=6.3u l=6.3u
xcf1 f1 bf1 cap_cmim w=6.3u l=6.3u
xcf2 f2 bf2 cap_cmim w=6.3u l=6.3u
xcf3 f3 bf3 cap_cmim w=6.3u l=6.3u
cw_bz0 bz0 gnd 7f
cw_bz1 bz1 gnd 7f
cw_bz2 bz2 gnd 7f
cw_bz3 bz3 gnd 7f
cw_bf0 bf0 gnd 7f
cw_bf1 bf1 gnd 7f
cw_bf2 bf2 gnd 7f
cw_bf3 bf3 gnd 7f
xrz0 lvl bz0 gnd rppd w=1u l=15.21u
xrz1 lvl bz1 gnd rppd w=1u l=15.21u
xrz2 lvl bz2 gnd rppd w=1u l=15.21u
xrz3 lvl bz3 gnd rppd w=1u l=15.21u
xrf0 lvl bf0 gnd rppd w=1u l=15.21u
xrf1 lvl bf1 gnd rppd w=1u l=15.21u
xrf2 lvl bf2 gnd rppd w=1u l=15.21u
xrf3 lvl bf3 gnd rppd w=1u l=15.21u
cw_z0 z0 gnd 3f
cw_z1 z1 gnd 3f
cw_z2 z2 gnd 3f
cw_z3 z3 gnd 3f
cw_f0 f0 gnd 3f
cw_f1 f1 gnd 3f
cw_f2 f2 gnd 3f
cw_f3 f3 gnd 3f

* input buffers
xbs0 vdd_logic gnd sel0 sel0b detector_inv
xbs0b vdd_logic gnd sel0b s0 detector_inv
xbs1 vdd_logic gnd sel1 sel1b detector_inv
xbs1b vdd_logic gnd sel1b s1 detector_inv
xbsw vdd_logic gnd swap swapb detector_inv
xbswb vdd_logic gnd swapb sw detector_inv
xbde vdd_logic gnd det_en det_enb detector_inv
xbdeb vdd_logic gnd det_enb den detector_inv

* quadrant decode: d_k high when sel = k
xd0 vdd_logic gnd s1 s0 d0 detector_nor2
xd1 vdd_logic gnd s1 sel0b d1 detector_nor2
xd2 vdd_logic gnd sel1b s0 d2 detector_nor2
xd3 vdd_logic gnd sel1b sel0b d3 detector_nor2

* neighbour enables: N0 takes z_sel and N1 z_(sel+1), exchanged by swap
xa00 vdd_logic gnd swapb d0 sw d3 e00b detector_aoi22
xa01 vdd_logic gnd swapb d1 sw d0 e01b detector_aoi22
xa02 vdd_logic gnd swapb d2 sw d1 e02b detector_aoi22
xa03 vdd_logic gnd swapb d3 sw d2 e03b detector_aoi22
xa10 vdd_logic gnd sw d0 swapb d3 e10b detector_aoi22
xa11 vdd_logic gnd sw d1 swapb d0 e11b detector_aoi22
xa12 vdd_logic gnd sw d2 swapb d1 e12b detector_aoi22
xa13 vdd_logic gnd sw d3 swapb d2 e13b detector_aoi22
xi00 vdd_logic gnd e00b e00 detector_inv
xi01 vdd_logic gnd e01b e01 detector_inv
xi02 vdd_logic gnd e02b e02 detector_inv
xi03 vdd_logic gnd e03b e03 detector_inv
xi10 vdd_logic gnd e10b e10 detector_inv
xi11 vdd_logic gnd e11b e11 detector_inv
xi12 vdd_logic gnd e12b e12 detector_inv
xi13 vdd_logic gnd e13b e13 detector_inv

* selectors; the dummy gives each 45-degree tap the second input the 0-degree taps have
xs45 vcc gnd ib ref cas bf0 bf1 bf2 bf3 d0 d1 d2 d3 s45p s45n detector_mux
xsn0 vcc gnd ib ref cas bz0 bz1 bz2 bz3 e00 e01 e02 e03 n0p n0n detector_mux
xsn1 vcc gnd ib ref cas bz0 bz1 bz2 bz3 e10 e11 e12 e13 n1p n1n detector_mux
xsdf vcc gnd ib ref cas bf0 bf1 bf2 bf3 gnd gnd gnd gnd dfp dfn detector_mux

* lower-pair drive, one shift per selector so that all three see the same load
xh45 vcc gnd ib s45p s45n h45p h45n detector_shift
xhn0 vcc gnd ib n0p n0n hn0p hn0n detector_shift
xhn1 vcc gnd ib n1p n1n hn1p hn1n detector_shift

* multipliers: the 45-degree line on the quad of M_A and on the lower pair of M_B,
* so a delay difference between the two ports of a cell cancels
xma gnd ib den s45p s45n hn0p hn0n mo_p mo_n detector_gilbert
xmb gnd ib den n1p n1n h45p h45n mo_n mo_p detector_gilbert
* dummy: N0 on a quad and N1 on a lower pair, as S45 has
xmd gnd ib den n0p n0n hn1p hn1n dmp dmn detector_gilbert
* 400 Ohm puts the dummy collectors at the level of mo_p and mo_n
xrdp vcc dmp gnd rppd w=4u l=5.89u
xrdn vcc dmn gnd rppd w=4u l=5.89u
cw_dmp dmp gnd 4f
cw_dmn dmn gnd 4f

* product loads: 200 Ohm at 0.5 mA each
xrmp vcc mo_p gnd rppd w=4u l=2.81u
xrmn vcc mo_n gnd rppd w=4u l=2.81u
* 220 fF takes the 40 GHz ripple off the quad collectors. The two cells switch
* 45 degrees apart, so a ripple they share would act on them unequally.
xcmp mo_p gnd cap_cmim w=12u l=12u
xcmn mo_n gnd cap_cmim w=12u l=12u
cw_mo_p mo_p gnd 6f
cw_mo_n mo_n gnd 6f
cw_h45p h45p gnd 2f
cw_h45n h45n gnd 2f
cw_hn0p hn0p gnd 2f
cw_hn0n hn0n gnd 2f
cw_hn1p hn1p gnd 2f
cw_hn1n hn1n gnd 2f

* low-pass: 2.5 kOhm with 1 pF, then 10 kOhm with 0.25 pF, poles near 40 and 100 MHz
xrf1p mo_p lx_p gnd rppd w=1u l=9.4u
xrf1n mo_n lx_n gnd rppd w=1u l=9.4u
xcf1p lx_p gnd cap_cmim w=26u l=26u
xcf1n lx_n gnd cap_cmim w=26u l=26u
xrf2p lx_p lp_p gnd rppd w=0.5u l=19.19u
xrf2n lx_n lp_n gnd rppd w=0.5u l=19.19u
xcf2p lp_p gnd cap_cmim w=13u l=13u
xcf2n lp_n gnd cap_cmim w=13u l=13u
cw_lx_p lx_p gnd 3f
cw_lx_n lx_n gnd 3f
cw_lp_p lp_p gnd 3f
cw_lp_n lp_n gnd 3f

* comparator input followers, always on
xqcfp vcc lp_p cf_p gnd npn13G2 Nx=1
xqcfn vcc lp_n cf_n gnd npn13G2 Nx=1
* 0.85 V drop keeps the 20 uA sinks under 1.3 V at 2.7 V with det_en low
xrcfp cf_p cs_p gnd rppd w=0.5u l=82.44u
xrcfn cf_n cs_n gnd rppd w=0.5u l=82.44u
xmcfp cs_p ib gnd gnd sg13_lv_nmos w=1.6u l=1u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmcfn cs_n ib gnd gnd sg13_lv_nmos w=1.6u l=1u as=0.464p ad=0.464p ps=3.78u pd=3.78u
cw_cf_p cf_p gnd 2f
cw_cf_n cf_n gnd 2f

* comparator pair, 40 uA, folded into the logic domain by thick-oxide pMOS mirrors
xqap ya_p cf_p ta gnd npn13G2 Nx=1
xqan ya_n cf_n ta gnd npn13G2 Nx=1
xmtw ta den tas gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmta tas ib gnd gnd sg13_lv_nmos w=3.2u l=1u ng=2 as=0.928p ad=0.608p ps=7.56u pd=3.96u
xmtb ta ib gnd gnd sg13_lv_nmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u
* wide and short: 0.8 V at 20 uA leaves the pair 0.5 V Vce at slow_hot
xpap ya_p ya_p vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=3.8p ps=41.2u pd=20.8u
xpan ya_n ya_n vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=3.8p ps=41.2u pd=20.8u
xpam ma ya_p vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=3.8p ps=41.2u pd=20.8u
xpbm mb ya_n vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=3.8p ps=41.2u pd=20.8u
xnma ma ma gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnmb mb mb gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_ta ta gnd 2f
cw_ya_p ya_p gnd 3f
cw_ya_n ya_n gnd 3f
cw_ma ma gnd 2f
cw_mb mb gnd 2f

* current comparison: x rises when lp_p is above lp_n
xnqa pq ma gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpq pq pq vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpx x pq vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnx x mb gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_pq pq gnd 2f
cw_x x gnd 2f

* second stage, a replica of the pq branch: it trips where x sits at balance
xpy y x vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xny y ma gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_y y gnd 2f

* output: cmp = det_en and (lp_n above lp_p), that is d1 < d2 with swap low
xo2 vdd_logic gnd y den yb detector_nand2
xo3p cmp yb vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xo3n cmp yb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_cmp cmp gnd 3f
.ends detector
