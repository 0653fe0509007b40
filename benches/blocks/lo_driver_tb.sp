* lo_driver testbench: one line from an adder-like source into a core LO transistor and a detector tap

* supplies, the driver on its own source so that its current is read alone
vcc vcc 0 {vdd}
vdrv vccd 0 {vdd}

* 50 uA PTAT reference that scales with rppd, as the bias block makes it
vrt rt 0 1
xrt rt 0 0 rppd w=1u l=2u
bib vcc ib i=50u*(temper+273.15)/300.15*(-i(vrt))*583.93
btemp tk 0 v=temper+273.15

* Adder output as a Thevenin source with the 0-degree adder's 150 Ohm and its node
* capacitance. The swing at the driver input follows the differential half-swings
* that the first-cut whole chain gave at the adder outputs: 86, 59, 63 and 121 mV at
* tt, slow_hot, slow_cold and fast_cold. The corner is told from temper and vdd.
* Lower kthev to try a smaller adder swing.
.param kthev=1.57
ba sa 0 v=(temper > 60 ? 0.059 : (temper < 0 ? ({vdd} > 2.5 ? 0.121 : 0.063) : 0.086))*sin(2*pi*20g*time)*min(1, time/0.3n)
bap sp 0 v={vdd}-0.25+0.5*kthev*v(sa)
ban sn 0 v={vdd}-0.25-0.5*kthev*v(sa)
rap sp ap 150
ran sn an 150
xcap ap 0 cap_cmim w=3.05u l=3.05u
xcan an 0 cap_cmim w=3.05u l=3.05u
cap ap 0 24f
can an 0 24f

* device under test
xd vccd 0 ib ap an lo tap lo_driver

* Core LO transistor on its group node, as in shm_core: the two RF devices of the
* group on top, the other three LO transistors as their 1.5 mA average.
xqlo ga lo 0 0 npn13G2 Nx=4
vrb vrb 0 {vdd-0.65}
xqr1 ifp vrb ga 0 npn13G2 Nx=2
xqr2 ifn vrb ga 0 npn13G2 Nx=2
xrlp vcc ifp 0 rppd w=4u l=5.31u
xrln vcc ifn 0 rppd w=4u l=5.31u
igrp ga 0 1.5m
cw_ga ga 0 3f
cw_lo lo 0 14f
cw_tap tap 0 12f

* detector tap: two 60 fF couplers, each into a multiplier port of two Nx=1 bases
* biased through 8 kOhm from 0.35 V below vcc
vdl dl 0 {vdd-0.35}
xcza tap bza cap_cmim w=6.3u l=6.3u
xczb tap bzb cap_cmim w=6.3u l=6.3u
xrza dl bza 0 rppd w=0.5u l=15.3u
xrzb dl bzb 0 rppd w=0.5u l=15.3u
cw_bza bza 0 3f
cw_bzb bzb 0 3f
xqza1 vcc bza eza 0 npn13G2 Nx=1
xqza2 vcc bza eza 0 npn13G2 Nx=1
xqzb1 vcc bzb ezb 0 npn13G2 Nx=1
xqzb2 vcc bzb ezb 0 npn13G2 Nx=1
ieza eza 0 0.3m
iezb ezb 0 0.3m
cw_z tap 0 3f

.options reltol=1e-4 method=gear

.control
set num_threads=1

* I*R of the limiter from its quiescent drop, where each side carries half the tail
op
let ir_v = 2*(v(vccd)-v(xd.c1))
set ir_text = "$&ir_v"

* 2 ns to settle the class-C loop, then 1 ns of whole periods
tran 0.25p 3n 0 0.25p
let ir_v = $ir_text
let kt_mv = 8.617333e-2*mean(v(tk))
let vin = v(ap)-v(an)
let vlim = v(xd.c1)-v(xd.c2)
let vlo = v(lo)
let vtap = v(tap)
let ci = vin*cos(2*pi*20g*time)
let si = vin*sin(2*pi*20g*time)
let co = v(lo)*cos(2*pi*20g*time)
let so = v(lo)*sin(2*pi*20g*time)
let ct = v(tap)*cos(2*pi*20g*time)
let st = v(tap)*sin(2*pi*20g*time)

* collector-emitter voltages of the driver's npn13G2 groups
let vce_stage1 = v(xd.p1)-v(xd.tp1)
let vce_stage2 = v(xd.m1)-v(xd.tm1)
let vce_limit1 = v(xd.c1)-v(xd.te)
let vce_limit2 = v(xd.c2)-v(xd.te)
let vce_follow = v(xd.vcce)-v(tap)
let vce_sink = v(tap)-v(xd.sea)
let vce_replica = v(xd.vb)

let nfail = 0
foreach m ci si co so ct st
  let x_$m = 1e9
  meas tran x_$m integ $m from=2n to=3n
  if x_$m = 1e9
    echo "error: $m measure failed"
    let nfail = nfail + 1
  end
end
foreach m vlim vlo vtap vin
  let high = 1e9
  let low = 1e9
  meas tran high max $m from=2n to=3n
  meas tran low min $m from=2n to=3n
  if high = 1e9 | low = 1e9
    echo "error: $m measure failed"
    let nfail = nfail + 1
  end
  let swing_$m = (high-low)/2
end
let vce_min_v = 10
let vce_max_v = 0
foreach m vce_stage1 vce_stage2 vce_limit1 vce_limit2 vce_follow vce_sink vce_replica
  let high = 1e9
  let low = 1e9
  meas tran high max $m from=2n to=3n
  meas tran low min $m from=2n to=3n
  if high = 1e9 | low = 1e9
    echo "error: $m measure failed"
    let nfail = nfail + 1
  end
  let vce_min_v = min(vce_min_v, low)
  let vce_max_v = max(vce_max_v, high)
  echo "$m: $&low to $&high V"
end
let idrv = 1e9
meas tran idrv avg i(vdrv) from=2n to=3n

if nfail = 0
  let zin = x_ci - j(x_si)
  let zlo = x_co - j(x_so)
  let ztap = x_ct - j(x_st)
  let input_mv = 1e3*swing_vin
  let swing_ratio = swing_vlim/ir_v
  let lo_mv = 1e3*2e9*sqrt(x_co^2+x_so^2)
  let lo_peak_mv = 1e3*swing_vlo
  let lo_kt = lo_mv/kt_mv
  let tap_mv = 1e3*2e9*sqrt(x_ct^2+x_st^2)
  let delay_deg = 180/pi*ph(zin/zlo)
  let tap_to_lo_deg = 180/pi*ph(ztap/zlo)
  let idrv_ma = -1e3*idrv
  echo "input_mv = $&input_mv"
  echo "ir_v = $&ir_v"
  echo "swing_ratio = $&swing_ratio"
  echo "lo_mv = $&lo_mv"
  echo "lo_peak_mv = $&lo_peak_mv"
  echo "lo_kt = $&lo_kt"
  echo "tap_mv = $&tap_mv"
  echo "delay_deg = $&delay_deg"
  echo "tap_to_lo_deg = $&tap_to_lo_deg"
  echo "idrv_ma = $&idrv_ma"
  echo "vce_min_v = $&vce_min_v"
  echo "vce_max_v = $&vce_max_v"
end
.endc
.end
