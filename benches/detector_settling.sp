* detector_settling: filter and comparator decide within 80 ns, without carrier

* supplies
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}

* 50 uA PTAT reference that scales with rppd, as the bias block makes it
vrsense rsense 0 1
xrsense rsense 0 0 rppd w=1u l=20u
bib vcc ib i=50u*(temper+273.15)/300.15*5208*(-i(vrsense))

* silent taps at their DC level, quadrant 0, swap low
vtap gtap 0 {vdd-1.2}
rz0 gtap z0 35
rz1 gtap z1 35
rz2 gtap z2 35
rz3 gtap z3 35
rf0 gtap f0 35
rf1 gtap f1 35
rf2 gtap f2 35
rf3 gtap f3 35
vsel0 sel0 0 0
vsel1 sel1 0 0
vswap swap 0 0
cload cmp 0 10f

* det_en low until tden when den0 = 0, through 1 kOhm with a 20 ps edge
.param den0=1 tden=10n
vden gden 0 pwl(0 {den0*vdd_logic} {tden} {den0*vdd_logic} {tden+20p} {vdd_logic})
rden gden det_en 1k

* Product of quadrant 0 as a differential current: positive raises p0 and lowers n0.
* 0.2 mA a side is 0.67 V of product, past the fold of both cells, so it is the
* largest step the search can make at the multiplier output.
.param istart=0 ifinal=0 tstep=10n
iinj xdet.n0 xdet.p0 dc 0 pwl(0 {istart} {tstep} {istart} {tstep+0.1n} {ifinal})

xdet vcc vdl 0 ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector

.control
set num_threads=1
let failures = 0
let wrong = 0
let imax = 200u
* a quarter of a code at the specification's lowest slope of 5 mV a code
let vover = 1.25m
let limit = 80n
let half = 0
let lo = 0
let hi = 0
let ith = 0
let iover = 0
let high = 1
let settle_up = 0
let settle_down = 0
let settle_enable = 0

* threshold: coarse and fine sweeps of the product current
dc iinj -200u 200u 2u
let half = mean(v(vdl))/2
let const.half = half
let ith = 1e30
meas dc ith when v(cmp)=$&half cross=1
if ith gt 1e29
  let const.failures = const.failures + 1
  let ith = 0
end
let const.lo = ith - 4u
let const.hi = ith + 4u
let lo = const.lo
let hi = const.hi
dc iinj $&lo $&hi 0.02u
let half = const.half
let lo = const.lo
let hi = const.hi
let dpn = v(xdet.p0) - v(xdet.n0)
let ith2 = 1e30
meas dc ith2 when v(cmp)=$&half cross=1
let lo = lo + 0.5u
let hi = hi - 0.5u
let pnlo = 1e30
meas dc pnlo find dpn at=$&lo
let pnhi = 1e30
meas dc pnhi find dpn at=$&hi
let clo = 1e30
meas dc clo find v(cmp) at=$&lo
if pnhi gt 1e29
  let const.failures = const.failures + 1
end
if ith2 gt 1e29
  let const.failures = const.failures + 1
  let ith2 = const.lo + 4u
end
if pnlo gt 1e29
  let const.failures = const.failures + 1
end
if clo gt 1e29
  let const.failures = const.failures + 1
end
let const.ith = ith2
let rdiff = (pnhi - pnlo)/(hi - lo)
let const.iover = const.vover/rdiff
* high is the side of the sweep on which cmp ends high
let const.high = 1
if clo gt half
  let const.high = -1
end
let value = 1e6*ith2
echo threshold_ua = $&value

* from the far side of the high state to just past the threshold: cmp falls
let value = const.high*const.imax
alterparam istart = $&value
let value = const.ith - const.high*const.iover
alterparam ifinal = $&value
alterparam den0 = 1
reset
tran 0.1n 100n 0 0.2n
let half = const.half
let edge = 1e30
meas tran edge when v(cmp)=$&half cross=LAST from=10n
let final = 1e30
meas tran final avg v(cmp) from=90n to=100n
if edge gt 1e29
  let const.failures = const.failures + 1
end
if final gt half
  let const.wrong = const.wrong + 1
end
let const.settle_down = (edge - 10n)*1e9

* from the far side of the low state to just past the threshold: cmp rises
let value = -const.high*const.imax
alterparam istart = $&value
let value = const.ith + const.high*const.iover
alterparam ifinal = $&value
reset
tran 0.1n 100n 0 0.2n
let half = const.half
let edge = 1e30
meas tran edge when v(cmp)=$&half cross=LAST from=10n
let final = 1e30
meas tran final avg v(cmp) from=90n to=100n
if edge gt 1e29
  let const.failures = const.failures + 1
end
if final lt half
  let const.wrong = const.wrong + 1
end
let const.settle_up = (edge - 10n)*1e9

* det_en raised with the product just past the threshold on the high side: cmp leaves 0
let value = const.ith + const.high*const.iover
alterparam istart = $&value
alterparam ifinal = $&value
alterparam den0 = 0
reset
tran 0.1n 100n 0 0.2n
let half = const.half
let before = 1e30
meas tran before avg v(cmp) from=5n to=10n
let edge = 1e30
meas tran edge when v(cmp)=$&half cross=LAST from=10n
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
let const.settle_enable = (edge - 10n)*1e9

setplot const
let settle = settle_up
if settle_down gt settle
  let settle = settle_down
end
if settle_enable gt settle
  let settle = settle_enable
end
let settled = (settle lt limit*1e9) and (wrong eq 0) and (failures eq 0)
* a wrong or unmeasured decision counts as never settled
if (wrong gt 0) or (failures gt 0)
  let settle = 1000
end
echo settle_up_ns = $&settle_up
echo settle_down_ns = $&settle_down
echo settle_enable_ns = $&settle_enable
echo settle_ns = $&settle
echo settled = $&settled
echo wrong_decisions = $&wrong
echo failed_measures = $&failures
.endc
.end
