Retimer stage noise at the crossings of its clock path

* Models and cells come from noise_retime_params.spice, which benches/noise.py writes into the run
* folder for each word. It also sets one vector for each node of the retimer, holding the node's
* voltage at the instant at which each stage of the clock path crosses mid-supply before an fb edge.
.include noise_retime_params.spice

.option rshunt=1e12
vdda vdda 0 {vdd}
xretime ckring d ckbuf fb vdda 0 retime

* every node held, the current noise into a stage's output sensed
vhck ckring 0 dc 0 ac 1
vhd d 0 dc 0
vhckn xretime.ckn 0 dc 0
vhckbuf ckbuf 0 dc 0
vhrx xretime.rx 0 dc 0
vhry xretime.ry 0 dc 0
vhrqb xretime.rqb 0 dc 0
vhfb fb 0 dc 0
hckn sckn 0 vhckn 1
hckbuf sckbuf 0 vhckbuf 1
hrqb srqb 0 vhrqb 1
hfb sfb 0 vhfb 1

.control
set filetype=ascii
set appendwrite
let k = 0
while k < length(hold_ckring)
  alter vhck dc = hold_ckring[k]
  alter vhd dc = hold_d[k]
  alter vhckn dc = hold_ckn[k]
  alter vhckbuf dc = hold_ckbuf[k]
  alter vhrx dc = hold_rx[k]
  alter vhry dc = hold_ry[k]
  alter vhrqb dc = hold_rqb[k]
  alter vhfb dc = hold_fb[k]
  op
  let ickn = i(vhckn)
  let ickbuf = i(vhckbuf)
  let irqb = i(vhrqb)
  let ifb = i(vhfb)
  echo "retime $&k $&ickn $&ickbuf $&irqb $&ifb"
  destroy all
  noise v(sckn) vhck dec 10 10k 100meg 1
  setplot noise1
  write noise_retime.raw
  destroy all
  noise v(sckbuf) vhck dec 10 10k 100meg 1
  setplot noise1
  write noise_retime.raw
  destroy all
  noise v(srqb) vhck dec 10 10k 100meg 1
  setplot noise1
  write noise_retime.raw
  destroy all
  noise v(sfb) vhck dec 10 10k 100meg 1
  setplot noise1
  write noise_retime.raw
  destroy all
  let k = k + 1
end
.endc
.end
