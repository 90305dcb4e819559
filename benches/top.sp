Top level with its logic from reset to LOCK on transistors

* Models, cells, levels and the run's settings (supply ramp, reference, vctrl start, APB and reset
* sources, step and stop) come from top_params.spice, which benches/top.py writes into the run
* folder with the compiled logic beside it.
.include top_params.spice

* board supply through the package, as in the loop bench
vsupply board 0 pwl(0 {0.95*vdd} 50p {0.95*vdd} 100p {vdd})
rpackage board bond 0.25
lpackage bond vdda 4n

* on-chip decoupling
cdecouple vdda decouple 300p
rdecouple decouple 0 0.5

* logic supply
vccd vccd 0 {vdd}

* reference sine through 50 Ohm
bref refsource 0 v = {refamp} * sin(2*pi*{fref}*time)
rref refsource ref_in 50

* top level
xtop vdda 0 vccd 0 ref_in clk_out rst_n psel penable pwrite paddr0 paddr1 paddr2 paddr3
+ pwdata0 pwdata1 pwdata2 pwdata3 pwdata4 pwdata5 pwdata6 pwdata7 pwdata8 pwdata9 pwdata10 pwdata11
+ pwdata12 pwdata13 pwdata14 pwdata15 pwdata16 pwdata17 pwdata18 pwdata19 pwdata20 pwdata21
+ pwdata22 pwdata23 pwdata24 pwdata25 pwdata26 pwdata27 pwdata28 pwdata29 pwdata30 pwdata31
+ prdata0 prdata1 prdata2 prdata3 prdata4 prdata5 prdata6 prdata7 prdata8 prdata9 prdata10 prdata11
+ prdata12 prdata13 prdata14 prdata15 prdata16 prdata17 prdata18 prdata19 prdata20 prdata21
+ prdata22 prdata23 prdata24 prdata25 prdata26 prdata27 prdata28 prdata29 prdata30 prdata31
+ pready lock pin_error delmash_top

* output load
cload clk_out 0 500f

* vctrl and C1 start at the lock value, the reference buffer in its steady state
.ic v(xtop.xcore.vctrl)={vstart} v(xtop.xcore.vc1)={vstart}

* A 1 TOhm shunt on every node lets the operating point converge at ff, as in the loop bench.
.option klu method=trap rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* XSPICE lowers trtol from 7 to 1 in this deck. With set xtrtol=7 it takes a quarter fewer iterations,
* but LOCK rose one lock window later in two such runs (doc/failures/top-bench-cpu.md), so trtol stays at 1.
save v(xtop.clk_ref) v(xtop.clk_div) v(xtop.xcore.ckbuf) v(xtop.div_restart) v(xtop.xcore.xdivider.holdn)
save v(xtop.xcore.xdivider.p0) v(xtop.xcore.xdivider.p1) v(xtop.xcore.xdivider.p2) v(xtop.xcore.xdivider.p3)
save v(lock) v(pin_error) v(rst_n) v(xtop.xcore.vctrl) v(xtop.pfd_en)

* run until LOCK rises, then a little longer, or to the time limit
set step = "$&tstep"
set limit = "$&tstop"
set level = "$&vhalf"
stop when v(lock) > $level
tran $step $limit 0 $step
let lockpin = v(lock)
if lockpin[length(lockpin) - 1] > vhalf
  let tmore = time[length(time) - 1] + tafter
  set more = "$&tmore"
  delete all
  stop when time = $more
  resume
end

let clk_ref = v(xtop.clk_ref)
let clk_div = v(xtop.clk_div)
let ckbuf = v(xtop.xcore.ckbuf)
let restart = v(xtop.div_restart)
let hold = v(xtop.xcore.xdivider.holdn)
let p0 = v(xtop.xcore.xdivider.p0)
let p1 = v(xtop.xcore.xdivider.p1)
let p2 = v(xtop.xcore.xdivider.p2)
let p3 = v(xtop.xcore.xdivider.p3)
let lockpin = v(lock)
let errorpin = v(pin_error)
let reset = v(rst_n)
let vctrl = v(xtop.xcore.vctrl)
let pfd = v(xtop.pfd_en)
wrdata top.txt clk_ref clk_div ckbuf restart hold p0 p1 p2 p3 lockpin errorpin reset vctrl pfd

* log the run's cost
rusage accept rejected traniter
.endc

.end
