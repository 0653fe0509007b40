* stress: whole receiver at -12 dBm RF, detector on and off, largest npn13G2 Vce
.param flo=20g frf=81g prf_dbm=-12 plo_dbm=0
.param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0 det_en=1
.include benches/rodoc_fixture.inc
.include benches/rodoc_static.inc
.include circuits/lo_path.sp
.include circuits/rodoc.sp
vdet det_en 0 {det_en * vdd_logic}

.include benches/npn_nodes.inc

* Vce peaks need no 0.1 dB accuracy at 81 GHz, so trapezoidal 0.5 ps steps serve
.option method=trap reltol=1e-3

* 1.2 ns to settle, then 1 ns: one whole IF period of swing. Each state starts from
* its own operating point, because an idle detector's nodes drift for nanoseconds.
.tran 0.5p 2.2n 1.19n 0.5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress_det_on.txt all
alterparam det_en=0
reset
run
wrdata stress_det_off.txt all
.endc
.end
