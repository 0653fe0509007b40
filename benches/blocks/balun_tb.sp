* balun testbench: input match, balance and linearity at 20 GHz into the ppf

* supplies and bias currents
vccb vccb 0 {vdd}
vccp vccp 0 {vdd}
iballun 0 ibb 50u
ippf 0 ibp 50u

* LO source, 0 dBm from 50 ohm
vsrc src 0 dc 0 ac 1 sin(0 0.632 20g)
rsrc src lo_in 50

xbalun vccb 0 ibb lo_in outp outn balun
xppf vccp 0 ibp outp outn ip in qp qn ppf

* adder bases, about 150 fF and four 5 kohm bias resistors per line
rip ip 0 1.25k
cip ip 0 150f
rin in 0 1.25k
cin in 0 150f
rqp qp 0 1.25k
cqp qp 0 150f
rqn qn 0 1.25k
cqn qn 0 150f

.control
set num_threads=1
set op_done = 0
set ac_done = 0
set tran_done = 0
op
let ivcc_ma = -i(vccb)*1e3
if ivcc_ma > 0
  set op_done = 1
end
echo "ivcc_ma = $&ivcc_ma"

* match and balance
let npoints = 0
ac lin 9 18.75g 20.75g
let npoints = length(frequency)
if npoints = 9
  set ac_done = 1
end
let s11 = db(2*v(lo_in)-1)
let s11_max = vecmax(s11)
let ratio = v(outp)/v(outn)
let balance = db(ratio)
let phase = cph(ratio)*180/pi
let balance_ac = balance[5]
let phase_ac = phase[5] - 360*floor(phase[5]/360)
echo "s11_max_db = $&s11_max"
echo "balance_ac_db = $&balance_ac"
echo "phase_ac_deg = $&phase_ac"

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
foreach node outp outn
  let vv = v($node) - mean(v($node))
  let c1 = 2*mean(vv*cos(w*t))
  let s1 = 2*mean(vv*sin(w*t))
  let c3 = 2*mean(vv*cos(3*w*t))
  let s3 = 2*mean(vv*sin(3*w*t))
  let z1_$node = c1 - j(s1)
  let a1_mv = sqrt(c1*c1+s1*s1)*1e3
  let hd3 = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
  echo "amplitude_mv_$node = $&a1_mv"
  echo "hd3_db_$node = $&hd3"
end
let vd = v(outp) - v(outn)
let vd = vd - mean(vd)
let c1 = 2*mean(vd*cos(w*t))
let s1 = 2*mean(vd*sin(w*t))
let c3 = 2*mean(vd*cos(3*w*t))
let s3 = 2*mean(vd*sin(3*w*t))
let hd3_diff = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
let balance_tran = db(z1_outp/z1_outn)
let phase_tran = cph(z1_outp/z1_outn)*180/pi
let phase_tran = phase_tran - 360*floor(phase_tran/360)
echo "hd3_diff_db = $&hd3_diff"
echo "balance_tran_db = $&balance_tran"
echo "phase_tran_deg = $&phase_tran"

* collector-emitter voltages over the last 20 periods
let vce_max = 0
let vce_min = 9
let vce1 = v(xbalun.cb_collector) - v(xbalun.cb_emitter)
let vce2 = v(outp) - v(xbalun.cb_collector)
let vce3 = v(xbalun.ce_collector) - v(xbalun.ce_emitter)
let vce4 = v(outn) - v(xbalun.ce_collector)
let vce5 = v(xbalun.cascode_bias) - v(xbalun.base_bias)
let vce6 = v(xbalun.base_bias) - v(xbalun.ladder)
foreach k 1 2 3 4 5 6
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
