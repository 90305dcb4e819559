Behavioural loop at word 12

.param vdd=1.8 fref=100e6 ratio=12 icp=7u kvco=840e6 fcenter=1.2e9 vlock=0.85
.param vstart={vlock-0.03} lag=1n first=2n

* supply with a dummy 1 kOhm load for the power figure
vdda vdda 0 {vdd}
rload vdda 0 1k

* reference through 50 Ohm
vrefsrc refsrc 0 pulse(0 {vdd} {first-25p} 50p 50p {0.5/fref-50p} {1/fref})
rref refsrc ref 50
cref ref 0 20f

* oscillator as a phase integrator, in cycles away from ratio * fref
bphase 0 phase i={kvco}*(v(vctrl)-{vlock})+{fcenter-ratio*fref}
cphase phase 0 1
bring ring 0 v={vdd/2}*(1+tanh(8*sin(2*pi*({ratio*fref}*time+v(phase)))))
bfb fb 0 v={vdd/2}*(1+tanh(8*sin(2*pi*({fref}*time+v(phase)/{ratio}))))

* detector with 200 ps reset delay
abridge [ref fb] [dref dfb] bridge_in
ahigh high pullup
aup high dref null reset up upb flop
adn high dfb null reset dn dnb flop
areset [up dn] reset and_delay
aout [up dn] [upa dna] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1e-15)
.model pullup d_pullup(load=1e-15)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model and_delay d_and(rise_delay=200p fall_delay=30p input_load=1e-15)

* pump and filter
bpump 0 vctrl i={icp}*(v(upa)-v(dna))/{vdd}
r1 vctrl vc1 20k
c1 vc1 0 20p
c2 vctrl 0 1.2p

* start off frequency, feedback edges 1 ns after the reference's
.ic v(vctrl)={vstart} v(vc1)={vstart} v(phase)={-(first+lag)*fref*ratio}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 4u 0 10p
let clk_out = v(ring)
let ring = v(ring)
let ref = v(ref)
let fb = v(fb)
let vctrl = v(vctrl)
wrdata loop.txt ref fb ring clk_out vctrl i(vdda)
.endc
.end
