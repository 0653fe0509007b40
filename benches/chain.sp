* chain: whole receiver at mid-scale codes, 81 GHz at -30 dBm to 1 GHz
.param flo=20g frf=81g prf_dbm=-30 plo_dbm=0
.param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0 det_en=1
.include benches/rodoc_fixture.inc
.include benches/rodoc_static.inc
.include circuits/lo_path.sp
.include circuits/rodoc.sp

.include benches/npn_nodes.inc
.save v(ifl_p) v(ifl_n) i(vcc)

* 2 ns to settle, then 1 ns: whole periods of 1, 20, 80 and 81 GHz
.tran 0.25p 3n 1.99n 0.25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt all
.endc
.end
