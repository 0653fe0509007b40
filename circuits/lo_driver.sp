* lo_driver: CML gain stage and limiter, line follower, class-C drive of one core LO transistor

.subckt lo_driver vcc gnd ib inp inn lo tap

* mirror reference: 50 uA at about 0.65 V
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input bases 0.5 V below vcc: 100 uA through 5 kOhm
xmlvl lvl ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=1.16p ps=5.74u pd=7.16u
xrlvl vcc lvl gnd rppd w=1u l=19.2u
xclvl lvl vcc cap_cmim w=15u l=15u
cw_lvl lvl gnd 3f

* input couplers: 150 fF keeps 0.85 of the adder swing on about 25 fF of base
xcip inp b1 cap_cmim w=10u l=10u
xcin inn b2 cap_cmim w=10u l=10u
cw_cip b1 gnd 15f
cw_cin b2 gnd 15f
xrb1 lvl b1 gnd rppd w=1u l=11.4u
xrb2 lvl b2 gnd rppd w=1u l=11.4u

* gain stage: the adders give 30 mV per side, a tenth of what the limiter needs.
* 0.8 mA, 300 Ohm, Nx=2 (Nx=1 has 36 Ohm of emitter resistance): gain 2.6 at 20 GHz
xp1 p1 b1 tp gnd npn13G2 Nx=2
xp2 p2 b2 tp gnd npn13G2 Nx=2
xmtp tp ib gnd gnd sg13_lv_nmos w=32u l=1u ng=16 as=4.93p ad=4.64p ps=42.4u pd=40.0u
* shared feed: 0.1 V at 0.8 mA keeps Vce under 1.35 V at 2.7 V
xrshp vcc vqp gnd rppd w=4u l=1.67u
xrp1 vqp p1 gnd rppd w=4u l=4.4u
xrp2 vqp p2 gnd rppd w=4u l=4.4u

* limiter, DC-coupled: 1.6 mA, 370 Ohm, 0.6 V per side
xq1 c1 p1 te gnd npn13G2 Nx=2
xq2 c2 p2 te gnd npn13G2 Nx=2
* 260 Ohm drops 0.42 V, so the tail keeps under 1.2 V at 2.7 V and 0.7 V at slow_cold
xrte te ts gnd rppd w=4u l=3.77u
xmt ts ib gnd gnd sg13_lv_nmos w=64u l=1u ng=32 as=9.57p ad=9.28p ps=83.8u pd=81.4u
xrl1 vcc c1 gnd rppd w=4u l=5.5u
xrl2 vcc c2 gnd rppd w=4u l=5.5u

* line follower: 1.4 mA, above the 1.1 mA peak that the coupler and the conducting
* LO base draw on the falling edge; Nx=2 for 30 Ohm out
xqe vcce c1 e1 gnd npn13G2 Nx=2
xrce vcc vcce gnd rppd w=4u l=0.7u
* 170 Ohm keeps the sink under 1.2 V at 2.7 V
xre1 e1 s1 gnd rppd w=4u l=2.4u
xmse s1 ib gnd gnd sg13_lv_nmos w=56u l=1u ng=28 as=8.41p ad=8.12p ps=73.0u pd=70.6u

* detector tap: 0.3 mA follower on the other collector
xqt vcce c2 tap gnd npn13G2 Nx=1
xret tap st gnd rppd w=1u l=3.62u
xmst st ib gnd gnd sg13_lv_nmos w=12u l=1u ng=6 as=1.89p ad=1.74p ps=16.4u pd=15.2u

* class-C drive: 100 fF coupler, five times the 21 fF LO base, 0.8 of the swing;
* 600 Ohm bias feed, well above the coupler's 80 Ohm at 20 GHz
xclo e1 lo cap_cmim w=8.2u l=8.2u
cw_clo lo gnd 8f
xrbl vb lo gnd rppd w=1u l=2.06u

* class-C bias loop: a quarter-size replica of the LO transistor gets the same
* drive through a quarter-size coupler and a four-times bias resistor, and is
* diode-connected through them. Its average collector current settles to the
* 125 uA reference, so the core transistor averages 0.5 mA whatever the drive
* amplitude, and the operating point with the LO off already has that current.
xmpd pd pd vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpn pd ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 125 uA reference, 2.5 x the 50 uA input
xmpo vb pd vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=2.0p ad=2.9p ps=12.6u pd=21.2u
xqr vb br gnd gnd npn13G2 Nx=1
xcr e1 br cap_cmim w=4.1u l=4.1u
cw_cr br gnd 2f
xrbr vb br gnd rppd w=1u l=9.1u
* 1 pF holds the loop's unity gain near 0.8 GHz, below the 1.8 GHz pole of the bias resistor and base node
xcb vb gnd cap_cmim w=26u l=26u
cw_vb vb gnd 5f

cw_p1 p1 gnd 4f
cw_p2 p2 gnd 4f
cw_c1 c1 gnd 4f
cw_c2 c2 gnd 4f
cw_e1 e1 gnd 4f
cw_tap tap gnd 3f
cw_tp tp gnd 5f
cw_te te gnd 5f
.ends lo_driver
