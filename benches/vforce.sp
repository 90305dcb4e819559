vforce settling into the loop filter

.param tsw=200n edge=100p trel=1.45u
vdd vdda 0 dc {vdd}

* One copy: vforce into the filter, tap a before tsw and tap b after, released at trel
.subckt step vctrl vc1 vdda a055=0 a075=0 a085=0 a095=0 a115=0 b055=0 b075=0 b085=0 b095=0 b115=0
ven ensrc 0 pwl 0 {vdd} {trel} {vdd} {trel+edge} 0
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

* Each target from its furthest tap, settle_ns and error_mv taken 320 ns after the step; release_mv is the
* largest shift of vctrl over 500 ns after the gates let go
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

* Tap resistance: a copy on its own supply with one tap selected, vctrl and vc1 held at that tap's
* level, one then the other moved by 10 mV
vddh vddh 0 dc {vdd}
vench ench 0 dc {vdd}
vk055 k055 0 dc 0
vk075 k075 0 dc 0
vk085 k085 0 dc 0
vk095 k095 0 dc 0
vk115 k115 0 dc 0
b055 s055h 0 v = v(k055) * v(vddh)
b075 s075h 0 v = v(k075) * v(vddh)
b085 s085h 0 v = v(k085) * v(vddh)
b095 s095h 0 v = v(k095) * v(vddh)
b115 s115h 0 v = v(k115) * v(vddh)
blevel level 0 v = (0.55*v(k055) + 0.75*v(k075) + 0.85*v(k085) + 0.95*v(k095) + 1.15*v(k115)) * v(vddh) / 1.8
vstep step 0 dc 0
vstep1 step1 0 dc 0
eheld held level step 0 1
vheld held vctrlh dc 0
eheld1 held1 level step1 0 1
vheld1 held1 vc1h dc 0
xhold vctrlh vc1h ench s055h s075h s085h s095h s115h vddh 0 vforce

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

* Resistances in kOhm, kept as variables across the sweeps' plots; a current that does not rise reads 1e9
alter vk055 dc = 1
dc vstep 0 0.01 0.01
let g = i(vheld)[1] - i(vheld)[0]
let r055 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set r055 = "$&r055"
dc vstep1 0 0.01 0.01
let g = i(vheld1)[1] - i(vheld1)[0]
let rc055 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set rc055 = "$&rc055"
alter vk055 dc = 0
alter vk075 dc = 1
dc vstep 0 0.01 0.01
let g = i(vheld)[1] - i(vheld)[0]
let r075 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set r075 = "$&r075"
dc vstep1 0 0.01 0.01
let g = i(vheld1)[1] - i(vheld1)[0]
let rc075 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set rc075 = "$&rc075"
alter vk075 dc = 0
alter vk085 dc = 1
dc vstep 0 0.01 0.01
let g = i(vheld)[1] - i(vheld)[0]
let r085 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set r085 = "$&r085"
dc vstep1 0 0.01 0.01
let g = i(vheld1)[1] - i(vheld1)[0]
let rc085 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set rc085 = "$&rc085"
alter vk085 dc = 0
alter vk095 dc = 1
dc vstep 0 0.01 0.01
let g = i(vheld)[1] - i(vheld)[0]
let r095 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set r095 = "$&r095"
dc vstep1 0 0.01 0.01
let g = i(vheld1)[1] - i(vheld1)[0]
let rc095 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set rc095 = "$&rc095"
alter vk095 dc = 0
alter vk115 dc = 1
dc vstep 0 0.01 0.01
let g = i(vheld)[1] - i(vheld)[0]
let r115 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set r115 = "$&r115"
dc vstep1 0 0.01 0.01
let g = i(vheld1)[1] - i(vheld1)[0]
let rc115 = 1e-5 / ((g + 1e-14 + abs(g - 1e-14)) / 2)
set rc115 = "$&rc115"
alter vk115 dc = 0
let tap_kohm = 0
let tap_c1_kohm = 0
let r055 = $r055
let rc055 = $rc055
let tap_kohm = (r055 + tap_kohm + abs(r055 - tap_kohm)) / 2
let tap_c1_kohm = (rc055 + tap_c1_kohm + abs(rc055 - tap_c1_kohm)) / 2
let r075 = $r075
let rc075 = $rc075
let tap_kohm = (r075 + tap_kohm + abs(r075 - tap_kohm)) / 2
let tap_c1_kohm = (rc075 + tap_c1_kohm + abs(rc075 - tap_c1_kohm)) / 2
let r085 = $r085
let rc085 = $rc085
let tap_kohm = (r085 + tap_kohm + abs(r085 - tap_kohm)) / 2
let tap_c1_kohm = (rc085 + tap_c1_kohm + abs(rc085 - tap_c1_kohm)) / 2
let r095 = $r095
let rc095 = $rc095
let tap_kohm = (r095 + tap_kohm + abs(r095 - tap_kohm)) / 2
let tap_c1_kohm = (rc095 + tap_c1_kohm + abs(rc095 - tap_c1_kohm)) / 2
let r115 = $r115
let rc115 = $rc115
let tap_kohm = (r115 + tap_kohm + abs(r115 - tap_kohm)) / 2
let tap_c1_kohm = (rc115 + tap_c1_kohm + abs(rc115 - tap_c1_kohm)) / 2
print r055 r075 r085 r095 r115 tap_kohm
print rc055 rc075 rc085 rc095 rc115 tap_c1_kohm

tran 0.2n 1.95u 0 0.5n
let settle_ns = 0
let error_mv = 0
let release_mv = 0
foreach k 1 2 3 4 5
  unlet tap_v t_last error_late released
  meas tran tap_v find v(vctrl$k) at=1.4u
  let err$k = abs(v(vctrl$k) - tap_v)
  meas tran t_last when err$k=1e-3 cross=last to=1.4u
  meas tran error_late find err$k at=520n
  meas tran released find v(vctrl$k) at=1.95u
  let settle$k = (t_last - 200n) * 1e9
  let release$k = (released - tap_v) * 1e3
  let settle_ns = (settle$k + settle_ns + abs(settle$k - settle_ns)) / 2
  let error_mv = (error_late * 1e3 + error_mv + abs(error_late * 1e3 - error_mv)) / 2
  let release_mv = (abs(release$k) + release_mv + abs(abs(release$k) - release_mv)) / 2
  print settle$k release$k
end
print settle_ns error_mv release_mv
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
