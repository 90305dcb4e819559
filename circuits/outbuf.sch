v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {same load as every ring node} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=a1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vssa}
T {first-stage load size} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=a2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=a1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdda}
T {sized with the footer for even edges at the clkbuf_16} 340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=a2}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=f2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=a1}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vssa}
T {pull-down in series with the footer} 340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l17 lab=f2}
C {devices/lab_pin.sym} 320 430 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 280 400 0 0 {name=l19 lab=fb}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=vssa}
T {fall strength set by the output duty} 340 350 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_16.sym} 600 100 0 0 {name=x1 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 100 0 0 {name=l21 lab=a2}
C {devices/lab_pin.sym} 640 100 0 0 {name=l22 lab=out}
T {drives clk_out} 560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 800 330 0 0 {name=l24 lab=fb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l25 lab=vssa}
T {averages the output duty} 830 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l26 lab=fb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l27 lab=vssa}
T {about 5 ns with R1} 1030 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 100 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 800 70 0 0 {name=l28 lab=a2}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=vssa}
T {wire to the clkbuf_16} 830 50 0 0 0.15 0.15 {}
