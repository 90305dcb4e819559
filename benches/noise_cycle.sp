Ring device noise at the bias points of one cycle

* Models, cells, band and vctrl come from noise_cycle_params.spice, which benches/noise.py writes
* into the run folder for each word. It also sets the vectors hold1, hold2 and hold3, the voltages of
* p1, p2 and p3 at evenly spaced points of one cycle of the ring's transient.
.include noise_cycle_params.spice

* KLU breaks .noise, so this deck keeps the default sparse solver.
.option rshunt=1e12
vdda vdda 0 {vdd}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vctl vctrl 0 dc {vctrl} ac 1

* ring fed from the bias cell through a sensed line
xbias ipump ibias iamp vdda 0 bias
vline ibias iring dc 0
xring vctrl iring b0 b1 b2 b3 p1 p2 vdda 0 ring

* Each stage node is held at its voltage at the point of the cycle. The current noise into the
* hold of p1 is the noise that the devices inject into p1 there. The loads on p1 and p2 are left
* out, since a held node carries no noise from a gate.
vh1 p1 0 dc 0
vh2 p2 0 dc 0
vh3 xring.p3 0 dc 0
hsense sense 0 vh1 1
hline line 0 vline 1

.control
set filetype=ascii
set appendwrite

* noise into p1 at every point of the cycle
let k = 0
while k < length(hold1)
  alter vh1 dc = hold1[k]
  alter vh2 dc = hold2[k]
  alter vh3 dc = hold3[k]
  noise v(sense) vctl dec 10 10k 100meg 1
  setplot noise1
  write noise_cycle.raw
  destroy all
  let k = k + 1
end

* bias line current, switch-off level and the ring's own bias lines at the first point
alter vh1 dc = hold1[0]
alter vh2 dc = hold2[0]
alter vh3 dc = hold3[0]
noise v(line) vctl dec 10 10k 100meg 1
setplot noise1
write noise_line.raw
destroy all
noise v(xring.voff) vctl dec 10 10k 100meg 1
setplot noise1
write noise_voff.raw
destroy all
noise v(xring.nbias) vctl dec 10 10k 100meg 1
setplot noise1
write noise_nbias.raw
destroy all
noise v(xring.pbias) vctl dec 10 10k 100meg 1
setplot noise1
write noise_pbias.raw
.endc
.end
