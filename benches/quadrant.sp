* quadrant: calibration range of quadrant 0, code stepped 0 to 12 in one transient

* supplies and 0 dBm LO from 50 Ohm
vcc vcc 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
vlo lo_src 0 dc 0 sin(0 0.6325 20g)
rlo lo_src lo_in 50

* bias, balun and polyphase filter as in the LO path
xbias vcc vdd_logic 0 bias_ok ib_balun ib_ppf ib_q0 ib_q1 ib_q2 ib_q3
+ ib_d0 ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_d6 ib_d7 ib_core ib_if ib_det bias
xbalun vcc 0 ib_balun lo_in bal_p bal_n balun
xppf vcc 0 ib_ppf bal_p bal_n ip in qp qn ppf

* unused bias outputs into their stages' mirror diodes
xnd2 ib_d2 ib_d2 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd3 ib_d3 ib_d3 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd4 ib_d4 ib_d4 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd5 ib_d5 ib_d5 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd6 ib_d6 ib_d6 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd7 ib_d7 ib_d7 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xncore ib_core ib_core 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnif ib_if ib_if 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xndet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cbok bias_ok 0 5f

* code of the quadrant under test: bit b rises at the end of code b's window,
* from a 1 kOhm logic output with 20 ps edges. Code 0 settles for 3.25 ns, because
* the line spacing still drifts by 0.1 degree a nanosecond after 1.25 ns.
vc0 code0 0 pwl(0 0 3.35n 0 3.37n {vdd_logic})
vc1 code1 0 pwl(0 0 3.60n 0 3.62n {vdd_logic})
vc2 code2 0 pwl(0 0 3.85n 0 3.87n {vdd_logic})
vc3 code3 0 pwl(0 0 4.10n 0 4.12n {vdd_logic})
vc4 code4 0 pwl(0 0 4.35n 0 4.37n {vdd_logic})
vc5 code5 0 pwl(0 0 4.60n 0 4.62n {vdd_logic})
vc6 code6 0 pwl(0 0 4.85n 0 4.87n {vdd_logic})
vc7 code7 0 pwl(0 0 5.10n 0 5.12n {vdd_logic})
vc8 code8 0 pwl(0 0 5.35n 0 5.37n {vdd_logic})
vc9 code9 0 pwl(0 0 5.60n 0 5.62n {vdd_logic})
vc10 code10 0 pwl(0 0 5.85n 0 5.87n {vdd_logic})
vc11 code11 0 pwl(0 0 6.10n 0 6.12n {vdd_logic})
rc0 code0 c0 1k
rc1 code1 c1 1k
rc2 code2 c2 1k
rc3 code3 c3 1k
rc4 code4 c4 1k
rc5 code5 c5 1k
rc6 code6 c6 1k
rc7 code7 c7 1k
rc8 code8 c8 1k
rc9 code9 c9 1k
rc10 code10 c10 1k
rc11 code11 c11 1k

* quadrant under test and the other three at mid-scale, all on the filter
xq0 vcc vdd_logic 0 ib_q0 ip in qp qn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 a0p a0n a1p a1n quadrant
xq1 vcc vdd_logic 0 ib_q1 qp qn in ip
+ vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic 0 0 0 0 0 0 a2p a2n a3p a3n quadrant
xq2 vcc vdd_logic 0 ib_q2 in ip qn qp
+ vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic 0 0 0 0 0 0 a4p a4n a5p a5n quadrant
xq3 vcc vdd_logic 0 ib_q3 qn qp ip in
+ vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic 0 0 0 0 0 0 a6p a6n a7p a7n quadrant

* the other quadrants' outputs into a driver's input coupler and base
xca2p a2p 0 cap_cmim w=3.6u l=3.6u
xca2n a2n 0 cap_cmim w=3.6u l=3.6u
xca3p a3p 0 cap_cmim w=3.6u l=3.6u
xca3n a3n 0 cap_cmim w=3.6u l=3.6u
xca4p a4p 0 cap_cmim w=3.6u l=3.6u
xca4n a4n 0 cap_cmim w=3.6u l=3.6u
xca5p a5p 0 cap_cmim w=3.6u l=3.6u
xca5n a5n 0 cap_cmim w=3.6u l=3.6u
xca6p a6p 0 cap_cmim w=3.6u l=3.6u
xca6n a6n 0 cap_cmim w=3.6u l=3.6u
xca7p a7p 0 cap_cmim w=3.6u l=3.6u
xca7n a7n 0 cap_cmim w=3.6u l=3.6u

* drivers of lines 0 and 1, each into a core LO device and a detector tap coupler
xd0 vcc 0 ib_d0 a0p a0n lo0 tap0 lo_driver
xd1 vcc 0 ib_d1 a1p a1n lo1 tap1 lo_driver
* 2.8 kOhm collector feeds keep the LO devices near the core's 1 V
xqlo0 core0 lo0 0 0 npn13G2 Nx=4
xqlo1 core1 lo1 0 0 npn13G2 Nx=4
xrcore0 vcc core0 0 rppd w=4u l=43u
xrcore1 vcc core1 0 rppd w=4u l=43u
xctap0 tap0 detin0 cap_cmim w=6.3u l=6.3u
xctap1 tap1 detin1 cap_cmim w=6.3u l=6.3u
xcdet0 detin0 0 cap_cmim w=2.9u l=2.9u
xcdet1 detin1 0 cap_cmim w=2.9u l=2.9u
xrdet0 detin0 0 0 rppd w=1u l=15.3u
xrdet1 detin1 0 0 rppd w=1u l=15.3u

* wires of the LO path
cw_ip ip 0 20f
cw_in in 0 20f
cw_qp qp 0 20f
cw_qn qn 0 20f
cw_a0p a0p 0 6f
cw_a0n a0n 0 6f
cw_a1p a1p 0 6f
cw_a1n a1n 0 6f
cw_lo0 lo0 0 12f
cw_lo1 lo1 0 12f
cw_tap0 tap0 0 12f
cw_tap1 tap1 0 12f
cw_bal_p bal_p 0 5f
cw_bal_n bal_n 0 5f

* 1e-3 and 1 ps keep the line phases within 0.03 degree of a 0.5 ps reference
.option reltol=1e-3
.save v(lo0) v(lo1) v(a0p) v(a0n) v(a1p) v(a1n)
.tran 1p 6.35n 3.2n 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata quadrant.txt v(lo0) v(lo1) v(a0p) v(a0n) v(a1p) v(a1n)
.endc
.end
