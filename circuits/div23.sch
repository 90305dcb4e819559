v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=modin}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=p}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=fo}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=modout}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=qa1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=fo}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {three-high stack, wide for the clock-low phase} -60 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=qa1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=qa2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=modout}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
T {same width as the stack} 240 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=qa1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=qa2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {same width as the stack} 540 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=qa2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=qx}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=ck}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {clock device next to the output node} 840 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=qx}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=fo}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vssa}
T {single pull-down} 1140 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=qx}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=qb1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=modout}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vssa}
T {series pair for m.p} 1440 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=qb1}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=p}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
T {series pair for m.p} -60 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 320 280 0 1 {name=l30 lab=qy}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=ck}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
T {precharge} 240 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=qy}
C {devices/lab_pin.sym} 620 280 0 1 {name=l34 lab=qc1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l35 lab=qx}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
T {evaluate stack, en low keeps qy high} 540 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=qc1}
C {devices/lab_pin.sym} 920 280 0 1 {name=l38 lab=qc2}
C {devices/lab_pin.sym} 880 250 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
T {same as the evaluate stack} 840 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=qc2}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l43 lab=ck}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vssa}
T {same as the evaluate stack} 1140 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l46 lab=fo}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l47 lab=qy}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vdda}
T {output stage, q itself drives the next cell's clock and both input gates} 1440 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=fo}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 lab=qd1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vssa}
T {twice the pull-up drive in a two-high stack} -60 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=qd1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 280 500 0 0 {name=l55 lab=qy}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vssa}
T {twice the pull-up drive in a two-high stack} 240 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 620 530 0 1 {name=l58 lab=ma1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l59 lab=modin}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vdda}
T {two-high stack} 540 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 920 530 0 1 {name=l62 lab=ma1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l63 lab=fo}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vdda}
T {same width as the stack} 840 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 lab=ma1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l66 lab=mx}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l67 lab=ck}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdda}
T {clock device next to the output node} 1140 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=mx}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l70 lab=mb1}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l71 lab=modin}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vssa}
T {series pair for modin.q} 1440 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=mb1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l74 lab=vssa}
C {devices/lab_pin.sym} -20 750 0 0 {name=l75 lab=fo}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=vssa}
T {series pair for modin.q} -60 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 320 780 0 1 {name=l78 lab=my}
C {devices/lab_pin.sym} 280 750 0 0 {name=l79 lab=ck}
C {devices/lab_pin.sym} 320 750 0 1 {name=l80 lab=vdda}
T {precharge} 240 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l81 lab=my}
C {devices/lab_pin.sym} 620 780 0 1 {name=l82 lab=mc1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l83 lab=mx}
C {devices/lab_pin.sym} 620 750 0 1 {name=l84 lab=vssa}
T {evaluate stack, en low keeps my high} 540 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l85 lab=mc1}
C {devices/lab_pin.sym} 920 780 0 1 {name=l86 lab=mc2}
C {devices/lab_pin.sym} 880 750 0 0 {name=l87 lab=en}
C {devices/lab_pin.sym} 920 750 0 1 {name=l88 lab=vssa}
T {same as the evaluate stack} 840 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M27 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l89 lab=mc2}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l90 lab=vssa}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l91 lab=ck}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l92 lab=vssa}
T {same as the evaluate stack} 1140 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M28 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l94 lab=mbar}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l95 lab=my}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l96 lab=vdda}
T {output stage} 1440 795 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=mbar}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l98 lab=md1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 lab=ck}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=vssa}
T {stack half of the output stage} -60 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l101 lab=md1}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l102 lab=vssa}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l103 lab=my}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l104 lab=vssa}
T {stack half of the output stage} 240 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l106 lab=modout}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l107 lab=mbar}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l108 lab=vdda}
T {drives modout and the state flop} 540 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l109 lab=modout}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l111 lab=mbar}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l112 lab=vssa}
C {devices/capa.sym} 0 1350 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1320 0 0 {name=l113 lab=fo}
C {devices/lab_pin.sym} 0 1380 0 0 {name=l114 lab=vssa}
T {next cell clock wire} -40 1395 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 1350 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1320 0 0 {name=l115 lab=modout}
C {devices/lab_pin.sym} 200 1380 0 0 {name=l116 lab=vssa}
T {modout wire} 160 1395 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 1350 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l117 lab=ck}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l118 lab=vssa}
T {clock wire inside the cell} 360 1395 0 0 0.12 0.12 {}
