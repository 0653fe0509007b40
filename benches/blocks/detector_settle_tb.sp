* detector block bench: threshold in both senses without carrier, and settling of the
* product after a swap change and after a code-like step with carrier

* supplies and a PTAT bias that scales with rppd, as the bias block makes it
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
vrsense rsense 0 1
xrsense rsense 0 0 rppd w=1u l=20u
bib vcc ib i=50u*(temper+273.15)/300.15*5208*(-i(vrsense))

* Taps as in detector_tb.sp, but written as B sources so that line 1 can move in
* the middle of a run: 0.25 V peak, 20 ps edges, 35 Ohm. Line n falls through its
* level n/8 of a period after line 0, shift moves every 45-degree line, and line 1
* moves by step degrees at tcode. carrier=0 leaves every tap at its DC level.
.param per=50p edge=20p amp=0.25 tap={vdd-1.2} carrier=0 shift=2 step=-1 tcode=4.5n
.func tri(x) {1 - 4*abs(x - floor(x) - 0.5)}
.func wave(d) {tap - carrier*amp*max(-1, min(1, per/(2*edge)*tri((time - d)/per + 0.25)))}
bz0 gz0 0 v = wave(0*per/8)
bf0 gf0 0 v = wave((1 + shift/45)*per/8 + step*per/360*u(time - tcode))
bz1 gz1 0 v = wave(2*per/8)
bf1 gf1 0 v = wave((3 + shift/45)*per/8)
bz2 gz2 0 v = wave(4*per/8)
bf2 gf2 0 v = wave((5 + shift/45)*per/8)
bz3 gz3 0 v = wave(6*per/8)
bf3 gf3 0 v = wave((7 + shift/45)*per/8)
rz0 gz0 z0 35
rz1 gz1 z1 35
rz2 gz2 z2 35
rz3 gz3 z3 35
rf0 gf0 f0 35
rf1 gf1 f1 35
rf2 gf2 f2 35
rf3 gf3 f3 35
* rest of each line: the core coupler and wiring
cz0 z0 0 30f
cz1 z1 0 30f
cz2 z2 0 30f
cz3 z3 0 30f
cf0 f0 0 30f
cf1 f1 0 30f
cf2 f2 0 30f
cf3 f3 0 30f

* quadrant 0; swap rises at tswap through 1 kOhm with a 20 ps edge when swap1=1
.param swap0=0 swap1=0 tswap=2.5n
vsel0 sel0 0 0
vsel1 sel1 0 0
vswap gswap 0 pwl(0 {swap0*vdd_logic} {tswap} {swap0*vdd_logic} {tswap+20p} {swap1*vdd_logic})
rswap gswap swap 1k
vden det_en 0 {vdd_logic}
cload cmp 0 10f

* product of quadrant 0 as a differential current, positive raises p0
iinj xdet.n0 xdet.p0 dc 0

xdet vcc vdl 0 ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector

.control
set num_threads=1
option klu
let failures = 0
let th_mv = vector(2)
let mo_gain = vector(2)

* Threshold without carrier, read as p0 - n0 where cmp switches. swap inverts the
* product inside the cells and leaves everything after them alone, so the two
* thresholds should agree, and half their difference is what the two passes leave
* of the offset after the cells.
foreach s 0 1
  alterparam swap0 = $s
  alterparam swap1 = $s
  reset
  dc iinj -100u 100u 0.05u
  let half = mean(v(vdl))/2
  let dpn = v(xdet.p0) - v(xdet.n0)
  let dmo = v(xdet.mo_p) - v(xdet.mo_n)
  let th = 1e30
  meas dc th find dpn when v(cmp)=$&half cross=1
  let m1 = 1e30
  meas dc m1 find dmo at=-5u
  let m2 = 1e30
  meas dc m2 find dmo at=5u
  let p1 = 1e30
  meas dc p1 find dpn at=-5u
  let p2 = 1e30
  meas dc p2 find dpn at=5u
  if th gt 1e29
    let const.failures = const.failures + 1
  end
  if m1 gt 1e29
    let const.failures = const.failures + 1
  end
  if m2 gt 1e29
    let const.failures = const.failures + 1
  end
  let const.th_mv[$s] = 1e3*th
  let const.mo_gain[$s] = (m2 - m1)/(p2 - p1)
end

* With carrier: 2 degrees off balance, swap rises at 2.5 ns and line 1 moves by
* -1 degree at 4.5 ns. Each reading is a one-period average ending at t. A code is
* the change that the 1-degree step makes, and a signal has settled once every
* later reading is within a fifth of a code of its final value.
alterparam carrier = 1
alterparam swap0 = 0
alterparam swap1 = 1
reset
tran 1p 6.5n 0 1p
let per = 50p
let dpn = v(xdet.p0) - v(xdet.n0)
let dmo = v(xdet.mo_p) - v(xdet.mo_n)
let final = vector(4)
let before = vector(2)
let settle = vector(4)
let events = vector(2)
let events[0] = 2.5n
let events[1] = 4.5n
let j = 0
foreach sig dpn dmo
  foreach e 0 1
    let tev = events[$e]
    let ta = tev + 1.4n
    let tb = tev + 2n
    let f = 1e30
    meas tran f avg $sig from=$&ta to=$&tb
    if f gt 1e29
      let const.failures = const.failures + 1
    end
    let final[2*j + $e] = f
  end
  let ta = 4.5n - 0.6n
  let tb = 4.5n
  let f = 1e30
  meas tran f avg $sig from=$&ta to=$&tb
  let before[j] = f
  let j = j + 1
end
let code_pn = abs(final[1] - before[0])
let code_mo = abs(final[3] - before[1])
let j = 0
foreach sig dpn dmo
  let code = code_pn
  if j eq 1
    let code = code_mo
  end
  foreach e 0 1
    let tev = events[$e]
    let f = final[2*j + $e]
    let last = per
    let k = 1
    while k le 140
      let tb = tev + per + (k - 1)*10p
      let ta = tb - per
      let a = 1e30
      meas tran a avg $sig from=$&ta to=$&tb
      if abs(a - f) gt code/5
        let last = tb - tev
      end
      let k = k + 1
    end
    let settle[2*j + $e] = 1e9*last
  end
  let j = j + 1
end

let value = 1e3*code_pn
echo code_pn_mv = $&value
let value = 1e3*code_mo
echo code_mo_mv = $&value
let value = 1e3*final[0]
echo swap_high_pn_mv = $&value
let value = settle[0]
echo settle_pn_swap_ns = $&value
let value = settle[1]
echo settle_pn_code_ns = $&value
let value = settle[2]
echo settle_mo_swap_ns = $&value
let value = settle[3]
echo settle_mo_code_ns = $&value

setplot const
let value = th_mv[0]
echo threshold_pn_mv_swap0 = $&value
let value = th_mv[1]
echo threshold_pn_mv_swap1 = $&value
let value = (th_mv[0] - th_mv[1])/2
echo threshold_pn_mv_two_pass = $&value
let value = mo_gain[0]
echo mo_gain_swap0 = $&value
let value = mo_gain[1]
echo mo_gain_swap1 = $&value
echo failed_measures = $&failures
.endc
.end
