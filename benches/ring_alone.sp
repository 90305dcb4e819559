ring alone: every band at vctrl 1.2 V
* The ring's configuration of its own (signoff/delmash_ring.toml) holds range_high on the extracted
* ring alone, so nothing here but the ring is a cell: iring sinks the bias cell's design current of
* 10 uA (the bias bench reads 9.5 to 10.7 uA over the corners), and p1 and p2 carry the 2/0.15 and
* 1/0.15 inverters that are the input stages of the output buffer and of the retimer, with their
* route loads.
vdd vdda 0 pwl(0 0 1n {vdd})
vss vssa 0 0
iring iring vssa dc 10u
vctl vctrl vssa dc 1.2
vb0 b0 vssa dc 0
vb1 b1 vssa dc 0
vb2 b2 vssa dc 0
vb3 b3 vssa dc 0

xring vctrl iring b0 b1 b2 b3 p1 p2 vdda vssa ring

* input inverters of the output buffer (p1) and the retimer (p2)
xl1p o1 p1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n o1 p1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p o2 p2 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n o2 p2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* route loads of p1 and p2
* 5 fF each stands for about 50 um of metal 2 from the ring's pins to the output buffer and to
* the retimer, until the top level is drawn.
cwp1 p1 vssa 5f
cwp2 p2 vssa 5f

.option klu
.csparam vsup = {vdd}

.control
let half = vsup / 2
let fhigh = 0
* Each band starts from the supply ramp; the ring's bias settles to 0.1 % in about 30 ns at
* vctrl 1.2 V (ring bench). The period is taken over six cycles from 30 ns, with 50 steps to a
* cycle of the band before (bands get slower in code order). The run stops ten cycles of the band
* before after 30 ns, which leaves room for a band up to 40 % slower.
let tmax = 1 / (50e9 * 4)
let tstop = 45e-9
let band = 0
while band < 16
  let k3 = floor(band / 8)
  let k2 = floor(band / 4) - 2 * k3
  let k1 = floor(band / 2) - 4 * k3 - 2 * k2
  let k0 = band - 8 * k3 - 4 * k2 - 2 * k1
  alter vb0 dc = k0 * vsup
  alter vb1 dc = k1 * vsup
  alter vb2 dc = k2 * vsup
  alter vb3 dc = k3 * vsup
  set step = "$&tmax"
  set stop = "$&tstop"
  tran 10p $stop 0 $step
  let ta = -1
  let tb = -1
  meas tran ta when v(p1)=half rise=1 td=30n
  meas tran tb when v(p1)=half rise=7 td=30n
  if ta < 0 or tb < 0
    echo "band $&band: no six cycles on p1 after 30 ns"
    quit 1
  end
  let freq = 6 / (tb - ta) / 1e9
  echo "band $&band f_ghz $&freq"
  if freq > fhigh
    let fhigh = freq
  end
  let tmax = 1 / (50e9 * freq)
  let tstop = 30e-9 + 10 / (1e9 * freq)
  let band = band + 1
  destroy all
end
echo "f_high_ghz = $&fhigh"
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
quit 0
.endc
.end
