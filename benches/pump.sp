pump static phase and dump offset

.param vc=0.35

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference and feedback in phase, 100 MHz through 50 Ohm
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsource ref 50
vfb fbsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfb fbsource fb 50
ven ensource 0 {vdd}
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
set worstphase = 0
set worstoffset = 0
op
let top = v(vdda) - 0.35
set top = "$&top"

* vctrl at the low end, mid rail and vdd - 0.35
foreach level 0.35 0.85 $top
  alterparam vc = $level
  reset
  tran 5p 110n

  * net charge of the last cycle over the pump current
  meas tran charge integ i(vicp) from=100n to=110n
  meas tran reference avg i(vipump) from=100n to=110n
  meas tran dump avg v(xpump.dump) from=100n to=110n
  meas tran control avg v(vctrl) from=100n to=110n
  let current = 1.4*abs(reference)
  let phase = 1e12*charge/current
  let dumpoff = 1000*(dump - control)
  echo "vctrl $&control phase_ps $&phase dump_mv $&dumpoff icp_ua $&current"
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
