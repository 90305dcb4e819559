v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=ckring}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=d}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=ckbuf}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ckn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ckring}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {same load as every ring node} -60 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ckn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ckring}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
T {same load as every ring node} 240 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=ckbuf}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=ckn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {drives the first cell and the flop} 540 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=ckbuf}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=ckn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}
T {drives the first cell and the flop} 840 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=ra1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdda}
T {input stage} 1140 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ra1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=rx}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=ckbuf}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {input stage} 1440 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=rx}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=d}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vssa}
T {input stage} -60 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 320 280 0 1 {name=l30 lab=ry}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=ckbuf}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
T {precharge} 240 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=ry}
C {devices/lab_pin.sym} 620 280 0 1 {name=l34 lab=rc1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l35 lab=rx}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vssa}
T {evaluate stack} 540 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=rc1}
C {devices/lab_pin.sym} 920 280 0 1 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 880 250 0 0 {name=l39 lab=ckbuf}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vssa}
T {evaluate stack} 840 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M11 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l42 lab=rqb}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l43 lab=ry}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdda}
T {output stage, drives the fb inverter} 1140 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=rqb}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l46 lab=rd1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l47 lab=ckbuf}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
T {output stage stack} 1440 295 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=rd1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 lab=vssa}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 lab=ry}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vssa}
T {output stage stack} -60 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 320 530 0 1 {name=l54 lab=fb}
C {devices/lab_pin.sym} 280 500 0 0 {name=l55 lab=rqb}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vdda}
T {detector input and 10 fF of wire} 240 545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=fb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 580 500 0 0 {name=l59 lab=rqb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vssa}
T {detector input and 10 fF of wire} 540 545 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 850 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 820 0 0 {name=l61 lab=ckbuf}
C {devices/lab_pin.sym} 0 880 0 0 {name=l62 lab=vssa}
T {clock wire to the divider} -40 895 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 850 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 820 0 0 {name=l63 lab=ckn}
C {devices/lab_pin.sym} 200 880 0 0 {name=l64 lab=vssa}
T {buffer internal wire} 160 895 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 850 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 820 0 0 {name=l65 lab=rqb}
C {devices/lab_pin.sym} 400 880 0 0 {name=l66 lab=vssa}
T {flop output wire} 360 895 0 0 0.12 0.12 {}
