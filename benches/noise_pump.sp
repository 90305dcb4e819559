Pump output noise and currents at one code and vctrl

* Models, cells, the pump code and vctrl come from noise_pump_params.spice, which benches/noise.py
* writes into the run folder for each word.
.include noise_pump_params.spice

.option rshunt=1e12
vdda vdda 0 {vdd}
vicp0 icp0 0 {vdd*icp0}
vicp1 icp1 0 {vdd*icp1}
vicp2 icp2 0 {vdd*icp2}
vicp3 icp3 0 {vdd*icp3}
vicp4 icp4 0 {vdd*icp4}
vicp5 icp5 0 {vdd*icp5}

* Three pumps with their own bias, vctrl held at its lock value in each: up alone, down alone,
* and both on as in the detector's reset pulse. The ring's bias diode is the load of iring.
xdiodeu iringu iringu vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
xbiasu ipumpu iringu iampu vdda 0 bias
xpumpu vdda 0 0 vdda outu icp0 icp1 icp2 icp3 icp4 icp5 ipumpu iampu vdda 0 pump
vholdu outu 0 dc {vctrl}
.nodeset v(xpumpu.dump)={vctrl}

xdioded iringd iringd vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
xbiasd ipumpd iringd iampd vdda 0 bias
xpumpd 0 vdda vdda 0 outd icp0 icp1 icp2 icp3 icp4 icp5 ipumpd iampd vdda 0 pump
vholdd outd 0 dc {vctrl}
.nodeset v(xpumpd.dump)={vctrl}

xdiodeb iringb iringb vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
xbiasb ipumpb iringb iampb vdda 0 bias
xpumpb vdda 0 vdda 0 outb icp0 icp1 icp2 icp3 icp4 icp5 ipumpb iampb vdda 0 pump
vholdb outb 0 dc {vctrl} ac 1
hsense sense 0 vholdb 1
.nodeset v(xpumpb.dump)={vctrl}

.control
op
let iup = i(vholdu)
let idn = -i(vholdd)
let inet = i(vholdb)
echo "pump 0 $&iup $&idn $&inet"
noise v(sense) vholdb dec 10 10k 100meg
setplot noise1
wrdata noise_pump.txt onoise_spectrum
.endc
.end
