Reference buffer of the loop bench in its steady state

* The loop deck starts the reference buffer from the state that this run reaches, because its
* self-bias settles with a time constant near 100 ns and would move the reference edge by about
* 200 ps during the phase step. loop_params.spice comes from benches/loop.py, as for the loop deck.
.include loop_params.spice

vdda vdda 0 {vdd}

* reference sine through 50 Ohm, starting at its mean
bref refsource 0 v = {refamp} * sin(2*pi*{fref}*time)
rref refsource ref_in 50

* buffer loaded by the detector, as in the core
xrefbuf ref_in ref vdda 0 refbuf
xpfd ref 0 0 up upb dn dnb vdda 0 pfd
cwire ref 0 5f

.option klu method=trap
.tran {tstep} {tstop} {tsave} {tstep}

.control
set filetype=ascii
run
write reference.raw
.endc

.end
