refbuf noise, duty and stopped input

.option sparse
vdd vdda 0 dc {vdd}

* Smallest input, 0.4 Vpp sine through 50 ohm, also the noise input
vs1 in1 0 dc 0 sin(0 0.2 100meg) ac 1
rs1 in1 pad1 50
x1 pad1 ref1 vdda 0 refbuf
xd1 ref1 0 0 up1 upb1 dn1 dnb1 vdda 0 pfd
cw1 ref1 0 10f

* Largest input, 1.8 Vpp sine
vs2 in2 0 dc 0 sin(0 0.9 100meg)
rs2 in2 pad2 50
x2 pad2 ref2 vdda 0 refbuf
xd2 ref2 0 0 up2 upb2 dn2 dnb2 vdda 0 pfd
cw2 ref2 0 10f

* Inputs that stop and hold, one at the positive peak and one at the negative peak
bs3 in3 0 v = time < 102.5n ? 0.2 * sin(2 * pi * 100meg * time) : 0.2
rs3 in3 pad3 50
x3 pad3 ref3 vdda 0 refbuf
xd3 ref3 0 0 up3 upb3 dn3 dnb3 vdda 0 pfd
cw3 ref3 0 10f
bs4 in4 0 v = time < 107.5n ? 0.2 * sin(2 * pi * 100meg * time) : -0.2
rs4 in4 pad4 50
x4 pad4 ref4 vdda 0 refbuf
xd4 ref4 0 0 up4 upb4 dn4 dnb4 vdda 0 pfd
cw4 ref4 0 10f

.control
* Input-referred noise of the first stage at its bias point
noise v(x1.s1) vs1 dec 40 10k 100g
setplot noise1
wrdata refbuf_noise.txt inoise_spectrum onoise_spectrum

* Duty over ten cycles after the coupling has settled
option klu
save v(vdda) v(ref1) v(ref2) v(ref3) v(ref4)
tran 0.1n 1.2u 0 0.1n
meas tran vsup find v(vdda) at=1n
let vmid = vsup / 2
meas tran ta1 when v(ref1)=vmid rise=1 td=300n
meas tran tb1 when v(ref1)=vmid rise=11 td=300n
meas tran ta2 when v(ref2)=vmid rise=1 td=300n
meas tran tb2 when v(ref2)=vmid rise=11 td=300n
meas tran high1 integ v(ref1) from=$&ta1 to=$&tb1
meas tran high2 integ v(ref2) from=$&ta2 to=$&tb2
let duty_small_pct = 100 * high1 / (vsup * (tb1 - ta1))
let duty_large_pct = 100 * high2 / (vsup * (tb2 - ta2))
let off1 = abs(duty_small_pct - 50)
let off2 = abs(duty_large_pct - 50)
let pick = off1 ge off2
let duty_pct = pick * duty_small_pct + (1 - pick) * duty_large_pct
print duty_small_pct duty_large_pct duty_pct

* Level of a stopped input after 1 us
meas tran level3 find v(ref3) at=1.2u
meas tran level4 find v(ref4) at=1.2u
let rail3 = (level3 + vsup - level3 - abs(2 * level3 - vsup)) / 2
let rail4 = (level4 + vsup - level4 - abs(2 * level4 - vsup)) / 2
let stopped_level_v = level3
let stopped_level2_v = level4
let stopped_offrail_mv = 1e3 * (rail3 + rail4 + abs(rail3 - rail4)) / 2
print stopped_level_v stopped_level2_v stopped_offrail_mv
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
