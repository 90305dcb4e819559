vforce settling into the loop filter

.param tsw=200n edge=100p
vdd vdda 0 dc {vdd}

* One copy: vforce into the filter, tap a before tsw and tap b after
.subckt step vctrl vc1 vdda a055=0 a075=0 a085=0 a095=0 a115=0 b055=0 b075=0 b085=0 b095=0 b115=0
ven ensrc 0 dc {vdd}
v055 d055 0 pwl 0 {a055*vdd} {tsw} {a055*vdd} {tsw+edge} {b055*vdd}
v075 d075 0 pwl 0 {a075*vdd} {tsw} {a075*vdd} {tsw+edge} {b075*vdd}
v085 d085 0 pwl 0 {a085*vdd} {tsw} {a085*vdd} {tsw+edge} {b085*vdd}
v095 d095 0 pwl 0 {a095*vdd} {tsw} {a095*vdd} {tsw+edge} {b095*vdd}
v115 d115 0 pwl 0 {a115*vdd} {tsw} {a115*vdd} {tsw+edge} {b115*vdd}
ren ensrc en 50
r055 d055 s055 50
r075 d075 s075 50
r085 d085 s085 50
r095 d095 s095 50
r115 d115 s115 50
xforce vctrl vc1 en s055 s075 s085 s095 s115 vdda 0 vforce
xfilter vctrl vc1 0 filter
* Ring starving gates and pump output
cload vctrl 0 100f
.ends

* Each target from its furthest tap, settle_ns and error_mv taken 320 ns after the step
x1 vctrl1 vc1_1 vdda step a115=1 b055=1
x2 vctrl2 vc1_2 vdda step a115=1 b075=1
x3 vctrl3 vc1_3 vdda step a055=1 b085=1
x4 vctrl4 vc1_4 vdda step a055=1 b095=1
x5 vctrl5 vc1_5 vdda step a055=1 b115=1
.ic v(vctrl1)={1.15*vdd/1.8} v(vc1_1)={1.15*vdd/1.8} v(vctrl2)={1.15*vdd/1.8} v(vc1_2)={1.15*vdd/1.8}
.ic v(vctrl3)={0.55*vdd/1.8} v(vc1_3)={0.55*vdd/1.8} v(vctrl4)={0.55*vdd/1.8} v(vc1_4)={0.55*vdd/1.8}
.ic v(vctrl5)={0.55*vdd/1.8} v(vc1_5)={0.55*vdd/1.8}

* Disabled copies: leakage into vctrl and vc1 held at the ends of the loop range
vlo lo 0 dc 0.35
vhi hi 0 dc {vdd-0.35}
vlo1 lo1 0 dc 0.35
vhi1 hi1 0 dc {vdd-0.35}
x6 lo lo1 zero zero zero zero zero hi3 vdda 0 vforce
x7 hi hi1 zero zero hi3 zero zero zero vdda 0 vforce
vzero zero 0 dc 0
vhi3 hi3 0 dc {vdd}

.control
op
let leak_lo = abs(i(vlo))
let leak_hi = abs(i(vhi))
let leak_vctrl_na = 1e9 * (leak_lo + leak_hi + abs(leak_lo - leak_hi)) / 2
let leak1_lo = abs(i(vlo1))
let leak1_hi = abs(i(vhi1))
let leak_vc1_na = 1e9 * (leak1_lo + leak1_hi + abs(leak1_lo - leak1_hi)) / 2
let ladder_ua = 1e6 * abs(i(vdd)) / 5
print leak_vctrl_na leak_vc1_na ladder_ua

tran 0.2n 1.4u 0 0.5n
let settle_ns = 0
let error_mv = 0
foreach k 1 2 3 4 5
  unlet tap_v t_last error_late
  meas tran tap_v find v(vctrl$k) at=1.4u
  let err$k = abs(v(vctrl$k) - tap_v)
  meas tran t_last when err$k=1e-3 cross=last
  meas tran error_late find err$k at=520n
  let settle$k = (t_last - 200n) * 1e9
  let settle_ns = (settle$k + settle_ns + abs(settle$k - settle_ns)) / 2
  let error_mv = (error_late * 1e3 + error_mv + abs(error_late * 1e3 - error_mv)) / 2
  print settle$k
end
print settle_ns error_mv
.endc
.end
