* bias: PTAT reference, 50 uA current outputs and bias_ok flag
.subckt bias vcc vdd_logic gnd bias_ok ib_balun ib_ppf ib_q0 ib_q1 ib_q2 ib_q3
+ ib_d0 ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_d6 ib_d7 ib_core ib_if ib_det

* delta-Vbe core, 1:8
* 100 uA, eight separate instances so the 1:8 ratio matches
xq1 vbe vbe gnd gnd npn13G2 Nx=1
xq8a collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8b collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8c collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8d collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8e collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8f collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8g collector8 vbe emitter8 gnd npn13G2 Nx=1
xq8h collector8 vbe emitter8 gnd npn13G2 Nx=1
* 577 ohm for 100 uA at tt (58 mV, Vt ln 8 plus the ohmic drops in the devices)
xrptat emitter8 gnd gnd rppd w=4u l=8.62u
* The mirror diode alone leaves 1.5 V across the x8 group at fast_cold.
* This 2.9 kohm drop (0.2 V at fast_cold) brings it to 1.27 V and keeps 0.79 V at slow_cold.
xrdrop mirror collector8 gnd rppd w=1u l=11u

* pMOS mirror
* unit is 10u/2u at 25 uA, Vsg 1.24 V at tt; L = 2u for output resistance at 0.5 to 0.8 V outputs
xm1 mirror mirror vcc vcc sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xm2 vbe mirror vcc vcc sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* start-up
* sense sized for 12.5 uA, three times the pull-down, so start sits near vcc once the core runs
xmsense start mirror vcc vcc sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* weak pull-down, about 4 uA, holds start low while the core is off
xmpull start vcc gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* injects up to 11 uA into the core diode until start rises; under 1 pA once settled
xmstart vbe start vcc vcc sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias_ok flag
* 25 uA copy into 33 kohm; the lv detector trips near 0.4 V, at about half the tt reference
xmok sense mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrok sense gnd gnd rppd w=0.5u l=64u
* Clamp at one Vbe so the sense node never overstresses the lv gate.
xqclamp sense sense gnd gnd npn13G2 Nx=1
xmdetect detect sense gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3.4 uA pull-up from vdd_logic sets the detector threshold
xmpullup detect gnd vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmflagn bias_ok detect gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmflagp bias_ok detect vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs
* 50 uA each, two mirror units
xo0 ib_balun mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo1 ib_ppf mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo2 ib_q0 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo3 ib_q1 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo4 ib_q2 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo5 ib_q3 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo6 ib_d0 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo7 ib_d1 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo8 ib_d2 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo9 ib_d3 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo10 ib_d4 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo11 ib_d5 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo12 ib_d6 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo13 ib_d7 mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo14 ib_core mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo15 ib_if mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xo16 ib_det mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* wire loads
cw_mirror mirror gnd 10f
cw_vbe vbe gnd 3f
cw_collector8 collector8 gnd 3f
cw_emitter8 emitter8 gnd 3f
cw_start start gnd 2f
cw_sense sense gnd 2f
cw_detect detect gnd 2f
.ends bias
