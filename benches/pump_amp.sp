pump replica amplifier step and vctrl load

.param vc=0.85
.option klu

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* detector outputs idle, both pump currents steered into the dump node as between pulses
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* nominal code 14
vcode0 icp0 0 0
vcode1 icp1 0 {vdd}
vcode2 icp2 0 {vdd}
vcode3 icp3 0 {vdd}
vcode4 icp4 0 0
vcode5 icp5 0 0

* bias with the ring diode as its iring load
xbias ipump iring iamp vdda vssa bias
xring iring iring vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl steps 10 mV up at 20 ns and back at 320 ns, and carries the AC test signal
vdrive drive 0 dc {vc} ac 1 pwl(0 {vc} 20n {vc} 20.5n {vc+0.01} 320n {vc+0.01} 320.5n {vc})
vload drive pumpout 0
xpump up upb dn dnb pumpout icp0 icp1 icp2 icp3 icp4 icp5 ipump iamp vdda vssa pump

* C2 alone: the filter's vc1 follows vctrl, so R1 and C1 carry no signal current
vshunt drive fvctrl 0
xfilter fvctrl fvc1 vssa filter
efollow fvc1 0 drive 0 1

.control
set worstover = 0
set worstsettle = 0
set loadmin = 1e6
set loadmax = 0
op
let top = v(vdda) - 0.35
set top = "$&top"

foreach level 0.35 0.85 $top
  alterparam vc = $level
  reset

  * capacitance on vctrl at 1 MHz
  ac lin 1 1meg 1meg
  let load = 1e15*imag(i(vload))/(2*pi*1e6)
  let shunt = 1e15*imag(i(vshunt))/(2*pi*1e6)
  set loadnow = "$&load"
  set c2 = "$&shunt"
  if load < $loadmin
    set loadmin = "$&load"
  end
  if load > $loadmax
    set loadmax = "$&load"
  end

  * 10 mV step up and down, overshoot and settling to 1 % of the step
  tran 0.1n 620n 0 0.5n
  meas tran base avg v(xpump.dump) from=10n to=20n
  meas tran peak max v(xpump.dump) from=20n to=320n
  meas tran high avg v(xpump.dump) from=300n to=320n
  meas tran trough min v(xpump.dump) from=320n to=620n
  meas tran low avg v(xpump.dump) from=600n to=620n
  let overup = 100*(peak - high)/(high - base)
  let overdown = 100*(low - trough)/(high - low)
  let error = abs(v(xpump.dump) - high)
  let band = 0.01*(high - base)
  meas tran lastout when error=band fall=last from=20n to=320n
  let settle = 1e9*(lastout - 20n)
  echo "level $level load_ff $loadnow c2_ff $c2 overshoot_up_pct $&overup overshoot_down_pct $&overdown settle_ns $&settle"
  if overup > $worstover
    set worstover = "$&overup"
  end
  if overdown > $worstover
    set worstover = "$&overdown"
  end
  if settle > $worstsettle
    set worstsettle = "$&settle"
  end
end

echo "amp_overshoot_pct = $worstover"
echo "amp_settle_ns = $worstsettle"
echo "vctrl_load_min_ff = $loadmin"
echo "vctrl_load_max_ff = $loadmax"
echo "c2_ff = $c2"
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
