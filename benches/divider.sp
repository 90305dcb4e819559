divider and retimer on the ring

.include $ROOT/circuits/divider.spice

* supplies
* The bias cell runs from its own copy of the supply, on from the operating point, because after
* a supply ramp its start-up takes 60 to 150 ns. The ring and the chain start from a ramp.
vring vdr 0 pwl(0 0 1n {vdd})
vbias vdb 0 {vdd}
vdda vda 0 pwl(0 0 1n {vdd})
vlog vdl 0 {vdd}
vss vssa 0 0

* bias cell on iring, with the pump's and amplifier's input diodes on its other outputs
xbias ipump iring iamp vdb vssa bias
xlp ipump ipump vdb vdb sky130_fd_pr__pfet_01v8 L=4 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xla iamp iamp vdb vdb sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwr iring vssa 3f

* ring at its fastest, band 0 and vctrl 1.2 V
vctl vsrc vssa dc 1.2
rctl vsrc vctrl 20k
cctl vctrl vssa 1.2p
vb0 b0 vssa dc 0
vb1 b1 vssa dc 0
vb2 b2 vssa dc 0
vb3 b3 vssa dc 0
xring vctrl iring b0 b1 b2 b3 p1 p2 vdr vssa ring
xout p1 clkout vdr vssa outbuf
cload clkout vssa 500f

* route loads of p1 and p2
* 5 fF each stands for about 50 um of metal 2 from the ring's pins to the output buffer and to
* the retimer, until the top level is drawn.
cwp1 p1 vssa 5f
cwp2 p2 vssa 5f

* divider, retimer, detector input and the modulus register of the logic
.subckt chain ckring ck dret dout fb rsrc vdd vlog vss
xretime ckring dret ck fb vdd vss retime
xdivider ck m0 m1 m2 m3 restart dout vdd vss divider
xrestart rsrc vss vss vlog vlog restart sky130_fd_sc_hd__buf_2
cwire fb vss 10f
xdetector fb vss vss vlog vlog fbn sky130_fd_sc_hd__inv_2
xlogic fb vss vss vlog vlog clkdiv sky130_fd_sc_hd__clkbuf_1
aclock [fb] [fbd] tobits
azero [vss] [zero] tobits
aword [zero] fbd zero [w3 w2 w1 w0] word
aout [w3 w2 w1 w0] [r3 r2 r1 r0] toanalog
xq0 r0 vss vss vlog vlog m0 sky130_fd_sc_hd__buf_2
xq1 r1 vss vss vlog vlog m1 sky130_fd_sc_hd__buf_2
xq2 r2 vss vss vlog vlog m2 sky130_fd_sc_hd__buf_2
xq3 r3 vss vss vlog vlog m3 sky130_fd_sc_hd__buf_2
.ends

* the word follows each fb edge by 150 ps plus a buffer, as a register on clk_div would
.model tobits adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=1e-15)
.model word d_state(clk_delay=150p reset_delay=150p state_file="states.in" reset_state=0)

* chain on the ring node p2
xa p2 cka da dd fba rst vda vdl vssa chain

* divider restart, held low but in the restart run
* Two pulses of one reference period and a third rise land at different points of the divider
* cycle. The third stays high to the end, which must not stop the divider. The restart run swaps
* the two resistors.
vrestart rstsrc vssa pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 85.37n 0 85.47n {vdd} 95.37n {vdd}
+ 95.47n 0 130.71n 0 130.81n {vdd})
rrestart rstsrc rst 1e9
rhold rst vssa 1

* retimer data: the divider output while moduli are counted, then a sliding source
* The 1 Ohm link stands for the wire. For the window sweep it opens and the retimer's d is
* driven through 50 Ohm with edges like the divider's, while the divider keeps loading ckbuf.
rlink dd da 1
vslide dsrc vssa pulse(0 {vdd} 1 60p 60p 1n 2n)
rsrc dsrc dsl 50
rslide dsl da 1e9

.option klu
.csparam vsup = {vdd}

.control
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/benches/divcount.py states states.in
shell rm -f sweep.txt restart.txt
let half = vsup / 2
let edge = 60e-12
let slide = 5e-12
let reach = 250e-12

* Each setting has a short run for the period, which sets the time step of the long run to
* a fiftieth of it. At vctrl 0.5 V the ring slows for longer after power-up: measured from
* 40 ns, the period read 15 % or more short of the long run's at tt and ff, and the run failed,
* so the slow run measures its period from 110 ns. The long run starts from the same power-up and counts every divider
* period. Periods after the settling time also carry the margins, and they hold the whole
* sequence once with 40 periods to spare. The run then stops, the retimer's d moves to the
* sliding source, and the run resumes for the window sweep: one data edge a ring period,
* each 5 ps earlier against the clock than the last, from 250 ps (or half a period) after
* a ckbuf edge to as far before one.

* periods in one pass of the sequence in benches/divcount.py
let sequence = 200

* vectors made before any run stay in the constants plot, which destroy keeps
let settle = 0
let vctrl = 0
let bit = 0
let period = 0
let width = 0
let nedge = 0
let tswitch = 0
let tend = 0
let tmax = 0
let tfrom = 0
let first = 0
let delay = 0
let gap = 0
let high = 0
let repeat = 0
foreach setting 1 2
  set name = fast
  let vctrl = 1.2
  let bit = 0
  let settle = 30e-9
  if $setting = 2
    set name = slow
    let vctrl = 0.5
    let bit = vsup
    let settle = 60e-9
  end

  * short run for the period
  reset
  alter vctl dc = $&vctrl
  alter vb0 dc = $&bit
  alter vb1 dc = $&bit
  alter vb2 dc = $&bit
  alter vb3 dc = $&bit
  if $setting = 2
    tran 20p 150n 0 40p
    meas tran ta when v(cka)=half rise=1 td=110n
    meas tran tb when v(cka)=half rise=5 td=110n
    let period = (tb - ta) / 4
  else
    tran 5p 20n 0 5p
    meas tran ta when v(cka)=half rise=1 td=12n
    meas tran tb when v(cka)=half rise=11 td=12n
    let period = (tb - ta) / 10
  end
  destroy all

  * The word source keeps its state from one run to the next, so the circuit is read again
  reset
  alter vctl dc = $&vctrl
  alter vb0 dc = $&bit
  alter vb1 dc = $&bit
  alter vb2 dc = $&bit
  alter vb3 dc = $&bit

  * sweep width and the end of the run
  let width = reach
  if period < 2 * reach
    let width = period / 2
  end
  let nedge = floor(2 * width / slide) + 1
  let tswitch = settle + (sequence + 40) * period
  let tend = tswitch + (nedge + 6) * period
  let tmax = period / 50
  set stopat = "$&tswitch"
  set endat = "$&tend"
  set step = "$&tmax"
  stop when time = $stopat
  tran 5p $endat 0 $step

  * clock edge that the first data edge is placed against, two periods or more after the stop
  let tfrom = tswitch - 20 * period
  meas tran tc1 when v(cka)=half rise=1 td=$&tfrom
  meas tran tc2 when v(cka)=half rise=17 td=$&tfrom
  let period = (tc2 - tc1) / 16
  let first = tc2 + (floor((tswitch - tc2) / period) + 3) * period
  let delay = first + width - edge / 2
  let gap = period - slide
  let high = gap - edge
  let repeat = 2 * gap
  alter rlink = 1e9
  alter rslide = 50
  alter @vslide[pulse] = [ 0 $&vsup $&delay $&edge $&edge $&high $&repeat ]
  delete all
  resume

  let ck = v(cka)
  let ring = v(p2)
  let fb = v(fba)
  let d = v(da)
  wrdata run_$name ck ring fb d
  echo "$name vdd $&vsup settle $&settle switch $&tswitch first $&first width $&width slide $&slide edges $&nedge" >> sweep.txt
  destroy all
end

* Restart run: band 4 at vctrl 0.86 V, which is near 1.2 GHz at tt, with the word sequence running.
* A step of 15 ps is a fiftieth of the period there, so no short run is needed.
reset
alter vctl dc = 0.86
alter vb2 dc = $&vsup
alter rrestart = 1
alter rhold = 1e9
tran 5p 180n 0 15p
let ck = v(cka)
let fb = v(fba)
let restart = v(rst)
let hold = v(xa.xdivider.holdn)
let p0 = v(xa.xdivider.p0)
let p1 = v(xa.xdivider.p1)
let p2 = v(xa.xdivider.p2)
let p3 = v(xa.xdivider.p3)
wrdata run_restart ck fb restart hold p0 p1 p2 p3
echo "vdd $&vsup" > restart.txt
* report the run's CPU time, read from /proc since ngspice has no vector for it
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1); pid = os.getppid(); pid = pid if stat(pid)[0].endswith('(ngspice') else int(stat(pid)[1].split()[1]); fields = stat(pid)[1].split(); print('cpu_s = %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')), flush=True)"
.endc
.end
