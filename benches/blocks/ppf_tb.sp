* ppf testbench: quadrature, levels and linearity at the adder bases, driven by the balun

* one quadrant's input: pairs 1 to 3 on (ap, an), pair 4 on (bp, bn), 0.35 mA per device
.subckt adder_input vcc gnd ap an bp bn level tail
xqa1 ca1 ap t1 gnd npn13G2 Nx=1
xqb1 cb1 an t1 gnd npn13G2 Nx=1
xrca1 vcc ca1 gnd rppd w=1u l=3.05u
xrcb1 vcc cb1 gnd rppd w=1u l=3.05u
xmt1 t1 tail gnd gnd sg13_lv_nmos w=28u l=1u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xqa2 ca2 ap t2 gnd npn13G2 Nx=1
xqb2 cb2 an t2 gnd npn13G2 Nx=1
xrca2 vcc ca2 gnd rppd w=1u l=3.05u
xrcb2 vcc cb2 gnd rppd w=1u l=3.05u
xmt2 t2 tail gnd gnd sg13_lv_nmos w=28u l=1u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xqa3 ca3 ap t3 gnd npn13G2 Nx=1
xqb3 cb3 an t3 gnd npn13G2 Nx=1
xrca3 vcc ca3 gnd rppd w=1u l=3.05u
xrcb3 vcc cb3 gnd rppd w=1u l=3.05u
xmt3 t3 tail gnd gnd sg13_lv_nmos w=28u l=1u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xqa4 ca4 bp t4 gnd npn13G2 Nx=1
xqb4 cb4 bn t4 gnd npn13G2 Nx=1
xrca4 vcc ca4 gnd rppd w=1u l=3.05u
xrcb4 vcc cb4 gnd rppd w=1u l=3.05u
xmt4 t4 tail gnd gnd sg13_lv_nmos w=28u l=1u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xrbap level ap gnd rppd w=1u l=19.1u
xrban level an gnd rppd w=1u l=19.1u
xrbbp level bp gnd rppd w=1u l=19.1u
xrbbn level bn gnd rppd w=1u l=19.1u
.ends adder_input

* supplies and bias
vccb vccb 0 {vdd}
vccp vccp 0 {vdd}
vcca vcca 0 {vdd}
vlevel level 0 {vdd-0.55}
iballun 0 ibb 50u
ippf 0 ibp 50u
itail 0 tail 50u
xmtail tail tail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO source, 0 dBm from 50 ohm, through the balun
vsrc src 0 dc 0 ac 1 sin(0 0.632 20g)
rsrc src lo_in 50
xbalun vccb 0 ibb lo_in outp outn balun

xppf vccp 0 ibp outp outn ip in qp qn ppf

* four quadrants: ap = line k*90, bp = line k*90+90
xq0 vcca 0 ip in qp qn level tail adder_input
xq1 vcca 0 qp qn in ip level tail adder_input
xq2 vcca 0 in ip qn qp level tail adder_input
xq3 vcca 0 qn qp ip in level tail adder_input

.control
set num_threads=1
set op_done = 0
set ac_done = 0
set tran_done = 0
op
let ivcc_ma = -i(vccp)*1e3
if ivcc_ma > 0
  set op_done = 1
end
echo "ivcc_ma = $&ivcc_ma"

* quadrature over the band, differential lines
let npoints = 0
ac lin 9 18.75g 20.75g
let npoints = length(frequency)
if npoints = 9
  set ac_done = 1
end
let ratio = (v(ip)-v(in))/(v(qp)-v(qn))
let quad_err = cph(ratio)*180/pi - 90
let balance = db(ratio)
let quad_err_ac_max = vecmax(abs(quad_err))
let balance_ac_max = vecmax(abs(balance))
echo "quad_err_ac_max_deg = $&quad_err_ac_max"
echo "balance_ac_max_db = $&balance_ac_max"
* single lines, each lagging the previous one by 90 deg
let se_err = 0
let se_bal = 0
let r1 = v(ip)/v(qp)
let r2 = v(qp)/v(in)
let r3 = v(in)/v(qn)
let r4 = v(qn)/v(ip)
foreach k 1 2 3 4
  let e = vecmax(abs(cph(r$k)*180/pi - 90))
  let b = vecmax(abs(db(r$k)))
  if e > se_err
    let se_err = e
  end
  if b > se_bal
    let se_bal = b
  end
end
echo "single_quad_err_ac_max_deg = $&se_err"
echo "single_balance_ac_max_db = $&se_bal"

* 0 dBm transient, last 20 periods
let npoints = 0
tran 0.25p 3n 2n
linearize
let npoints = length(time)
if npoints > 4000
  set tran_done = 1
end
let w = 2*pi*20g
let t = time
let amin = 1
let amax = 0
let hd3_max = -200
foreach node ip qp in qn
  let vv = v($node) - mean(v($node))
  let c1 = 2*mean(vv*cos(w*t))
  let s1 = 2*mean(vv*sin(w*t))
  let c3 = 2*mean(vv*cos(3*w*t))
  let s3 = 2*mean(vv*sin(3*w*t))
  let z_$node = c1 - j(s1)
  let a1 = sqrt(c1*c1+s1*s1)
  let hd3 = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
  let a1_mv = a1*1e3
  echo "amplitude_mv_$node = $&a1_mv"
  echo "hd3_db_$node = $&hd3"
  if a1 < amin
    let amin = a1
  end
  if a1 > amax
    let amax = a1
  end
  if hd3 > hd3_max
    let hd3_max = hd3
  end
end
let amin_mv = amin*1e3
let amax_mv = amax*1e3
echo "amplitude_min_mv = $&amin_mv"
echo "amplitude_max_mv = $&amax_mv"
echo "hd3_max_db = $&hd3_max"
let zi = z_ip - z_in
let zq = z_qp - z_qn
let quad_err_tran = ph(zi/zq)*180/pi - 90
let balance_tran = db(zi/zq)
echo "quad_err_tran_deg = $&quad_err_tran"
echo "balance_tran_db = $&balance_tran"
* delay of each line behind ip, in LO periods (0.25, 0.5, 0.75 expected)
foreach node qp in qn
  let d = (ph(z_ip) - ph(z_$node))/(2*pi)
  let d = d - floor(d)
  echo "delay_periods_$node = $&d"
end

* collector-emitter voltages over the last 20 periods
let vce_max = 0
let vce_min = 9
let vce1 = v(vccp) - v(xppf.follower_p)
let vce2 = v(vccp) - v(xppf.follower_n)
let vce3 = v(xppf.rail) - v(xppf.out0)
let vce4 = v(xppf.rail) - v(xppf.out1)
let vce5 = v(xppf.rail) - v(xppf.out2)
let vce6 = v(xppf.rail) - v(xppf.out3)
let vce7 = v(vccp) - v(xppf.rail)
let vce8 = v(xppf.level) - v(xppf.level1)
let vce9 = v(xppf.level1) - v(xppf.level2)
foreach k 1 2 3 4 5 6 7 8 9
  if vecmax(vce$k) > vce_max
    let vce_max = vecmax(vce$k)
  end
  if vecmin(vce$k) < vce_min
    let vce_min = vecmin(vce$k)
  end
end
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"

* every analysis must have run
if $op_done = 1 & $ac_done = 1 & $tran_done = 1
  echo "measures_ok = 1"
else
  echo "ERROR: an analysis did not run, figures above are invalid"
  echo "measures_ok = 0"
end
.endc
