* core_tb: rf_match, shm_core and if_buffer from 81 GHz at -30 dBm to the 1 GHz IF

vcc vcc 0 {vdd}

* bias currents, 50 uA PTAT scaled by an rppd like the bias block's reference
vrt rt 0 1
xrt rt 0 0 rppd w=1u l=2u
bibc vcc ibc i=50u*(temper+273.15)/300.15*(-i(vrt))*583.93
bibb vcc ibb i=50u*(temper+273.15)/300.15*(-i(vrt))*583.93

* LO stand-in for the eight lo_drivers
* Line k is 250 mV at 20 GHz delayed by k/8 period, behind 25 ohm and a 150 fF
* coupler, biased through 2 kOhm. The bias gives 2 mA per group at each corner.
* It starts about 150 mV high, where the groups draw 2 mA without LO, and ramps
* down with the LO amplitude over 1 ns, so the IF nodes do not step at start.
blob vlob 0 v=0.650-7.2e-4*(temper-27)+1.29e-6*(temper-27)^2+(0.148-1.3e-4*(temper-27))*max(0,1-time/1n)
blo0 s0 0 v=0.25*sin(2*pi*20g*time)*min(1,time/1n)
blo1 s1 0 v=0.25*sin(2*pi*20g*(time-6.25p))*min(1,time/1n)
blo2 s2 0 v=0.25*sin(2*pi*20g*(time-12.5p))*min(1,time/1n)
blo3 s3 0 v=0.25*sin(2*pi*20g*(time-18.75p))*min(1,time/1n)
blo4 s4 0 v=0.25*sin(2*pi*20g*(time-25p))*min(1,time/1n)
blo5 s5 0 v=0.25*sin(2*pi*20g*(time-31.25p))*min(1,time/1n)
blo6 s6 0 v=0.25*sin(2*pi*20g*(time-37.5p))*min(1,time/1n)
blo7 s7 0 v=0.25*sin(2*pi*20g*(time-43.75p))*min(1,time/1n)
rlo0 s0 d0 25
rlo1 s1 d1 25
rlo2 s2 d2 25
rlo3 s3 d3 25
rlo4 s4 d4 25
rlo5 s5 d5 25
rlo6 s6 d6 25
rlo7 s7 d7 25
xclo0 d0 lo0 cap_cmim w=10u l=10u
xclo1 d1 lo1 cap_cmim w=10u l=10u
xclo2 d2 lo2 cap_cmim w=10u l=10u
xclo3 d3 lo3 cap_cmim w=10u l=10u
xclo4 d4 lo4 cap_cmim w=10u l=10u
xclo5 d5 lo5 cap_cmim w=10u l=10u
xclo6 d6 lo6 cap_cmim w=10u l=10u
xclo7 d7 lo7 cap_cmim w=10u l=10u
rblo0 vlob lo0 2k
rblo1 vlob lo1 2k
rblo2 vlob lo2 2k
rblo3 vlob lo3 2k
rblo4 vlob lo4 2k
rblo5 vlob lo5 2k
rblo6 vlob lo6 2k
rblo7 vlob lo7 2k

* RF source, 1 uW available from 2 x 50 ohm
vrfp sp 0 dc 0 ac 0.5 sin(0 14.142m 81g)
vrfn sn 0 dc 0 ac -0.5 sin(0 -14.142m 81g)
rsp sp rfinp 50
rsn sn rfinn 50

* blocks
xmatch 0 rfinp rfinn rfp rfn rf_match
xcore vcc 0 ibc lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 rfp rfn ifp ifn shm_core
xbuf vcc 0 ibb ifp ifn outp outn if_buffer

* off-chip DC blocks and 50 ohm loads
cdcp outp lp 100p
cdcn outn ln 100p
rlp lp 0 50
rln ln 0 50

.options reltol=1e-4

.control
set num_threads=1

* supply at the operating point, which carries the running LO current
op
let ivcc_op_ma = -i(vcc)*1e3
echo "ivcc_op_ma = $&ivcc_op_ma"

* input match into the biased core
ac lin 9 76g 84g
let zin = 2*(v(rfinp)-v(rfinn))/(i(vrfn)-i(vrfp))
let s11 = db((zin-100)/(zin+100))
let s11_db = 1e9
meas ac s11_db find s11 at=81g
if s11_db = 1e9
  echo "error: s11_db measure failed"
else
  echo "s11_db = $&s11_db"
end
let s11_band_db = 1e9
meas ac s11_band_db max s11
if s11_band_db = 1e9
  echo "error: s11_band_db measure failed"
else
  echo "s11_band_db = $&s11_band_db"
end

* conversion gain and LO leakage, 3 ns settling and a 1 ns window
save v(lp) v(ln) v(ifp) v(ifn) v(outp) v(outn) v(xcore.ga) v(xcore.gb) v(xbuf.cp) v(xbuf.cn)
tran 0.25p 4n 0 0.25p
let vd = v(lp)-v(ln)
let di = vd*cos(2*pi*1g*time)
let dq = vd*sin(2*pi*1g*time)
let pi20 = v(lp)*cos(2*pi*20g*time)
let pq20 = v(lp)*sin(2*pi*20g*time)
let ni20 = v(ln)*cos(2*pi*20g*time)
let nq20 = v(ln)*sin(2*pi*20g*time)
let vce_a = v(xcore.ga)
let vce_b = v(xcore.gb)
let vce_r1 = v(ifp)-v(xcore.ga)
let vce_r2 = v(ifn)-v(xcore.ga)
let vce_r3 = v(ifn)-v(xcore.gb)
let vce_r4 = v(ifp)-v(xcore.gb)
let vce_fp = v(xbuf.cp)-v(outp)
let vce_fn = v(xbuf.cn)-v(outn)
let nfail = 0
foreach m di dq pi20 pq20 ni20 nq20
  let x_$m = 1e9
  meas tran x_$m integ $m from=3n to=4n
  if x_$m = 1e9
    echo "error: $m measure failed"
    let nfail = nfail + 1
  end
end
foreach m vce_a vce_b vce_r1 vce_r2 vce_r3 vce_r4 vce_fp vce_fn
  let lo_$m = 1e9
  let hi_$m = 1e9
  meas tran lo_$m min $m from=3n to=4n
  meas tran hi_$m max $m from=3n to=4n
  if lo_$m = 1e9 | hi_$m = 1e9
    echo "error: $m measure failed"
    let nfail = nfail + 1
  end
end
if nfail = 0
  * tone amplitudes from the window integrals (2/T with T = 1 ns)
  let cg_db = 10*log10(((2e9*x_di)^2+(2e9*x_dq)^2)/200/1e-6)
  let p20 = ((2e9*x_pi20)^2+(2e9*x_pq20)^2+(2e9*x_ni20)^2+(2e9*x_nq20)^2)/100
  let lo_if_isolation_db = 10*log10(1e-3/p20)
  let vce_lo_min = min(lo_vce_a, lo_vce_b)
  let vce_lo_max = max(hi_vce_a, hi_vce_b)
  let vce_rf_min = min(min(lo_vce_r1, lo_vce_r2), min(lo_vce_r3, lo_vce_r4))
  let vce_rf_max = max(max(hi_vce_r1, hi_vce_r2), max(hi_vce_r3, hi_vce_r4))
  let vce_ef_min = min(lo_vce_fp, lo_vce_fn)
  let vce_ef_max = max(hi_vce_fp, hi_vce_fn)
  echo "cg_db = $&cg_db"
  echo "lo_if_isolation_db = $&lo_if_isolation_db"
  echo "vce_lo_min = $&vce_lo_min"
  echo "vce_lo_max = $&vce_lo_max"
  echo "vce_rf_min = $&vce_rf_min"
  echo "vce_rf_max = $&vce_rf_max"
  echo "vce_ef_min = $&vce_ef_min"
  echo "vce_ef_max = $&vce_ef_max"
end
.endc
.end
