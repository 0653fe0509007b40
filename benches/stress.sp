* stress: whole receiver at -12 dBm RF, detector on and off, largest npn13G2 Vce
.param flo=20g frf=81g prf_dbm=-12 plo_dbm=0
.param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0 det_en=1
.include benches/rodoc_fixture.inc
.include benches/rodoc_static.inc
.include circuits/lo_path.sp
.include circuits/rodoc.sp

.include benches/npn_nodes.inc

* 1.5 ns to settle, then 1 ns: one whole IF period of swing
.tran 0.25p 2.5n 1.49n 0.25p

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
