v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vssa}
T {The input is AC coupled and the first inverter sits at its own trip point through Rf} -400 -230 0 0 0.2 0.2 {}
T {A stopped input leaves s1 at that trip point, inside the Schmitt window, so ref holds its rail} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ref_in}
T {1 pF coupling, bottom plate on the pad} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 0 0 0 {name=Rf1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 250 30 0 0 {name=l4 lab=r1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l5 lab=vssa}
T {Rf about 200k in four segments, so the input corner stays near 10 MHz with the stage gain} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=Rf2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l6 lab=r1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l7 lab=r2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=Rf3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l9 lab=r2}
C {devices/lab_pin.sym} 750 30 0 0 {name=l10 lab=r3}
C {devices/lab_pin.sym} 730 0 0 0 {name=l11 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=Rf4 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l12 lab=r3}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M1p W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l16 lab=a}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l17 lab=s1}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l18 lab=vdda}
T {first stage, L 0.3 for gain, pfet W 4 puts the trip near 0.8 V} 1290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1n W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=a}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=M2pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l24 lab=s1}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l26 lab=vdda}
T {Schmitt pull-up pair} 1790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 lab=y}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=s1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l29 lab=s2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l30 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M2na W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 1 {name=l31 lab=s2}
C {devices/lab_pin.sym} 230 300 0 0 {name=l32 lab=s1}
C {devices/lab_pin.sym} 270 330 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 270 300 0 1 {name=l34 lab=vssa}
T {Schmitt pull-down pair, W 3 sets the rising threshold near 1.0 V} 290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M2nb W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 480 300 0 0 {name=l36 lab=s1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 520 300 0 1 {name=l38 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M2nf W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 730 300 0 0 {name=l40 lab=s2}
C {devices/lab_pin.sym} 770 330 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 770 300 0 1 {name=l42 lab=vssa}
T {feedback, pfet W 4 sets the falling threshold near 0.53 V} 790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M2pf W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 980 300 0 0 {name=l44 lab=s2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l45 lab=y}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l46 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=M3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l48 lab=s2}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l49 lab=s3}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l50 lab=vdda}
T {output drivers for the detector input and 10 fF of wire} 1290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l51 lab=s3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l52 lab=s2}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 300 0 0 {name=M4p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l56 lab=s3}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l57 lab=ref}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l58 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l59 lab=ref}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=s3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 1 {name=l62 lab=vssa}
C {devices/capa.sym} 250 600 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 250 570 0 0 {name=l63 lab=a}
C {devices/lab_pin.sym} 250 630 0 0 {name=l64 lab=vssa}
T {input node wire} 290 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 600 0 0 {name=Cw2 value=1f}
C {devices/lab_pin.sym} 500 570 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l66 lab=vssa}
T {first stage output wire} 540 530 0 0 0.2 0.2 {}
