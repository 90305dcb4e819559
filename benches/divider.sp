divider and retimer on the ring

.include $ROOT/circuits/divider.spice

* supplies
vring vdr 0 pwl(0 0 1n {vdd})
vdda vda 0 pwl(0 0 1n {vdd})
vdds vds 0 pwl(0 0 1n 0)
vlog vdl 0 {vdd}
vss vssa 0 0

* ring at its fastest, band 0 and vctrl 1.2 V
ibias iring vssa dc 10u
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

* divider, retimer, detector input and the modulus register of the logic
.subckt chain ckring ck d fb vdd vlog vss
xretime ckring d ck fb vdd vss retime
xdivider ck m0 m1 m2 m3 d vdd vss divider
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
xa p2 cka da fba vda vdl vssa chain

* retimer alone, data sliding 10 ps a pulse against a 1 GHz clock
vcks ckss vssa pulse(0 {vdd} 0 50p 50p 450p 1n)
rcks ckss cksr 50
vdsrc dss vssa pulse(0 {vdd} 0.65n 50p 50p 950p 3.01n)
rdsrc dss dsr 50
xsetup cksr dsr cks fbs vds vssa retime
cws fbs vssa 10f
xsetupload fbs vssa vssa vdl vdl fbsn sky130_fd_sc_hd__inv_2

.csparam vsup = {vdd}

.control
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/benches/divcount.py states states.in
let half = vsup / 2

* fastest ring setting
* The slowest setting takes up to 45 ns to settle after the supply ramp, so the
* period is measured after that and the run covers one whole modulus sequence.
tran 10p 75n
meas tran ta when v(cka)=half rise=2 td=45n
meas tran tb when v(cka)=half rise=6 td=45n
let period = (tb - ta) / 4
let tstop = 430 * period + 45n
let tstep = period / 60
set ringstop = "$&tstop"
set ringstep = "$&tstep"
destroy all
reset
tran $ringstep $ringstop
let ck = v(cka)
let fb = v(fba)
let d = v(da)
wrdata run_ring ck fb d
destroy all
reset

* slowest ring setting, band 15 and vctrl 0.5 V
alter vctl dc = 0.5
alter vb0 dc = $&vsup
alter vb1 dc = $&vsup
alter vb2 dc = $&vsup
alter vb3 dc = $&vsup
tran 10p 75n
meas tran ta when v(cka)=half rise=2 td=45n
meas tran tb when v(cka)=half rise=6 td=45n
let period = (tb - ta) / 4
let tstop = 430 * period + 45n
let tstep = period / 60
set ringstop = "$&tstop"
set ringstep = "$&tstep"
destroy all
reset
alter vctl dc = 0.5
alter vb0 dc = $&vsup
alter vb1 dc = $&vsup
alter vb2 dc = $&vsup
alter vb3 dc = $&vsup
tran $ringstep $ringstop
let ck = v(cka)
let fb = v(fba)
let d = v(da)
wrdata run_slow ck fb d
destroy all
reset

* retimer alone, ring and chain off
alter @vring[pwl] = [ 0 0 1n 0 ]
alter @vdda[pwl] = [ 0 0 1n 0 ]
alter @vdds[pwl] = [ 0 0 1n $&vsup ]
alter ibias dc = 0
tran 5p 125n
let ck = v(cks)
let fb = v(fbs)
let d = v(dsr)
wrdata setup.txt ck fb d
.endc
.end
