* chain: whole receiver at mid-scale codes, 81 GHz at -30 dBm to 1 GHz
.param flo=20g frf=81g prf_dbm=-30 plo_dbm=0
.param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0
.include benches/rodoc_fixture.inc
.include benches/rodoc_static.inc
.include circuits/lo_path.sp
.include circuits/rodoc.sp

* detector off, as in operation
vdet det_en 0 0

.include benches/npn_nodes.inc
.save v(ifl_p) v(ifl_n) i(vcc)
.save v(xr.lo0) v(xr.lo1) v(xr.lo2) v(xr.lo3) v(xr.lo4) v(xr.lo5) v(xr.lo6) v(xr.lo7)

* Trapezoidal 0.5 ps steps at reltol 1e-3 keep the gain within 0.05 dB of a 0.25 ps,
* 1e-4 gear run in half its time; gear damps the 81 GHz tone and read 0.4 dB low at 0.5 ps.
.option method=trap reltol=1e-3

* 2 ns to settle, then 1 ns of whole periods of 1, 20, 80 and 81 GHz
.tran 0.5p 3n 1.99n 0.5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt all
.endc
.end
