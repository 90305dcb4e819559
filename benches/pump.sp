pump static phase, reset pulse and dump offset

.param vc=0.85
* The net charge a cycle is a few aC against fC of switching charge, so the charge and
* current tolerances sit far below the defaults, which alone move it by 0.4 fC (60 ps).
.option klu reltol=3e-4 abstol=1e-14 chgtol=1e-18

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference at 100 MHz through 50 Ohm
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsource ref 50

* feedback in phase for cycles 0 to 5, 10 ps early for 6 and 7, 10 ps late for 8 and 9
vfb fbsource 0 pwl(0 0
+ 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0
+ 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0
+ 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0
+ 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0
+ 52n 0 52.1n {vdd} 57n {vdd} 57.1n 0
+ 61.99n 0 62.09n {vdd} 67n {vdd} 67.1n 0
+ 71.99n 0 72.09n {vdd} 77n {vdd} 77.1n 0
+ 82.01n 0 82.11n {vdd} 87n {vdd} 87.1n 0
+ 92.01n 0 92.11n {vdd} 97n {vdd} 97.1n 0)
rfb fbsource fb 50
* enable after the operating point, so that neither flip-flop starts set
ven ensource 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren ensource en 1k

* nominal code 14
vcode0 icp0 0 0
vcode1 icp1 0 {vdd}
vcode2 icp2 0 {vdd}
vcode3 icp3 0 {vdd}
vcode4 icp4 0 0
vcode5 icp5 0 0

* bias with the ring diode as its iring load, pump reference behind an ammeter
xbias ibias iring iamp vdda vssa bias
vipump ibias ipump 0
xring iring iring vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector, pump and loop filter, pump output behind an ammeter
xpfd ref fb en up upb dn dnb vdda vssa pfd
xpump up upb dn dnb pumpout icp0 icp1 icp2 icp3 icp4 icp5 ipump iamp vdda vssa pump
vicp pumpout vctrl 0
xfilter vctrl vc1 vssa filter
.ic v(vctrl)={vc} v(vc1)={vc}

.control
* Cycles 0 and 1 settle the amplifier, cycles 2 to 5 (2 to 4 at the ends) are averaged, and
* the offset steps are read in the second cycle of each. Static phase is the
* feedback offset (late positive) that cancels the net charge, -charge / icp, as the loop reports it.
set worstphase = 0
set worstoffset = 0

* mid rail, with the offset steps
tran 1n 101n
meas tran charge integ i(vicp) from=21n to=61n
meas tran early integ i(vicp) from=71n to=81n
meas tran late integ i(vicp) from=91n to=101n
meas tran reference avg i(vipump) from=21n to=61n
meas tran dump avg v(xpump.dump) from=21n to=61n
meas tran control avg v(vctrl) from=21n to=61n
let half = v(vdda)[0]/2
set half = "$&half"
meas tran uprise when v(up)=$half rise=1 td=51n
meas tran upfall when v(up)=$half fall=1 td=51n
meas tran dnrise when v(dn)=$half rise=1 td=51n
meas tran dnfall when v(dn)=$half fall=1 td=51n
let top = v(vdda)[0] - 0.35
set top = "$&top"

let current = 1.4*abs(reference)
let phase = -1e12*charge/4/current
let dumpoff = 1000*(dump - control)
let charge0 = 1e15*charge/4
let chargem10 = 1e15*early
let chargep10 = 1e15*late
let uppulse = 1e12*(upfall - uprise)
let dnpulse = 1e12*(dnfall - dnrise)
let resetpulse = (uppulse + dnpulse)/2
let microamps = 1e6*current
echo "vctrl 0.85 phase_ps $&phase dump_mv $&dumpoff icp_ua $&microamps"
let worst = abs(phase)
set worstphase = "$&worst"
let worst = abs(dumpoff)
set worstoffset = "$&worst"
echo "static_phase_mid_ps = $&phase"
echo "charge_m10_fc = $&chargem10"
echo "charge_0_fc = $&charge0"
echo "charge_p10_fc = $&chargep10"
echo "up_pulse_ps = $&uppulse"
echo "dn_pulse_ps = $&dnpulse"
echo "reset_pulse_ps = $&resetpulse"

* low end and vdd - 0.35
foreach level 0.35 $top
  alterparam vc = $level
  reset
  tran 1n 51n
  meas tran charge integ i(vicp) from=21n to=51n
  meas tran reference avg i(vipump) from=21n to=51n
  meas tran dump avg v(xpump.dump) from=21n to=51n
  meas tran control avg v(vctrl) from=21n to=51n
  let current = 1.4*abs(reference)
  let phase = -1e12*charge/3/current
  let dumpoff = 1000*(dump - control)
  let microamps = 1e6*current
  echo "vctrl $&control phase_ps $&phase dump_mv $&dumpoff icp_ua $&microamps"
  if abs(phase) > $worstphase
    let worst = abs(phase)
    set worstphase = "$&worst"
  end
  if abs(dumpoff) > $worstoffset
    let worst = abs(dumpoff)
    set worstoffset = "$&worst"
  end
end

echo "static_phase_ps = $worstphase"
echo "dump_offset_mv = $worstoffset"
.endc
