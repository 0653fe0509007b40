* lo_driver: CML gain stage and limiter, line follower, class-C drive of one core LO transistor

.subckt lo_driver vcc gnd ib inp inn lo tap

* mirror reference: 50 uA at about 0.65 V
xmref ib ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input bases 0.5 V below vcc: 50 uA through 10 kOhm
xmlvl lvl ib gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrlvl vcc lvl gnd rppd w=1u l=38.6u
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
* 0.7 mA, 300 Ohm, Nx=2 (Nx=1 has 36 Ohm of emitter resistance): gain 2.5 at 20 GHz
xp1 p1 b1 tp gnd npn13G2 Nx=2
xp2 p2 b2 tp gnd npn13G2 Nx=2
xmtp tp ib gnd gnd sg13_lv_nmos w=28u l=1u ng=14 as=4.35p ad=4.06p ps=37.2u pd=34.8u
* shared feed: 0.1 V at 0.7 mA keeps Vce under 1.35 V at 2.7 V
xrshp vcc vqp gnd rppd w=4u l=1.95u
xrp1 vqp p1 gnd rppd w=4u l=4.4u
xrp2 vqp p2 gnd rppd w=4u l=4.4u

* limiter, DC-coupled: 1.3 mA, 460 Ohm, 0.6 V per side
xq1 c1 p1 te gnd npn13G2 Nx=2
xq2 c2 p2 te gnd npn13G2 Nx=2
* 320 Ohm drops 0.42 V, so the tail keeps under 1.2 V at 2.7 V and 0.7 V at slow_cold
xrte te ts gnd rppd w=4u l=4.7u
xmt ts ib gnd gnd sg13_lv_nmos w=52u l=1u ng=26 as=7.83p ad=7.54p ps=68.2u pd=65.8u
xrl1 vcc c1 gnd rppd w=4u l=6.89u
xrl2 vcc c2 gnd rppd w=4u l=6.89u

* line follower: 1 mA, at the peak that the coupler and the conducting LO base
* draw on the falling edge; Nx=2 for 35 Ohm out
xqe vcce c1 tap gnd npn13G2 Nx=2
xrce vcc vcce gnd rppd w=4u l=0.7u
* 250 Ohm keeps the sink under 1.2 V at 2.7 V
xre1 tap s1 gnd rppd w=4u l=3.62u
xmse s1 ib gnd gnd sg13_lv_nmos w=40u l=1u ng=20 as=6.09p ad=5.8p ps=52.6u pd=50.2u

* The line follower's output is also the detector tap. A tap follower of its own at
* 0.15 to 0.3 mA slewed on the 50 fF of the detector inputs and gave the selectors
* a third of the swing.

* class-C drive: 100 fF coupler, five times the 21 fF LO base, 0.8 of the swing;
* 600 Ohm bias feed, well above the coupler's 80 Ohm at 20 GHz
xclo tap lo cap_cmim w=8.2u l=8.2u
cw_clo lo gnd 8f
xrbl vb lo gnd rppd w=1u l=2.06u

* class-C bias loop: a quarter-size replica of the LO transistor gets the same
* drive through a quarter-size coupler and a four-times bias resistor, and is
* diode-connected through them. Its average collector current settles to the
* 125 uA reference, so the core transistor averages 0.5 mA whatever the drive
* amplitude, and the operating point with the LO off already has that current.
xmpd pd pd vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpn pd ib gnd gnd sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 125 uA reference, 5 x the 25 uA copy
xmpo vb pd vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=2.0p ad=2.9p ps=12.6u pd=21.2u
xqr vb br gnd gnd npn13G2 Nx=1
xcr tap br cap_cmim w=4.1u l=4.1u
cw_cr br gnd 2f
xrbr vb br gnd rppd w=1u l=9.1u
* 1 pF holds the loop's unity gain near 0.8 GHz, below the 1.8 GHz pole of the bias resistor and base node
xcb vb gnd cap_cmim w=26u l=26u
cw_vb vb gnd 5f

cw_p1 p1 gnd 4f
cw_p2 p2 gnd 4f
cw_c1 c1 gnd 4f
cw_c2 c2 gnd 4f
cw_tap tap gnd 4f
cw_tp tp gnd 5f
cw_te te gnd 5f
.ends lo_driver
