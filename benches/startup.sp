* startup: bias under a 10 us supply ramp against a forced start

* supplies
vramp vcc_ramp 0 pwl(0 0 10u {vdd})
vlogic vlogic_ramp 0 pwl(0 0 10u {vdd_logic})
vforced vcc_forced 0 {vdd}
vlogicforced vlogic_forced 0 {vdd_logic}

* ramped copy, every output into a diode nMOS through an ammeter
xramp vcc_ramp vlogic_ramp 0 ok_ramp ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 bias
vm0 ib0 diode0 0
xn0 diode0 diode0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm1 ib1 diode1 0
xn1 diode1 diode1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm2 ib2 diode2 0
xn2 diode2 diode2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm3 ib3 diode3 0
xn3 diode3 diode3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm4 ib4 diode4 0
xn4 diode4 diode4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm5 ib5 diode5 0
xn5 diode5 diode5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm6 ib6 diode6 0
xn6 diode6 diode6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm7 ib7 diode7 0
xn7 diode7 diode7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm8 ib8 diode8 0
xn8 diode8 diode8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm9 ib9 diode9 0
xn9 diode9 diode9 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm10 ib10 diode10 0
xn10 diode10 diode10 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm11 ib11 diode11 0
xn11 diode11 diode11 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm12 ib12 diode12 0
xn12 diode12 diode12 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm13 ib13 diode13 0
xn13 diode13 diode13 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm14 ib14 diode14 0
xn14 diode14 diode14 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm15 ib15 diode15 0
xn15 diode15 diode15 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm16 ib16 diode16 0
xn16 diode16 diode16 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* forced copy
xforced vcc_forced vlogic_forced 0 ok_forced fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 fb16 bias
vmf0 fb0 fdiode0 0
xnf0 fdiode0 fdiode0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf1 fb1 fb1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf2 fb2 fb2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf3 fb3 fb3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf4 fb4 fb4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf5 fb5 fb5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf6 fb6 fb6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf7 fb7 fb7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf8 fb8 fb8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf9 fb9 fb9 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf10 fb10 fb10 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf11 fb11 fb11 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf12 fb12 fb12 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf13 fb13 fb13 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf14 fb14 fb14 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf15 fb15 fb15 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf16 fb16 fb16 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ic v(xforced.vbe)=0.82 v(xforced.mirror)={vdd-1.25}

.control
set num_threads=1
save all @n.xramp.xmstart.nsg13_hv_pmos[ids]
tran 10n 30u uic

* settled and forced currents
let iramp = -1
let iforced = -1
let tstart = -1
let okramp = -1
meas tran iramp avg i(vm0) from=28u to=30u
meas tran iforced avg i(vmf0) from=28u to=30u
meas tran tstart when i(vm0)=25u rise=1
meas tran okramp find v(ok_ramp) at=30u
if iramp < 0 | iforced <= 0 | tstart < 0 | okramp < 0
  echo "ERROR: a bias measure did not run"
  echo "measures_ok = 0"
else
  echo "measures_ok = 1"
end
let ratio = iramp/iforced
let iramp_ua = iramp*1e6
let iforced_ua = iforced*1e6
let tstart_us = tstart*1e6
echo "iout_forced_ua = $&iforced_ua"
echo "iout_ramp_ua = $&iramp_ua"
echo "settled_ratio = $&ratio"
echo "start_time_us = $&tstart_us"
echo "bias_ok_v = $&okramp"

* output spread and supply current at the end of the run
let last = length(time) - 1
let imin = 1
let imax = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let iout = i(vm$k)[last]
  if iout < imin
    let imin = iout
  end
  if iout > imax
    let imax = iout
  end
end
let imin_ua = imin*1e6
let imax_ua = imax*1e6
let ivcc_ma = -i(vforced)[last]*1e3
echo "iout_min_ua = $&imin_ua"
echo "iout_max_ua = $&imax_ua"
echo "ivcc_ma = $&ivcc_ma"
let istart_na = abs(@n.xramp.xmstart.nsg13_hv_pmos[ids][last])*1e9
let vsg_start = v(vcc_ramp)[last] - v(xramp.start)[last]
echo "startup_leak_na = $&istart_na"
echo "startup_vsg_v = $&vsg_start"

* collector-emitter voltage of the x8 group
let vce = v(xramp.collector8) - v(xramp.emitter8)
let vce_max = vecmax(vce)
let vce_end = vce[last]
echo "vce_max_v = $&vce_max"
echo "vce_settled_v = $&vce_end"
.endc
