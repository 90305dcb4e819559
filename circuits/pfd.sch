v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=up}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mui1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=ckb_u}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdda}
T {input buffer, equal for ref and fb} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mui1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l6 lab=ckb_u}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mui2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=ckb_u}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=ck_u}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mui2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=ckb_u}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l14 lab=ck_u}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Muspa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=ck_u}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=Mus_x}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdda}
T {master set, clock low} 2040 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Muspb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=rst}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l22 lab=Mus_x}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=set_u}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Musna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l25 lab=ck_u}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l26 lab=set_u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Musnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l29 lab=rst}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l30 lab=set_u}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=Mumbpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l33 lab=set_u}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l35 lab=Mumb_x}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=Mumbpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l37 lab=m_u}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l38 lab=Mumb_x}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l39 lab=mb_u}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mumbna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l41 lab=set_u}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l42 lab=mb_u}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=Mumbnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l45 lab=m_u}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l46 lab=mb_u}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mumpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l49 lab=rst}
C {devices/lab_pin.sym} 420 270 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 420 330 0 1 {name=l51 lab=Mum_x}
C {devices/lab_pin.sym} 420 300 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mumpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l53 lab=mb_u}
C {devices/lab_pin.sym} 820 270 0 1 {name=l54 lab=Mum_x}
C {devices/lab_pin.sym} 820 330 0 1 {name=l55 lab=m_u}
C {devices/lab_pin.sym} 820 300 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mumna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l58 lab=m_u}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mumnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l61 lab=mb_u}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l62 lab=m_u}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=Muqbpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l65 lab=ck_u}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l66 lab=vdda}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l67 lab=Muqb_z}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l68 lab=vdda}
T {slave set on rising clock} 2040 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=Muqbpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l69 lab=m_u}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l71 lab=Muqb_z}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=Muqbpc W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l73 lab=q_u}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l74 lab=Muqb_z}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l75 lab=qb_u}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=Muqbna W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l77 lab=ck_u}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l78 lab=qb_u}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l79 lab=Muqb_x}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=Muqbnb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l81 lab=m_u}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l82 lab=Muqb_x}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=Muqbnc W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l85 lab=q_u}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l86 lab=qb_u}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4400 300 0 0 {name=Muqpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l89 lab=rst}
C {devices/lab_pin.sym} 4420 270 0 1 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l91 lab=Muq_x}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=Muqpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l93 lab=qb_u}
C {devices/lab_pin.sym} 4820 270 0 1 {name=l94 lab=Muq_x}
C {devices/lab_pin.sym} 4820 330 0 1 {name=l95 lab=q_u}
C {devices/lab_pin.sym} 4820 300 0 1 {name=l96 lab=vdda}
T {reset pull-down twice the others, ends q sooner} 440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Muqna W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l97 lab=rst}
C {devices/lab_pin.sym} 420 570 0 1 {name=l98 lab=q_u}
C {devices/lab_pin.sym} 420 630 0 1 {name=l99 lab=vssa}
C {devices/lab_pin.sym} 420 600 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Muqnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l101 lab=qb_u}
C {devices/lab_pin.sym} 820 570 0 1 {name=l102 lab=q_u}
C {devices/lab_pin.sym} 820 630 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 820 600 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mud1p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l105 lab=q_u}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l107 lab=qx_u}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l108 lab=vdda}
T {overlap delay, two inverters three times the first draft, so the steering pairs overlap about 40 ps an edge rather than 65 ps} 1240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mud1n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l109 lab=q_u}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l110 lab=qx_u}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mud2p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l113 lab=qx_u}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l115 lab=qd_u}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=Mud2n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l117 lab=qx_u}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l118 lab=qd_u}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l119 lab=vssa}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=Muapa W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l121 lab=q_u}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l122 lab=vdda}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l123 lab=upn}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l124 lab=vdda}
T {up and upb are both low while they switch, so one PMOS switch always conducts} 2840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=Muapb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l125 lab=qd_u}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l126 lab=vdda}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l127 lab=upn}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=Muana W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l129 lab=q_u}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l130 lab=upn}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l131 lab=Mua_x}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=Muanb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l133 lab=qd_u}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l134 lab=Mua_x}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=Muop W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l137 lab=upn}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l139 lab=up}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=Muon W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l141 lab=upn}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l142 lab=up}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mubpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l145 lab=q_u}
C {devices/lab_pin.sym} 420 870 0 1 {name=l146 lab=vdda}
C {devices/lab_pin.sym} 420 930 0 1 {name=l147 lab=Mub_x}
C {devices/lab_pin.sym} 420 900 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mubpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l149 lab=qd_u}
C {devices/lab_pin.sym} 820 870 0 1 {name=l150 lab=Mub_x}
C {devices/lab_pin.sym} 820 930 0 1 {name=l151 lab=upb}
C {devices/lab_pin.sym} 820 900 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mubna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l153 lab=q_u}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l154 lab=upb}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l155 lab=vssa}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mubnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l157 lab=qd_u}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l158 lab=upb}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l159 lab=vssa}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l160 lab=vssa}
C {devices/capa.sym} 2000 900 0 0 {name=Cw1 value=3f}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l161 lab=up}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l162 lab=vssa}
C {devices/capa.sym} 2400 900 0 0 {name=Cw2 value=3f}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l163 lab=upb}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l164 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=Mdi1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l165 lab=fb}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l166 lab=vdda}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l167 lab=ckb_d}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=Mdi1n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l169 lab=fb}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l170 lab=ckb_d}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l171 lab=vssa}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=Mdi2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l173 lab=ckb_d}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l174 lab=vdda}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l175 lab=ck_d}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l176 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4000 900 0 0 {name=Mdi2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l177 lab=ckb_d}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l178 lab=ck_d}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l179 lab=vssa}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l180 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4400 900 0 0 {name=Mdspa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 900 0 0 {name=l181 lab=ck_d}
C {devices/lab_pin.sym} 4420 870 0 1 {name=l182 lab=vdda}
C {devices/lab_pin.sym} 4420 930 0 1 {name=l183 lab=Mds_x}
C {devices/lab_pin.sym} 4420 900 0 1 {name=l184 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4800 900 0 0 {name=Mdspb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l185 lab=rst}
C {devices/lab_pin.sym} 4820 870 0 1 {name=l186 lab=Mds_x}
C {devices/lab_pin.sym} 4820 930 0 1 {name=l187 lab=set_d}
C {devices/lab_pin.sym} 4820 900 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Mdsna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l189 lab=ck_d}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l190 lab=set_d}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l191 lab=vssa}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l192 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mdsnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l193 lab=rst}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l194 lab=set_d}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l195 lab=vssa}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l196 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mdmbpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l197 lab=set_d}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l198 lab=vdda}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l199 lab=Mdmb_x}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l200 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mdmbpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l201 lab=m_d}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l202 lab=Mdmb_x}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l203 lab=mb_d}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Mdmbna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l205 lab=set_d}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l206 lab=mb_d}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l207 lab=vssa}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l208 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=Mdmbnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l209 lab=m_d}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l210 lab=mb_d}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l211 lab=vssa}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l212 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=Mdmpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l213 lab=rst}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l215 lab=Mdm_x}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l216 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=Mdmpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l217 lab=mb_d}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l218 lab=Mdm_x}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l219 lab=m_d}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l220 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=Mdmna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l221 lab=rst}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l222 lab=m_d}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l223 lab=vssa}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l224 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=Mdmnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l225 lab=mb_d}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l226 lab=m_d}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l227 lab=vssa}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l228 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=Mdqbpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l229 lab=ck_d}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l230 lab=vdda}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l231 lab=Mdqb_z}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l232 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=Mdqbpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l233 lab=m_d}
C {devices/lab_pin.sym} 4820 1170 0 1 {name=l234 lab=vdda}
C {devices/lab_pin.sym} 4820 1230 0 1 {name=l235 lab=Mdqb_z}
C {devices/lab_pin.sym} 4820 1200 0 1 {name=l236 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mdqbpc W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l237 lab=q_d}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l238 lab=Mdqb_z}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l239 lab=qb_d}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l240 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mdqbna W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l241 lab=ck_d}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l242 lab=qb_d}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l243 lab=Mdqb_x}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l244 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mdqbnb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l245 lab=m_d}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l246 lab=Mdqb_x}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l247 lab=vssa}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l248 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Mdqbnc W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l249 lab=q_d}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l250 lab=qb_d}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l251 lab=vssa}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l252 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mdqpa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l253 lab=rst}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l254 lab=vdda}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l255 lab=Mdq_x}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l256 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=Mdqpb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l257 lab=qb_d}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l258 lab=Mdq_x}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l259 lab=q_d}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l260 lab=vdda}
T {reset pull-down twice the others, ends q sooner} 2840 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=Mdqna W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l261 lab=rst}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l262 lab=q_d}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l263 lab=vssa}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l264 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=Mdqnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l265 lab=qb_d}
C {devices/lab_pin.sym} 3220 1470 0 1 {name=l266 lab=q_d}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l267 lab=vssa}
C {devices/lab_pin.sym} 3220 1500 0 1 {name=l268 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1500 0 0 {name=Mdd1p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1500 0 0 {name=l269 lab=q_d}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l270 lab=vdda}
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l271 lab=qx_d}
C {devices/lab_pin.sym} 3620 1500 0 1 {name=l272 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1500 0 0 {name=Mdd1n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l273 lab=q_d}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l274 lab=qx_d}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l275 lab=vssa}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l276 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1500 0 0 {name=Mdd2p W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1500 0 0 {name=l277 lab=qx_d}
C {devices/lab_pin.sym} 4420 1470 0 1 {name=l278 lab=vdda}
C {devices/lab_pin.sym} 4420 1530 0 1 {name=l279 lab=qd_d}
C {devices/lab_pin.sym} 4420 1500 0 1 {name=l280 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1500 0 0 {name=Mdd2n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 1500 0 0 {name=l281 lab=qx_d}
C {devices/lab_pin.sym} 4820 1470 0 1 {name=l282 lab=qd_d}
C {devices/lab_pin.sym} 4820 1530 0 1 {name=l283 lab=vssa}
C {devices/lab_pin.sym} 4820 1500 0 1 {name=l284 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mdapa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l285 lab=q_d}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l286 lab=vdda}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l287 lab=Mda_x}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l288 lab=vdda}
T {dn and dnb are both high while they switch, so one NMOS switch always conducts} 440 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=Mdapb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l289 lab=qd_d}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l290 lab=Mda_x}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l291 lab=dnn}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l292 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=Mdana W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l293 lab=q_d}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l294 lab=dnn}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l295 lab=vssa}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l296 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mdanb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l297 lab=qd_d}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l298 lab=dnn}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l299 lab=vssa}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l300 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Mdop W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l301 lab=dnn}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l302 lab=vdda}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l303 lab=dn}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l304 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=Mdon W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l305 lab=dnn}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l306 lab=dn}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l307 lab=vssa}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l308 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=Mdbpa W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l309 lab=q_d}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l310 lab=vdda}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l311 lab=dnb}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l312 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1800 0 0 {name=Mdbpb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l313 lab=qd_d}
C {devices/lab_pin.sym} 3220 1770 0 1 {name=l314 lab=vdda}
C {devices/lab_pin.sym} 3220 1830 0 1 {name=l315 lab=dnb}
C {devices/lab_pin.sym} 3220 1800 0 1 {name=l316 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1800 0 0 {name=Mdbna W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l317 lab=q_d}
C {devices/lab_pin.sym} 3620 1770 0 1 {name=l318 lab=dnb}
C {devices/lab_pin.sym} 3620 1830 0 1 {name=l319 lab=Mdb_x}
C {devices/lab_pin.sym} 3620 1800 0 1 {name=l320 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=Mdbnb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 1800 0 0 {name=l321 lab=qd_d}
C {devices/lab_pin.sym} 4020 1770 0 1 {name=l322 lab=Mdb_x}
C {devices/lab_pin.sym} 4020 1830 0 1 {name=l323 lab=vssa}
C {devices/lab_pin.sym} 4020 1800 0 1 {name=l324 lab=vssa}
C {devices/capa.sym} 4400 1800 0 0 {name=Cw3 value=3f}
C {devices/lab_pin.sym} 4400 1770 0 0 {name=l325 lab=dn}
C {devices/lab_pin.sym} 4400 1830 0 0 {name=l326 lab=vssa}
C {devices/capa.sym} 4800 1800 0 0 {name=Cw4 value=3f}
C {devices/lab_pin.sym} 4800 1770 0 0 {name=l327 lab=dnb}
C {devices/lab_pin.sym} 4800 1830 0 0 {name=l328 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Mrapa W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l329 lab=q_u}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l330 lab=vdda}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l331 lab=both_b}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l332 lab=vdda}
T {both high starts the reset} 440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=Mrapb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l333 lab=q_d}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l334 lab=vdda}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l335 lab=both_b}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l336 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mrana W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l337 lab=q_u}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l338 lab=both_b}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l339 lab=Mra_x}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l340 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Mranb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l341 lab=q_d}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l342 lab=Mra_x}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l343 lab=vssa}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l344 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2100 0 0 {name=Mrspa W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 2100 0 0 {name=l361 lab=both_b}
C {devices/lab_pin.sym} 3620 2070 0 1 {name=l362 lab=vdda}
C {devices/lab_pin.sym} 3620 2130 0 1 {name=l363 lab=rst}
C {devices/lab_pin.sym} 3620 2100 0 1 {name=l364 lab=vdda}
T {en low holds reset, drives six gates with no delay stage (up and dn average 250 ps at ss)} 3640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2100 0 0 {name=Mrspb W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 2100 0 0 {name=l365 lab=en}
C {devices/lab_pin.sym} 4020 2070 0 1 {name=l366 lab=vdda}
C {devices/lab_pin.sym} 4020 2130 0 1 {name=l367 lab=rst}
C {devices/lab_pin.sym} 4020 2100 0 1 {name=l368 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2100 0 0 {name=Mrsna W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 2100 0 0 {name=l369 lab=both_b}
C {devices/lab_pin.sym} 4420 2070 0 1 {name=l370 lab=rst}
C {devices/lab_pin.sym} 4420 2130 0 1 {name=l371 lab=Mrs_x}
C {devices/lab_pin.sym} 4420 2100 0 1 {name=l372 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2100 0 0 {name=Mrsnb W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 2100 0 0 {name=l373 lab=en}
C {devices/lab_pin.sym} 4820 2070 0 1 {name=l374 lab=Mrs_x}
C {devices/lab_pin.sym} 4820 2130 0 1 {name=l375 lab=vssa}
C {devices/lab_pin.sym} 4820 2100 0 1 {name=l376 lab=vssa}
C {devices/capa.sym} 400 2400 0 0 {name=Cw5 value=4f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l377 lab=rst}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l378 lab=vssa}
T {every width four times the first draft, halves the delay mismatch between the up and dn paths} 0 -200 0 0 0.15 0.15 {}
