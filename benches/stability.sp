* stability: loop gain of each feedback loop at its operating point, and a reference step
.param flo=20g frf=81g prf_dbm=-300 plo_dbm=0
.param code0=6 code1=6 code2=6 code3=6 sel=0 swap=0
.include benches/rodoc_fixture.inc
.include benches/rodoc_static.inc
.include circuits/lo_path.sp
.include circuits/rodoc.sp
vdet det_en 0 0

* The class-C loop is read with the LO off: the replica's average transconductance
* equals its small-signal one at the same average current, so the loop gain at the
* operating point stands for the running loop.
* Each loop is read with two AC current injections, one at the node where the loop's
* controlled current returns and one at its controlling node. With the rest of the
* network reciprocal, the two sets of node voltages give the loop gain exactly
* (rodoc.post), without a probe in the circuit.
.param inject=0
iinj0 0 xr.xlo.xd0.vb dc 0 ac {inject == 0 ? 1 : 0}
iinj1 0 xr.xlo.xd0.br dc 0 ac {inject == 1 ? 1 : 0}
iinj2 0 xr.xlo.xd1.vb dc 0 ac {inject == 2 ? 1 : 0}
iinj3 0 xr.xlo.xd1.br dc 0 ac {inject == 3 ? 1 : 0}
iinj4 0 xr.xlo.xbias.collector8 dc 0 ac {inject == 4 ? 1 : 0}
iinj5 0 xr.xlo.xbias.mirror dc 0 ac {inject == 5 ? 1 : 0}

* reference step for the transient: 12.5 uA more into the summing node of driver 0
istep 0 xr.xlo.xd0.vb dc 0 pulse(0 12.5u 1.5n 20p 20p 10n 20n)

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  alterparam inject = $k
  reset
  ac dec 20 1e6 1e11
  wrdata loop_$k v(xr.xlo.xd0.vb) v(xr.xlo.xd0.br) v(xr.xlo.xd1.vb) v(xr.xlo.xd1.br) v(xr.xlo.xbias.collector8) v(xr.xlo.xbias.mirror)
end
alterparam inject = 9
reset
option reltol=1e-3 method=trap
tran 1.5p 3.5n 0 1.5p
wrdata step.txt v(xr.xlo.xd0.vb)
.endc
.end
