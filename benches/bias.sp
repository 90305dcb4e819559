bias start-up from a supply ramp

* supply ramp from zero charge
vsup vramp 0 pwl(0 0 1u {vdd})
rsup vramp vdda 1
vss vssa 0 0

* pump and ring diodes as loads, each behind its own ammeter
vmp vdda sp 0
vmr vdda sr 0
vma vdda sa 0
xlp ipump ipump sp sp sky130_fd_pr__pfet_01v8 L=4 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xlr iring iring sr sr sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla iamp iamp sa sa sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwp ipump vssa 5f
cwr iring vssa 5f
cwa iamp vssa 5f

xdut ipump iring iamp vdda vssa bias

* filter resistor R1 (two res_high_po_0p35 segments of L=4.06) with a 1 uA test current
xt1 t1 vssa vssa sky130_fd_pr__res_high_po_0p35 L=4.06 mult=1 m=1
xt2 t2 t1 vssa sky130_fd_pr__res_high_po_0p35 L=4.06 mult=1 m=1
itest vssa t2 1u

.control
tran 5n 20u 0 20n uic

* currents in uA
let ip = i(vmp)*1e6
let ir = i(vmr)*1e6
let ia = i(vma)*1e6
let isup = i(vsup)*(-1e6)

* settled values, averaged because trap rings on the ammeter currents
meas tran ipump_ua avg ip from=15u to=20u
meas tran iring_ua avg ir from=15u to=20u
meas tran iamp_ua avg ia from=15u to=20u
meas tran supply_ua avg isup from=15u to=20u
meas tran r1_v avg v(t2) from=15u to=20u
let r1_kohm = r1_v*1e3
let unit_r1_mv = (ipump_ua/10)*r1_kohm

* last time any current lies outside 20 % of its settled value
let outside = (abs(ip/ipump_ua-1) gt 0.2) + (abs(ir/iring_ua-1) gt 0.2) + (abs(ia/iamp_ua-1) gt 0.2)
let startup_us = vecmax(time*(outside gt 0))*1e6

* pass within 5 us and within 50 % of 10 uA each
let near = (abs(ipump_ua/10-1) lt 0.5) * (abs(iring_ua/10-1) lt 0.5) * (abs(iamp_ua/10-1) lt 0.5)
let startup_ok = (startup_us lt 5) * near

echo "startup_ok = $&startup_ok"
echo "startup_us = $&startup_us"
echo "iring_ua = $&iring_ua"
echo "iamp_ua = $&iamp_ua"
echo "ipump_ua = $&ipump_ua"
echo "unit_r1_mv = $&unit_r1_mv"
echo "r1_kohm = $&r1_kohm"
echo "supply_ua = $&supply_ua"
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
