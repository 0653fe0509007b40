* detector block bench: product slope, balance, decisions and line loads with 20 GHz taps

* supplies and a PTAT bias that scales with rppd, as the bias block makes it
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
vrsense rsense 0 1
xrsense rsense 0 0 rppd w=1u l=20u
bib vcc ib i=50u*(temper+273.15)/300.15*5208*(-i(vrsense))

* Taps as the line followers give them: 0.25 V peak, 20 ps edges, 35 Ohm.
* Line n crosses n/8 of a period after line 0; shift moves every 45-degree line
* by that many degrees, so each quadrant sees its own 45-degree line move.
.param per=50p edge=20p amp=0.25 tap={vdd-1.2} shift=0
vz0 gz0 0 pulse({tap+amp} {tap-amp} {per+0*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf0 gf0 0 pulse({tap+amp} {tap-amp} {per+(1+shift/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz1 gz1 0 pulse({tap+amp} {tap-amp} {per+2*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf1 gf1 0 pulse({tap+amp} {tap-amp} {per+(3+shift/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz2 gz2 0 pulse({tap+amp} {tap-amp} {per+4*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf2 gf2 0 pulse({tap+amp} {tap-amp} {per+(5+shift/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz3 gz3 0 pulse({tap+amp} {tap-amp} {per+6*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf3 gf3 0 pulse({tap+amp} {tap-amp} {per+(7+shift/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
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

* Controls: after t0, swap toggles every seg and sel steps every two, so that
* segment i watches quadrant floor(i/2) with swap i mod 2. det_en falls after
* the eighth segment for the idle current. 20 ps edges through 1 kOhm.
* swap inverts the product ahead of its 0.2 ns pole, and with a line 2 degrees
* off it takes up to 1.2 ns at the slow corners to settle within a fifth of a
* degree. Each reading averages the last 0.4 ns of its 1.5 ns segment.
.param t0=2n seg=1.5n ramp=20p
vsw gsw 0 pwl(0 0 {t0+1*seg} 0 {t0+1*seg+ramp} {vdd_logic} {t0+2*seg} {vdd_logic} {t0+2*seg+ramp} 0
+ {t0+3*seg} 0 {t0+3*seg+ramp} {vdd_logic} {t0+4*seg} {vdd_logic} {t0+4*seg+ramp} 0
+ {t0+5*seg} 0 {t0+5*seg+ramp} {vdd_logic} {t0+6*seg} {vdd_logic} {t0+6*seg+ramp} 0
+ {t0+7*seg} 0 {t0+7*seg+ramp} {vdd_logic})
vs0 gs0 0 pwl(0 0 {t0+2*seg} 0 {t0+2*seg+ramp} {vdd_logic} {t0+4*seg} {vdd_logic} {t0+4*seg+ramp} 0
+ {t0+6*seg} 0 {t0+6*seg+ramp} {vdd_logic})
vs1 gs1 0 pwl(0 0 {t0+4*seg} 0 {t0+4*seg+ramp} {vdd_logic})
vde gde 0 pwl(0 {vdd_logic} {t0+8*seg} {vdd_logic} {t0+8*seg+ramp} 0)
rsw gsw swap 1k
rs0 gs0 sel0 1k
rs1 gs1 sel1 1k
rde gde det_en 1k
cload cmp 0 10f

xdet vcc vdl 0 ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector

.control
set num_threads=1
option klu
save v(xdet.mo_p) v(xdet.mo_n) v(xdet.p0) v(xdet.n0) v(xdet.p1) v(xdet.n1) v(xdet.p2) v(xdet.n2)
+ v(xdet.p3) v(xdet.n3) v(f0) i(vcc) i(vdl)
let failures = 0
let mo_mv = vector(16)
let pn_mv = vector(16)
let cross_ps = vector(16)
let settled = 1.1n
let tstart = 2n
let tseg = 1.5n

* one run each side of balance
let run = 0
foreach d -2 2
  alterparam shift = $d
  reset
  tran 1p 14.5n 0 1p
  let dmo = v(xdet.mo_p) - v(xdet.mo_n)
  let vtap = mean(v(f0))
  foreach k 0 1 2 3
    let dpn = v(xdet.p$k) - v(xdet.n$k)
    foreach s 0 1
      let i = 2*$k + $s
      let ta = const.tstart + i*const.tseg + const.settled
      let tb = const.tstart + (i+1)*const.tseg
      let mo = 1e30
      meas tran mo avg dmo from=$&ta to=$&tb
      let pn = 1e30
      meas tran pn avg dpn from=$&ta to=$&tb
      let cross = 1e30
      meas tran cross when v(f0)=$&vtap fall=1 from=$&ta
      if mo gt 1e29
        let const.failures = const.failures + 1
      end
      if pn gt 1e29
        let const.failures = const.failures + 1
      end
      if cross gt 1e29
        let const.failures = const.failures + 1
      end
      let const.mo_mv[const.run*8+i] = 1e3*mo
      let const.pn_mv[const.run*8+i] = 1e3*pn
      let const.cross_ps[const.run*8+i] = 1e12*(cross - floor(cross/50p)*50p)
    end
  end
  if const.run eq 0
    let ton = const.tstart + 0.1n
    let toff = const.tstart + 0.4n
    let tidle = const.tstart + 8*const.tseg + 0.2n
    let tend = const.tstart + 8*const.tseg + 0.5n
    let ion = 1e30
    meas tran ion avg i(vcc) from=$&ton to=$&toff
    let ioff = 1e30
    meas tran ioff avg i(vcc) from=$&tidle to=$&tend
    let ilogic = 1e30
    meas tran ilogic avg i(vdl) from=$&ton to=$&toff
    if ion gt 1e29
      let const.failures = const.failures + 1
    end
    if ioff gt 1e29
      let const.failures = const.failures + 1
    end
    let value = -1e3*ion
    echo idd_on_ma = $&value
    let value = -1e3*ioff
    echo idd_off_ma = $&value
    let value = -1e3*ilogic
    echo idd_logic_ma = $&value
  end
  let const.run = const.run + 1
end

* Slopes per degree of the 45-degree line and the shift at which each reading
* balances. swap inverts the product inside the cells, so p - n and mo change sign
* with it, and the two-pass figure is the mean of the two balances.
setplot const
let slope_min = 1e30
let pn_min = 1e30
foreach k 0 1 2 3
  let two_pass = 0
  let two_pass_pn = 0
  foreach s 0 1
    let i = 2*$k + $s
    let slope = (mo_mv[8+i] - mo_mv[i])/4
    let slope_pn = (pn_mv[8+i] - pn_mv[i])/4
    let balance = -(mo_mv[8+i] + mo_mv[i])/2/slope
    let balance_pn = -(pn_mv[8+i] + pn_mv[i])/2/slope_pn
    let two_pass = two_pass + balance/2
    let two_pass_pn = two_pass_pn + balance_pn/2
    echo slope_mo_mv_per_deg_sel{$k}_swap{$s} = $&slope
    echo slope_pn_mv_per_deg_sel{$k}_swap{$s} = $&slope_pn
    echo balance_deg_sel{$k}_swap{$s} = $&balance
    echo balance_pn_deg_sel{$k}_swap{$s} = $&balance_pn
    if abs(slope) lt slope_min
      let slope_min = abs(slope)
    end
    if abs(slope_pn) lt pn_min
      let pn_min = abs(slope_pn)
    end
  end
  echo two_pass_deg_sel{$k} = $&two_pass
  echo two_pass_pn_deg_sel{$k} = $&two_pass_pn
end

* crossing of line 1 in every segment: its spread is the load change with sel and swap
let spread0 = (vecmax(cross_ps[0,7]) - vecmin(cross_ps[0,7]))*360/50
let spread1 = (vecmax(cross_ps[8,15]) - vecmin(cross_ps[8,15]))*360/50
let spread = spread0
if spread1 gt spread
  let spread = spread1
end
echo line_load_spread_deg = $&spread
echo slope_mo_min_mv_per_deg = $&slope_min
echo slope_pn_min_mv_per_deg = $&pn_min
echo failed_measures = $&failures
.endc
.end
