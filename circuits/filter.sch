v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vc1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vssa}
T {R1 10k as two 5k segments of L 4.06, half the first 20k so that twice the pump current keeps fc} -400 -200 0 0 0.2 0.2 {}
T {C1 40 pF as twenty-two 30x30 MIM plates, C2 2.1 pF two 22.9x22.9 plates} -400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1a L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r1a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vssa}
T {5k segment, unit shared with the V/R bias} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 0 0 0 {name=R1b L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l4 lab=r1a}
C {devices/lab_pin.sym} 250 30 0 0 {name=l5 lab=vc1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vc1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=vssa}
T {1.82 pF plate, twenty-two make 40 pF} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=C1b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l15 lab=vc1}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1c model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vc1}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=C1d model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l19 lab=vc1}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1e model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l21 lab=vc1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l22 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=C1f model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 270 0 0 {name=l23 lab=vc1}
C {devices/lab_pin.sym} 250 330 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C1g model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l25 lab=vc1}
C {devices/lab_pin.sym} 500 330 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=C1h model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 270 0 0 {name=l27 lab=vc1}
C {devices/lab_pin.sym} 750 330 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1i model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l29 lab=vc1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=C1j model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 270 0 0 {name=l31 lab=vc1}
C {devices/lab_pin.sym} 1250 330 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C1k model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l33 lab=vc1}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l34 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 300 0 0 {name=C2a model=cap_mim_m3_1 W=22.9 L=22.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 270 0 0 {name=l35 lab=vctrl}
C {devices/lab_pin.sym} 1750 330 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C2b model=cap_mim_m3_1 W=22.9 L=22.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l35b lab=vctrl}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l36b lab=vssa}
T {two 1.05 pF plates, 2.4 pF with the pump amplifier inputs, for fp 7 MHz} 1790 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw1 value=3f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l37 lab=vctrl}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 lab=vssa}
T {vctrl wire} 40 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 600 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 250 570 0 0 {name=l39 lab=vc1}
C {devices/lab_pin.sym} 250 630 0 0 {name=l40 lab=vssa}
T {vc1 wire} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1l model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=lc0a lab=vc1}
C {devices/lab_pin.sym} 0 930 0 0 {name=lc0b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 900 0 0 {name=C1m model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 870 0 0 {name=lc1a lab=vc1}
C {devices/lab_pin.sym} 250 930 0 0 {name=lc1b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C1n model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=lc2a lab=vc1}
C {devices/lab_pin.sym} 500 930 0 0 {name=lc2b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 900 0 0 {name=C1o model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 870 0 0 {name=lc3a lab=vc1}
C {devices/lab_pin.sym} 750 930 0 0 {name=lc3b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C1p model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=lc4a lab=vc1}
C {devices/lab_pin.sym} 1000 930 0 0 {name=lc4b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 900 0 0 {name=C1q model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 870 0 0 {name=lc5a lab=vc1}
C {devices/lab_pin.sym} 1250 930 0 0 {name=lc5b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=C1r model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=lc6a lab=vc1}
C {devices/lab_pin.sym} 1500 930 0 0 {name=lc6b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 900 0 0 {name=C1s model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 870 0 0 {name=lc7a lab=vc1}
C {devices/lab_pin.sym} 1750 930 0 0 {name=lc7b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1t model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lc8a lab=vc1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lc8b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1200 0 0 {name=C1u model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 1170 0 0 {name=lc9a lab=vc1}
C {devices/lab_pin.sym} 250 1230 0 0 {name=lc9b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C1v model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=lc10a lab=vc1}
C {devices/lab_pin.sym} 500 1230 0 0 {name=lc10b lab=vssa}
