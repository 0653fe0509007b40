* detector block bench: product slope and decisions with 20 GHz taps

* supplies and a PTAT bias that scales with rppd, as the bias block makes it
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
vrsense rsense 0 1
xrsense rsense 0 0 rppd w=1u l=20u
bib vcc ib i=50u*(temper+273.15)/300.15*5208*(-i(vrsense))

* taps: line k crosses k/8 of a period after line 0 and is inverted, 150 mV peak
* through 60 Ohm with 12 ps edges; shift0 and shift3 move line 1 and line 7 in degrees
.param per=50p edge=12p amp=0.15 tap={vdd-1.2}
.param shift0=0 shift3=0 sel=0 swap=0
vz0 gz0 0 pulse({tap+amp} {tap-amp} {per+0*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf0 gf0 0 pulse({tap+amp} {tap-amp} {per+(1+shift0/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz1 gz1 0 pulse({tap+amp} {tap-amp} {per+2*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf1 gf1 0 pulse({tap+amp} {tap-amp} {per+3*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz2 gz2 0 pulse({tap+amp} {tap-amp} {per+4*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf2 gf2 0 pulse({tap+amp} {tap-amp} {per+5*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vz3 gz3 0 pulse({tap+amp} {tap-amp} {per+6*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
vf3 gf3 0 pulse({tap+amp} {tap-amp} {per+(7+shift3/45)*per/8-edge/2} {edge} {edge} {per/2-edge} {per})
rz0 gz0 z0 60
rz1 gz1 z1 60
rz2 gz2 z2 60
rz3 gz3 z3 60
rf0 gf0 f0 60
rf1 gf1 f1 60
rf2 gf2 f2 60
rf3 gf3 f3 60

* controls
vsel0 sel0 0 {(sel-2*floor(sel/2))*vdd_logic}
vsel1 sel1 0 {floor(sel/2)*vdd_logic}
vswap swap 0 {swap*vdd_logic}
vden det_en 0 {vdd_logic}
cload cmp 0 10f

xdet vcc vdl 0 ib z0 z1 z2 z3 f0 f1 f2 f3 sel0 sel1 swap det_en cmp detector

.control
set num_threads=1
option klu
save v(xdet.mo_p) v(xdet.mo_n) v(cmp) v(vdl) i(vcc) i(vdl)
let mo_mv = vector(8)*0
let idx = 0
let failures = 0
let wrong = 0

* 16 ns covers the low-pass and most of the HBT thermal settling (about 5 ns);
* the product is averaged over the last 80 LO periods
foreach k 0 3
  foreach s 0 1
    foreach d -2 2
      alterparam sel = $k
      alterparam swap = $s
      alterparam shift0 = 0
      alterparam shift3 = 0
      alterparam shift$k = $d
      reset
      tran 1p 16n 0 1p
      let dmo = v(xdet.mo_p) - v(xdet.mo_n)
      let mo = 1e30
      meas tran mo avg dmo from=12n to=16n
      let level = 1e30
      meas tran level avg v(cmp) from=15n to=16n
      let idd = 1e30
      meas tran idd avg i(vcc) from=12n to=16n
      let idd_logic = 1e30
      meas tran idd_logic avg i(vdl) from=12n to=16n
      if mo gt 1e29
        let const.failures = const.failures + 1
      end
      if level gt 1e29
        let const.failures = const.failures + 1
      end
      if idd gt 1e29
        let const.failures = const.failures + 1
      end
      if idd_logic gt 1e29
        let const.failures = const.failures + 1
      end

* cmp = 1 when line 2k+1 is early (d1 < d2) with swap low, inverted with swap high
      let bit = level gt mean(v(vdl))/2
      let expect = (($d lt 0) and ($s eq 0)) or (($d gt 0) and ($s eq 1))
      if bit ne expect
        let const.wrong = const.wrong + 1
      end
      let const.mo_mv[const.idx] = 1e3*mo
      let value = 1e3*mo
      echo mo_mv_sel{$k}_swap{$s}_shift{$d} = $&value
      echo cmp_sel{$k}_swap{$s}_shift{$d} = $&bit
      if const.idx eq 0
        let value = -1e3*idd
        echo idd_ma = $&value
        let value = -1e3*idd_logic
        echo idd_logic_ma = $&value
      end
      let const.idx = const.idx + 1
    end
  end
end

* slope per degree of line 2k+1 and the shift at which the average crosses zero
setplot const
let idx = 0
foreach k 0 3
  foreach s 0 1
    let slope = (mo_mv[idx+1] - mo_mv[idx])/4
    let balance = -(mo_mv[idx+1] + mo_mv[idx])/2/slope
    echo slope_mv_per_deg_sel{$k}_swap{$s} = $&slope
    echo balance_deg_sel{$k}_swap{$s} = $&balance
    let idx = idx + 2
  end
end
echo wrong_decisions = $&wrong
echo failed_measures = $&failures
.endc
.end
