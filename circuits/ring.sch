v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=iring}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=b3}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=p1}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=p2}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=iring}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iring}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {diode for the 10 uA sunk by the bias, long for matching} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=iring}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdda}
T {fixed part, 1 to 1 with the bias current: the ring's current floor at low vctrl; 1.5 times cut the gain of band 0 at ss} 240 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M3 W=3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l9 lab=pvi}
C {devices/lab_pin.sym} 420 230 0 0 {name=l10 lab=svi}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 420 200 0 0 {name=l12 lab=vssa}
T {V-to-I, low Vt keeps current at vctrl 0.5 V; narrow, so it rises a little faster than linear and offsets the ring's compression at high vctrl} 440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R1 L=3.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l13 lab=svi}
C {devices/lab_pin.sym} 400 430 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 lab=vssa}
T {degeneration, 3 um: gain 0.8 to 1.7 f per volt over the reach at tt, band 0 lowest} 430 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=pvi}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=pvi}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vdda}
T {low Vt diode keeps the V-to-I drain in saturation at 1.2 V} 440 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M5 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=pvi}
C {devices/lab_pin.sym} 620 0 0 0 {name=l23 lab=vdda}
T {vctrl part, 1 to 1 into nbias} 640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 lab=vssa}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 820 200 0 0 {name=l27 lab=vssa}
T {nbias diode, twice the width keeps the starving mirrors at eight with half the overdrive} 840 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l29 lab=vssa}
C {devices/lab_pin.sym} 980 200 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l31 lab=vssa}
T {1 to 1 copy for the pfet diode, widened as the nbias diode} 1040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l35 lab=vdda}
T {pbias diode, twice the nfet width for mobility, widened as the nbias diode} 1040 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l37 lab=tp1}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l39 lab=vdda}
T {starving, long for flicker and matching; twice the width, lower overdrive, so the ring stays starved up to vctrl 1.05 V at ss} 1440 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M10 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l40 lab=tp1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l41 lab=p1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=p3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l43 lab=vdda}
T {switching pair at minimum length, wide to carry the starving current with little drop at ss} 1440 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M11 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l45 lab=tn1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=p3}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l47 lab=vssa}
T {half the pfet width for equal edges} 1440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M12 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l48 lab=tn1}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l49 lab=vssa}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l51 lab=vssa}
T {eight times the nbias diode; twice the width for lower overdrive, as the starving pfets} 1440 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=C1 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l52 lab=p1}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l53 lab=sw10}
T {unit, 1.35 um square: band 0 over band 15 2.8 to 3.2 at 0.85 V; with a 1.6 um unit bands 0 and 1 overlapped by 5 % of their step at ss} 1630 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -110 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -140 0 0 {name=l54 lab=sw10}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 1560 -110 0 0 {name=l56 lab=sg0}
C {devices/lab_pin.sym} 1600 -110 0 0 {name=l57 lab=vssa}
T {twice the minimum width: at 0.42 um the on-resistance put bits 0 and 1 out of order} 1620 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -200 0 0 {name=C2 model=cap_mim_m3_1 W=1.35 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -230 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 1850 -170 0 0 {name=l59 lab=sw11}
T {twice the unit} 1880 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -110 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -140 0 0 {name=l60 lab=sw11}
C {devices/lab_pin.sym} 1850 -80 0 0 {name=l61 lab=vssa}
C {devices/lab_pin.sym} 1810 -110 0 0 {name=l62 lab=sg1}
C {devices/lab_pin.sym} 1850 -110 0 0 {name=l63 lab=vssa}
T {as bit 0} 1870 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C3 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l64 lab=p1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l65 lab=sw12}
T {four units} 1630 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 290 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l66 lab=sw12}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l68 lab=sg2}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l69 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 1620 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 200 0 0 {name=C4 model=cap_mim_m3_1 W=2.7 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 170 0 0 {name=l70 lab=p1}
C {devices/lab_pin.sym} 1850 230 0 0 {name=l71 lab=sw13}
T {eight units} 1880 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1830 290 0 0 {name=M16 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 260 0 0 {name=l72 lab=sw13}
C {devices/lab_pin.sym} 1850 320 0 0 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 1810 290 0 0 {name=l74 lab=sg3}
C {devices/lab_pin.sym} 1850 290 0 0 {name=l75 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 1870 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M17 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l79 lab=tp2}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l81 lab=vdda}
T {as stage 1} 2240 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M18 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l82 lab=tp2}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l83 lab=p2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l84 lab=p1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l85 lab=vdda}
T {as stage 1} 2240 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M19 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l86 lab=p2}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l87 lab=tn2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l88 lab=p1}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l89 lab=vssa}
T {half the pfet width for equal edges} 2240 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M20 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l90 lab=tn2}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l92 lab=nbias}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l93 lab=vssa}
T {eight times the nbias diode; twice the width for lower overdrive, as the starving pfets} 2240 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=C5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l94 lab=p2}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l95 lab=sw20}
T {unit, 1.35 um square: band 0 over band 15 2.8 to 3.2 at 0.85 V; with a 1.6 um unit bands 0 and 1 overlapped by 5 % of their step at ss} 2430 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -110 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -140 0 0 {name=l96 lab=sw20}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 2360 -110 0 0 {name=l98 lab=sg0}
C {devices/lab_pin.sym} 2400 -110 0 0 {name=l99 lab=vssa}
T {twice the minimum width: at 0.42 um the on-resistance put bits 0 and 1 out of order} 2420 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -200 0 0 {name=C6 model=cap_mim_m3_1 W=1.35 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2650 -230 0 0 {name=l100 lab=p2}
C {devices/lab_pin.sym} 2650 -170 0 0 {name=l101 lab=sw21}
T {twice the unit} 2680 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2630 -110 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2650 -140 0 0 {name=l102 lab=sw21}
C {devices/lab_pin.sym} 2650 -80 0 0 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 2610 -110 0 0 {name=l104 lab=sg1}
C {devices/lab_pin.sym} 2650 -110 0 0 {name=l105 lab=vssa}
T {as bit 0} 2670 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C7 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l106 lab=p2}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l107 lab=sw22}
T {four units} 2430 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 290 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 260 0 0 {name=l108 lab=sw22}
C {devices/lab_pin.sym} 2400 320 0 0 {name=l109 lab=vssa}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l110 lab=sg2}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l111 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 2420 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 200 0 0 {name=C8 model=cap_mim_m3_1 W=2.7 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2650 170 0 0 {name=l112 lab=p2}
C {devices/lab_pin.sym} 2650 230 0 0 {name=l113 lab=sw23}
T {eight units} 2680 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2630 290 0 0 {name=M24 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2650 260 0 0 {name=l114 lab=sw23}
C {devices/lab_pin.sym} 2650 320 0 0 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 2610 290 0 0 {name=l116 lab=sg3}
C {devices/lab_pin.sym} 2650 290 0 0 {name=l117 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 2670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M25 W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l120 lab=vdda}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l121 lab=tp3}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l122 lab=pbias}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l123 lab=vdda}
T {as stage 1} 3040 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M26 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l124 lab=tp3}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l125 lab=p3}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l126 lab=p2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l127 lab=vdda}
T {as stage 1} 3040 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M27 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l128 lab=p3}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l129 lab=tn3}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l130 lab=p2}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l131 lab=vssa}
T {half the pfet width for equal edges} 3040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M28 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l132 lab=tn3}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l133 lab=vssa}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l135 lab=vssa}
T {eight times the nbias diode; twice the width for lower overdrive, as the starving pfets} 3040 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -200 0 0 {name=C9 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -230 0 0 {name=l136 lab=p3}
C {devices/lab_pin.sym} 3200 -170 0 0 {name=l137 lab=sw30}
T {unit, 1.35 um square: band 0 over band 15 2.8 to 3.2 at 0.85 V; with a 1.6 um unit bands 0 and 1 overlapped by 5 % of their step at ss} 3230 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -110 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -140 0 0 {name=l138 lab=sw30}
C {devices/lab_pin.sym} 3200 -80 0 0 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 3160 -110 0 0 {name=l140 lab=sg0}
C {devices/lab_pin.sym} 3200 -110 0 0 {name=l141 lab=vssa}
T {twice the minimum width: at 0.42 um the on-resistance put bits 0 and 1 out of order} 3220 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -200 0 0 {name=C10 model=cap_mim_m3_1 W=1.35 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3450 -230 0 0 {name=l142 lab=p3}
C {devices/lab_pin.sym} 3450 -170 0 0 {name=l143 lab=sw31}
T {twice the unit} 3480 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3430 -110 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3450 -140 0 0 {name=l144 lab=sw31}
C {devices/lab_pin.sym} 3450 -80 0 0 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 3410 -110 0 0 {name=l146 lab=sg1}
C {devices/lab_pin.sym} 3450 -110 0 0 {name=l147 lab=vssa}
T {as bit 0} 3470 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=C11 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 170 0 0 {name=l148 lab=p3}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l149 lab=sw32}
T {four units} 3230 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 290 0 0 {name=M31 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 260 0 0 {name=l150 lab=sw32}
C {devices/lab_pin.sym} 3200 320 0 0 {name=l151 lab=vssa}
C {devices/lab_pin.sym} 3160 290 0 0 {name=l152 lab=sg2}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l153 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 3220 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 200 0 0 {name=C12 model=cap_mim_m3_1 W=2.7 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3450 170 0 0 {name=l154 lab=p3}
C {devices/lab_pin.sym} 3450 230 0 0 {name=l155 lab=sw33}
T {eight units} 3480 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3430 290 0 0 {name=M32 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3450 260 0 0 {name=l156 lab=sw33}
C {devices/lab_pin.sym} 3450 320 0 0 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 3410 290 0 0 {name=l158 lab=sg3}
C {devices/lab_pin.sym} 3450 290 0 0 {name=l159 lab=vssa}
T {width scaled with its capacitor, as bits 0 and 1} 3470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l162 lab=vdda}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l163 lab=dummy}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l164 lab=p3}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l165 lab=vdda}
T {same load as outbuf and retime} 4040 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l166 lab=dummy}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l167 lab=vssa}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l168 lab=p3}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l169 lab=vssa}
T {first-stage load size} 4040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -230 0 0 {name=l185 lab=vdda}
C {devices/lab_pin.sym} 4320 -170 0 0 {name=l186 lab=nb0}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l187 lab=b0}
C {devices/lab_pin.sym} 4320 -200 0 0 {name=l188 lab=vdda}
T {inverted bit for the driver, minimum size} 4340 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l189 lab=nb0}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l190 lab=vssa}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l191 lab=b0}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l192 lab=vssa}
T {inverted bit for the driver, minimum size} 4340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 200 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 170 0 0 {name=l193 lab=vdda}
C {devices/lab_pin.sym} 4320 230 0 0 {name=l194 lab=sg0}
C {devices/lab_pin.sym} 4280 200 0 0 {name=l195 lab=nb0}
C {devices/lab_pin.sym} 4320 200 0 0 {name=l196 lab=vdda}
T {lifts the gate line to vdda, minimum size is fast enough for a band change} 4340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 370 0 0 {name=l197 lab=sg0}
C {devices/lab_pin.sym} 4320 430 0 0 {name=l198 lab=voff}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l199 lab=nb0}
C {devices/lab_pin.sym} 4320 400 0 0 {name=l200 lab=vssa}
T {holds the gate line at voff, not 0 V, so the off switch still defines its plate} 4340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -230 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 4820 -170 0 0 {name=l202 lab=nb1}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l203 lab=b1}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l204 lab=vdda}
T {as bit 0} 4840 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l205 lab=nb1}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l206 lab=vssa}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l207 lab=b1}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l208 lab=vssa}
T {as bit 0} 4840 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 0 {name=l209 lab=vdda}
C {devices/lab_pin.sym} 4820 230 0 0 {name=l210 lab=sg1}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l211 lab=nb1}
C {devices/lab_pin.sym} 4820 200 0 0 {name=l212 lab=vdda}
T {as bit 0} 4840 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 370 0 0 {name=l213 lab=sg1}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l214 lab=voff}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l215 lab=nb1}
C {devices/lab_pin.sym} 4820 400 0 0 {name=l216 lab=vssa}
T {as bit 0} 4840 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -200 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -230 0 0 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 5320 -170 0 0 {name=l218 lab=nb2}
C {devices/lab_pin.sym} 5280 -200 0 0 {name=l219 lab=b2}
C {devices/lab_pin.sym} 5320 -200 0 0 {name=l220 lab=vdda}
T {as bit 0} 5340 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -30 0 0 {name=l221 lab=nb2}
C {devices/lab_pin.sym} 5320 30 0 0 {name=l222 lab=vssa}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l223 lab=b2}
C {devices/lab_pin.sym} 5320 0 0 0 {name=l224 lab=vssa}
T {as bit 0} 5340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 200 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 170 0 0 {name=l225 lab=vdda}
C {devices/lab_pin.sym} 5320 230 0 0 {name=l226 lab=sg2}
C {devices/lab_pin.sym} 5280 200 0 0 {name=l227 lab=nb2}
C {devices/lab_pin.sym} 5320 200 0 0 {name=l228 lab=vdda}
T {as bit 0} 5340 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 400 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 370 0 0 {name=l229 lab=sg2}
C {devices/lab_pin.sym} 5320 430 0 0 {name=l230 lab=voff}
C {devices/lab_pin.sym} 5280 400 0 0 {name=l231 lab=nb2}
C {devices/lab_pin.sym} 5320 400 0 0 {name=l232 lab=vssa}
T {as bit 0} 5340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -200 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -230 0 0 {name=l233 lab=vdda}
C {devices/lab_pin.sym} 5820 -170 0 0 {name=l234 lab=nb3}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l235 lab=b3}
C {devices/lab_pin.sym} 5820 -200 0 0 {name=l236 lab=vdda}
T {as bit 0} 5840 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 0 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -30 0 0 {name=l237 lab=nb3}
C {devices/lab_pin.sym} 5820 30 0 0 {name=l238 lab=vssa}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l239 lab=b3}
C {devices/lab_pin.sym} 5820 0 0 0 {name=l240 lab=vssa}
T {as bit 0} 5840 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 200 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 170 0 0 {name=l241 lab=vdda}
C {devices/lab_pin.sym} 5820 230 0 0 {name=l242 lab=sg3}
C {devices/lab_pin.sym} 5780 200 0 0 {name=l243 lab=nb3}
C {devices/lab_pin.sym} 5820 200 0 0 {name=l244 lab=vdda}
T {as bit 0} 5840 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 400 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 370 0 0 {name=l245 lab=sg3}
C {devices/lab_pin.sym} 5820 430 0 0 {name=l246 lab=voff}
C {devices/lab_pin.sym} 5780 400 0 0 {name=l247 lab=nb3}
C {devices/lab_pin.sym} 5820 400 0 0 {name=l248 lab=vssa}
T {as bit 0} 5840 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 200 0 0 {name=M51 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 170 0 0 {name=l249 lab=vdda}
C {devices/lab_pin.sym} 6420 230 0 0 {name=l250 lab=voff}
C {devices/lab_pin.sym} 6380 200 0 0 {name=l251 lab=pbias}
C {devices/lab_pin.sym} 6420 200 0 0 {name=l252 lab=vdda}
T {reference from pbias, 0.4 to 3 uA with the ring's current, so voff recovers in a few ns after a band change} 6440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 400 0 0 {name=M52 W=6.72 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 370 0 0 {name=l253 lab=voff}
C {devices/lab_pin.sym} 6420 430 0 0 {name=l254 lab=vssa}
C {devices/lab_pin.sym} 6380 400 0 0 {name=l255 lab=voff}
C {devices/lab_pin.sym} 6420 400 0 0 {name=l256 lab=vssa}
T {replica of 16 minimum switches, so an off switch leaks a few percent of the reference for each 0.42 um, enough to settle its plate in 50 ns} 6440 350 0 0 0.15 0.15 {}
