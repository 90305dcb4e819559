* Behavioural stand-ins for loop bring-up

* Each stand-in has the ports of its leaf cell and the suffix _ideal. They are for
* benches/bring-up only and never enter circuits/.

.subckt refbuf_ideal ref_in ref vdda vssa
ccouple ref_in bias 1p
rbias bias middle 200k
bmiddle middle vssa v={vdd/2}
bout drive vssa v={vdd/2*(1+tanh(40*(v(bias)-v(middle))))}
rout drive ref 100
cout ref vssa 5f
.ends refbuf_ideal

.subckt pfd_ideal ref fb en up upb dn dnb vdda vssa
abridge [ref fb en] [dref dfb den] pfd_in
ahigh high pfd_high
aup high dref null clear qup qupb pfd_flop
adn high dfb null clear qdn qdnb pfd_flop
aboth [qup qdn] both pfd_and
aoff den off pfd_inv
aclear [both off] clear pfd_or
aout [qup qupb qdn qdnb] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1e-15)
.model pfd_high d_pullup(load=1e-15)
.model pfd_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model pfd_and d_and(rise_delay=200p fall_delay=30p input_load=1e-15)
.model pfd_inv d_inverter(rise_delay=30p fall_delay=30p input_load=1e-15)
.model pfd_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.ends pfd_ideal

.subckt pump_ideal up upb dn dnb vctrl icp0 icp1 icp2 icp3 icp4 icp5 ipump iamp vdda vssa
bpump vssa vctrl i={1u*(u(v(icp0)-vdd/2)+2*u(v(icp1)-vdd/2)+4*u(v(icp2)-vdd/2)+8*u(v(icp3)-vdd/2)
+ +16*u(v(icp4)-vdd/2)+32*u(v(icp5)-vdd/2))*(v(up)-v(dn))/vdd}
rpump ipump vdda 100k
ramp iamp vdda 50k
.ends pump_ideal

* force path left out: the loop runs with force_en low
.subckt vforce_ideal vctrl vc1 en s055 s075 s085 s095 s115 vdda vssa
rvctrl vctrl vssa 1e12
.ends vforce_ideal

.subckt bias_ideal ipump iring iamp vdda vssa
ipump ipump vssa 10u
iring iring vssa 10u
iamp iamp vssa 10u
.ends bias_ideal

* phase integrator, in cycles away from fnom
.subckt ring_ideal vctrl iring b0 b1 b2 b3 p1 p2 vdda vssa fzero=1.2e9 vzero=0.85 kvco=1e9 fnom=1.2e9
bphase vssa phase i={kvco}*(v(vctrl)-{vzero})+{fzero-fnom}
cphase phase vssa 1
bp1 p1 vssa v={vdd/2*(1+tanh(8*sin(2*pi*({fnom}*time+v(phase)))))}
bp2 p2 vssa v={vdd/2*(1+tanh(8*sin(2*pi*({fnom}*time+v(phase)-2/3))))}
riring iring vdda 50k
.ends ring_ideal

.subckt outbuf_ideal in out vdda vssa
bout drive vssa v={vdd/2*(1+tanh(20*(v(in)-vdd/2)))}
rout drive out 30
.ends outbuf_ideal

.subckt retime_ideal ckring d ckbuf fb vdda vssa
bbuf ckbuf vssa v={vdd/2*(1+tanh(20*(v(ckring)-vdd/2)))}
abridge [ckbuf d] [dck dd] retime_in
aflop dd dck null null q qb retime_flop
aout [q] [fb] retime_out
.model retime_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model retime_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1e-15)
.model retime_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.ends retime_ideal

* fixed modulus 12 whatever m3..m0 say
.subckt divider_ideal ck m0 m1 m2 m3 out vdda vssa
abridge [ck] [dck] divider_in
adivide dck dout divider_count
aout [dout] [out] divider_out
.model divider_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1e-15)
.model divider_count d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=100p fall_delay=100p)
.ends divider_ideal

.subckt filter_ideal vctrl vc1 vssa
r1 vctrl vc1 20k
c1 vc1 vssa 20p
c2 vctrl vssa 1.2p
.ends filter_ideal
