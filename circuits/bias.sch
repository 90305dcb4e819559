v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ipump}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=iring}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=iamp}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vssa}
T {Beta multiplier, 5 uA a branch} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=vn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=vp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {mirror, wide for headroom at ss cold} 70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M2 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 lab=vp}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=vp}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=vdda}
T {diode of the mirror} 70 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=vn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vssa}
T {unit, near weak inversion} 70 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M4 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 lab=vp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l14 lab=degen}
C {devices/lab_pin.sym} -20 50 0 0 {name=l15 lab=vn}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=vssa}
T {four units, ln 4 sets the drop on R1 and R2} 70 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=degen}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=half}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=vssa}
T {2 x 5.5 kOhm centres 10 uA sinks over -40 to 125 C} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 200 0 0 {name=R2 L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 170 0 0 {name=l20 lab=half}
C {devices/lab_pin.sym} 150 230 0 0 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 130 200 0 0 {name=l22 lab=vssa}
T {Start-up} 500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l24 lab=start}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l25 lab=vssa}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l26 lab=vdda}
T {longest bin, weak pull-up} 570 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M6 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l27 lab=start}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l28 lab=vssa}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l29 lab=vn}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l30 lab=vssa}
T {wins over M5 once vn is up, even at ss cold} 570 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l31 lab=vp}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l33 lab=start}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l34 lab=vssa}
T {pulls vp low at power-up, weak} 570 -120 0 0 0.2 0.2 {}
T {Ring and amplifier sinks, 2 x M3} 1000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M8 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l35 lab=iring}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l36 lab=vssa}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l37 lab=vn}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l38 lab=vssa}
T {10 uA, same L as M3} 1070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M9 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l39 lab=iamp}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l40 lab=vssa}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l41 lab=vn}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l42 lab=vssa}
T {10 uA, same L as M3} 1070 -270 0 0 0.2 0.2 {}
T {V/R amplifier, PMOS pair for an input at vdda / 6} 1500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l44 lab=tail}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l45 lab=vp}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l46 lab=vdda}
T {tail, half of M1, 2.5 uA} 1570 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l48 lab=diode}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l50 lab=vdda}
T {wide pair keeps the tail out of triode} 1570 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l52 lab=gate}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l53 lab=sense}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l54 lab=vdda}
T {feedback input} 1570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=M13 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l55 lab=diode}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l56 lab=vssa}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l57 lab=diode}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l58 lab=vssa}
T {load, long for low offset} 1570 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M14 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l59 lab=gate}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l60 lab=vssa}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l61 lab=diode}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l62 lab=vssa}
T {load output} 1570 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 350 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l63 lab=gate}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l64 lab=vssa}
T {0.45 pF sets the dominant pole} 1540 330 0 0 0.2 0.2 {}
T {Pump reference, vdda / 6 over 6 segments of 5.1 kOhm, 10 uA} 2000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=M15 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l65 lab=ipump}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l66 lab=sense}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l67 lab=gate}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l68 lab=vssa}
T {follower, lvt for gate headroom} 2070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -200 0 0 {name=R3 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l69 lab=sense}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l70 lab=r1}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l71 lab=vssa}
T {six filter segments, 50 mV each, three times R1 so that a 1 uA pump unit drops 10 mV on R1} 2070 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 -200 0 0 {name=R4 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 -230 0 0 {name=l72 lab=r1}
C {devices/lab_pin.sym} 2150 -170 0 0 {name=l73 lab=r2}
C {devices/lab_pin.sym} 2130 -200 0 0 {name=l74 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -200 0 0 {name=R5 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=l75 lab=r2}
C {devices/lab_pin.sym} 2300 -170 0 0 {name=l76 lab=r3}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l77 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2450 -200 0 0 {name=R6 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2450 -230 0 0 {name=l78 lab=r3}
C {devices/lab_pin.sym} 2450 -170 0 0 {name=l79 lab=r4}
C {devices/lab_pin.sym} 2430 -200 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -200 0 0 {name=R7 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l81 lab=r4}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l82 lab=r5}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l83 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 -200 0 0 {name=R8 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 -230 0 0 {name=l84 lab=r5}
C {devices/lab_pin.sym} 2750 -170 0 0 {name=l85 lab=vssa}
C {devices/lab_pin.sym} 2730 -200 0 0 {name=l86 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 50 0 0 {name=R15 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 20 0 0 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l106 lab=a1}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l107 lab=vssa}
T {equal segments, ratio 1/6, 5 uA} 2070 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 50 0 0 {name=R16 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 20 0 0 {name=l108 lab=a1}
C {devices/lab_pin.sym} 2150 80 0 0 {name=l109 lab=a2}
C {devices/lab_pin.sym} 2130 50 0 0 {name=l110 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 50 0 0 {name=R17 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 20 0 0 {name=l111 lab=a2}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l112 lab=a3}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l113 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2450 50 0 0 {name=R18 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2450 20 0 0 {name=l114 lab=a3}
C {devices/lab_pin.sym} 2450 80 0 0 {name=l115 lab=a4}
C {devices/lab_pin.sym} 2430 50 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 50 0 0 {name=R19 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 20 0 0 {name=l117 lab=a4}
C {devices/lab_pin.sym} 2600 80 0 0 {name=l118 lab=vref}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l119 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 50 0 0 {name=R20 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 20 0 0 {name=l120 lab=vref}
C {devices/lab_pin.sym} 2750 80 0 0 {name=l121 lab=vssa}
C {devices/lab_pin.sym} 2730 50 0 0 {name=l122 lab=vssa}
C {devices/capa.sym} -400 400 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 370 0 0 {name=l123 lab=vp}
C {devices/lab_pin.sym} -400 430 0 0 {name=l124 lab=vssa}
C {devices/capa.sym} -300 400 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 370 0 0 {name=l125 lab=vn}
C {devices/lab_pin.sym} -300 430 0 0 {name=l126 lab=vssa}
C {devices/capa.sym} -200 400 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 370 0 0 {name=l127 lab=gate}
C {devices/lab_pin.sym} -200 430 0 0 {name=l128 lab=vssa}
C {devices/capa.sym} -100 400 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 370 0 0 {name=l129 lab=sense}
C {devices/lab_pin.sym} -100 430 0 0 {name=l130 lab=vssa}
C {devices/capa.sym} 0 400 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l131 lab=vref}
C {devices/lab_pin.sym} 0 430 0 0 {name=l132 lab=vssa}
