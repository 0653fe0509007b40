* detector block bench: comparator threshold and settling without carrier

* supplies and a PTAT bias that scales with rppd, as the bias block makes it
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
vrsense rsense 0 1
xrsense rsense 0 0 rppd w=1u l=20u
bib vcc ib i=50u*(temper+273.15)/300.15*5208*(-i(vrsense))

* silent taps at their DC level, sel = 1, swap low
.param tap={vdd-1.2}
vtap gtap 0 {tap}
rz0 gtap z0 60
rz1 gtap z1 60
rz2 gtap z2 60
rz3 gtap z3 60
rf0 gtap f0 60
rf1 gtap f1 60
rf2 gtap f2 60
rf3 gtap f3 60
vsel0 sel0 0 {vdd_logic}
vsel1 sel1 0 0
vswap swap 0 0
cload cmp 0 10f

* Differential current into the product nodes, positive raises mo_p: cmp = 0.
* 0.5 mA per side is the whole tail of each multiplier, beyond any average
* the cells can give. The final value sits 0.25 degree past the threshold.
.param imax=0.5m ifinal=0 tstep=10n den_on=1 tden=10n
iinjp 0 xdet.mo_p pwl(0 {imax} {tstep} {imax} {tstep+0.1n} {ifinal})
iinjn xdet.mo_n 0 pwl(0 {imax} {tstep} {imax} {tstep+0.1n} {ifinal})
vden det_en 0 pwl(0 {den_on*vdd_logic} {tden} {den_on*vdd_logic} {tden+0.1n} {vdd_logic})
visweep isweep 0 0
bsweepp 0 xdet.mo_p i=v(isweep)
bsweepn xdet.mo_n 0 i=v(isweep)

xdet vcc vdl 0 ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector

.control
set num_threads=1
let failures = 0
let wrong = 0
let half = 0
let ilow = 0
let ihigh = 0
let settle_up = 0
let settle_down = 0
let enable = 0
* 0.25 degree at 1.8 mV per degree
let vover = 0.45e-3

* threshold: slow sweep with the step sources at zero
alterparam imax = 0
alterparam ifinal = 0
reset
dc visweep -20u 20u 0.02u
let dmo = v(xdet.mo_p) - v(xdet.mo_n)
let half = mean(v(vdl))/2
let const.half = half
let vth = 1e30
meas dc vth find dmo when v(cmp)=$&half cross=1
let vlow = vth - vover
let vhigh = vth + vover
let ilow = 1e30
meas dc ilow when dmo=$&vlow cross=1
let ihigh = 1e30
meas dc ihigh when dmo=$&vhigh cross=1
if vth gt 1e29
  let const.failures = const.failures + 1
end
if ilow gt 1e29
  let const.failures = const.failures + 1
end
if ihigh gt 1e29
  let const.failures = const.failures + 1
end
let const.ilow = ilow
let const.ihigh = ihigh
echo threshold_v = $&vth

* from the positive extreme to just below the threshold: cmp rises
let value = const.ilow
alterparam imax = 0.5m
alterparam ifinal = $&value
alterparam den_on = 1
reset
tran 0.1n 100n 0 0.1n
let half = const.half
let edge = 1e30
meas tran edge when v(cmp)=$&half rise=1 from=10n
let final = 1e30
meas tran final avg v(cmp) from=90n to=100n
if edge gt 1e29
  let const.failures = const.failures + 1
end
if final lt half
  let const.wrong = const.wrong + 1
end
let const.settle_up = (edge - 10n)*1e9

* from the negative extreme to just above the threshold: cmp falls
let value = const.ihigh
alterparam imax = -0.5m
alterparam ifinal = $&value
reset
tran 0.1n 100n 0 0.1n
let half = const.half
let edge = 1e30
meas tran edge when v(cmp)=$&half fall=1 from=10n
let final = 1e30
meas tran final avg v(cmp) from=90n to=100n
if edge gt 1e29
  let const.failures = const.failures + 1
end
if final gt half
  let const.wrong = const.wrong + 1
end
let const.settle_down = (edge - 10n)*1e9

* det_en raised together with a product just below the threshold: cmp leaves 0 and rises
let value = const.ilow
alterparam imax = 0
alterparam ifinal = $&value
alterparam tstep = 10n
alterparam den_on = 0
reset
tran 0.1n 100n 0 0.1n
let half = const.half
let before = 1e30
meas tran before avg v(cmp) from=5n to=10n
let edge = 1e30
meas tran edge when v(cmp)=$&half rise=1 from=10n
let final = 1e30
meas tran final avg v(cmp) from=90n to=100n
if before gt 1e29
  let const.failures = const.failures + 1
end
if edge gt 1e29
  let const.failures = const.failures + 1
end
if before gt half
  let const.wrong = const.wrong + 1
end
if final lt half
  let const.wrong = const.wrong + 1
end
let const.enable = (edge - 10n)*1e9

setplot const
let settle = settle_up
if settle_down gt settle
  let settle = settle_down
end
echo settle_up_ns = $&settle_up
echo settle_down_ns = $&settle_down
echo settle_ns = $&settle
echo enable_ns = $&enable
echo wrong_decisions = $&wrong
echo failed_measures = $&failures
.endc
.end
