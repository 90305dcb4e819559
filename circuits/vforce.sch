v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vc1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=s055}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=s075}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=s085}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=s095}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=s115}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vssa}
T {Ladder of 36 units of two parallel 125 ohm stripes (62.5 ohm, 0.05 V each), about 770 uA, taps at units 11 15 17 19 23 from vssa} -400 -260 0 0 0.2 0.2 {}
T {Thevenin at most 0.56 kOhm, half the first ladder, so that C1 of 40 pF settles within 32 reference cycles at ss and -40 C} -400 -230 0 0 0.2 0.2 {}
T {Off, the ladder floats to vssa and every pair middle is pulled to vdda, so each nfet on vctrl or vc1 is off with a negative vgs} -400 -200 0 0 0.2 0.2 {}
T {Only the 1.15 V tap has pfets: an off pfet has 0.35 V of gate drive at vdd - 0.35 V, so they are lvt at L=0.6 to leak little hot} -400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpen W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {enable complement, weak pull-up so that the ladder lets go 30 to 55 ns after the gates} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mnen W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 270 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mpsw W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=ltop}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdda}
T {ladder switch, about 1 % of the ladder} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 0 0 0 {name=Ru1a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l13 lab=u1}
C {devices/lab_pin.sym} 750 30 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=vssa}
T {stripe, two per unit, W 5.73 keeps the contacts small} 790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=Ru1b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=u1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=vssa}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 0 0 0 {name=Ru2a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l19 lab=u2}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l20 lab=u1}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l21 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=Ru2b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l22 lab=u2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l23 lab=u1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 0 0 0 {name=Ru3a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l25 lab=u3}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l26 lab=u2}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=Ru3b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l28 lab=u3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l29 lab=u2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 300 0 0 {name=Ru4a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 270 0 0 {name=l31 lab=u4}
C {devices/lab_pin.sym} 250 330 0 0 {name=l32 lab=u3}
C {devices/lab_pin.sym} 230 300 0 0 {name=l33 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 300 0 0 {name=Ru4b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l34 lab=u4}
C {devices/lab_pin.sym} 500 330 0 0 {name=l35 lab=u3}
C {devices/lab_pin.sym} 480 300 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 300 0 0 {name=Ru5a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 270 0 0 {name=l37 lab=u5}
C {devices/lab_pin.sym} 750 330 0 0 {name=l38 lab=u4}
C {devices/lab_pin.sym} 730 300 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 300 0 0 {name=Ru5b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l40 lab=u5}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l41 lab=u4}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 300 0 0 {name=Ru6a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 270 0 0 {name=l43 lab=u6}
C {devices/lab_pin.sym} 1250 330 0 0 {name=l44 lab=u5}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l45 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 300 0 0 {name=Ru6b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l46 lab=u6}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l47 lab=u5}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 300 0 0 {name=Ru7a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 270 0 0 {name=l49 lab=u7}
C {devices/lab_pin.sym} 1750 330 0 0 {name=l50 lab=u6}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l51 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=Ru7b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l52 lab=u7}
C {devices/lab_pin.sym} 0 630 0 0 {name=l53 lab=u6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 600 0 0 {name=Ru8a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 570 0 0 {name=l55 lab=u8}
C {devices/lab_pin.sym} 250 630 0 0 {name=l56 lab=u7}
C {devices/lab_pin.sym} 230 600 0 0 {name=l57 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 600 0 0 {name=Ru8b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l58 lab=u8}
C {devices/lab_pin.sym} 500 630 0 0 {name=l59 lab=u7}
C {devices/lab_pin.sym} 480 600 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 600 0 0 {name=Ru9a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 570 0 0 {name=l61 lab=u9}
C {devices/lab_pin.sym} 750 630 0 0 {name=l62 lab=u8}
C {devices/lab_pin.sym} 730 600 0 0 {name=l63 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 600 0 0 {name=Ru9b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l64 lab=u9}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l65 lab=u8}
C {devices/lab_pin.sym} 980 600 0 0 {name=l66 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 600 0 0 {name=Ru10a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l67 lab=u10}
C {devices/lab_pin.sym} 1250 630 0 0 {name=l68 lab=u9}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l69 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 600 0 0 {name=Ru10b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l70 lab=u10}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l71 lab=u9}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 600 0 0 {name=Ru11a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 570 0 0 {name=l73 lab=tap055}
C {devices/lab_pin.sym} 1750 630 0 0 {name=l74 lab=u10}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l75 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 900 0 0 {name=Ru11b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l76 lab=tap055}
C {devices/lab_pin.sym} 0 930 0 0 {name=l77 lab=u10}
C {devices/lab_pin.sym} -20 900 0 0 {name=l78 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 900 0 0 {name=Ru12a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 870 0 0 {name=l79 lab=u12}
C {devices/lab_pin.sym} 250 930 0 0 {name=l80 lab=tap055}
C {devices/lab_pin.sym} 230 900 0 0 {name=l81 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 900 0 0 {name=Ru12b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l82 lab=u12}
C {devices/lab_pin.sym} 500 930 0 0 {name=l83 lab=tap055}
C {devices/lab_pin.sym} 480 900 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 900 0 0 {name=Ru13a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 870 0 0 {name=l85 lab=u13}
C {devices/lab_pin.sym} 750 930 0 0 {name=l86 lab=u12}
C {devices/lab_pin.sym} 730 900 0 0 {name=l87 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 900 0 0 {name=Ru13b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l88 lab=u13}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l89 lab=u12}
C {devices/lab_pin.sym} 980 900 0 0 {name=l90 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 900 0 0 {name=Ru14a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 870 0 0 {name=l91 lab=u14}
C {devices/lab_pin.sym} 1250 930 0 0 {name=l92 lab=u13}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l93 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 900 0 0 {name=Ru14b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l94 lab=u14}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l95 lab=u13}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 900 0 0 {name=Ru15a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 870 0 0 {name=l97 lab=tap075}
C {devices/lab_pin.sym} 1750 930 0 0 {name=l98 lab=u14}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l99 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1200 0 0 {name=Ru15b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l100 lab=tap075}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l101 lab=u14}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 1200 0 0 {name=Ru16a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l103 lab=u16}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l104 lab=tap075}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l105 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 1200 0 0 {name=Ru16b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l106 lab=u16}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l107 lab=tap075}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 1200 0 0 {name=Ru17a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l109 lab=tap085}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l110 lab=u16}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l111 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 1200 0 0 {name=Ru17b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l112 lab=tap085}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l113 lab=u16}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l114 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 1200 0 0 {name=Ru18a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l115 lab=u18}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l116 lab=tap085}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l117 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1200 0 0 {name=Ru18b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l118 lab=u18}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l119 lab=tap085}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l120 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 1200 0 0 {name=Ru19a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 1170 0 0 {name=l121 lab=tap095}
C {devices/lab_pin.sym} 1750 1230 0 0 {name=l122 lab=u18}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l123 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1500 0 0 {name=Ru19b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l124 lab=tap095}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l125 lab=u18}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l126 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 1500 0 0 {name=Ru20a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 1470 0 0 {name=l127 lab=u20}
C {devices/lab_pin.sym} 250 1530 0 0 {name=l128 lab=tap095}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l129 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 1500 0 0 {name=Ru20b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l130 lab=u20}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l131 lab=tap095}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l132 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 1500 0 0 {name=Ru21a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1470 0 0 {name=l133 lab=u21}
C {devices/lab_pin.sym} 750 1530 0 0 {name=l134 lab=u20}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l135 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 1500 0 0 {name=Ru21b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l136 lab=u21}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l137 lab=u20}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l138 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 1500 0 0 {name=Ru22a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 1470 0 0 {name=l139 lab=u22}
C {devices/lab_pin.sym} 1250 1530 0 0 {name=l140 lab=u21}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l141 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1500 0 0 {name=Ru22b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l142 lab=u22}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l143 lab=u21}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 1500 0 0 {name=Ru23a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 1470 0 0 {name=l145 lab=tap115}
C {devices/lab_pin.sym} 1750 1530 0 0 {name=l146 lab=u22}
C {devices/lab_pin.sym} 1730 1500 0 0 {name=l147 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1800 0 0 {name=Ru23b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l148 lab=tap115}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l149 lab=u22}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l150 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 1800 0 0 {name=Ru24a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 1770 0 0 {name=l151 lab=u24}
C {devices/lab_pin.sym} 250 1830 0 0 {name=l152 lab=tap115}
C {devices/lab_pin.sym} 230 1800 0 0 {name=l153 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 1800 0 0 {name=Ru24b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l154 lab=u24}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l155 lab=tap115}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l156 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 1800 0 0 {name=Ru25a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1770 0 0 {name=l157 lab=u25}
C {devices/lab_pin.sym} 750 1830 0 0 {name=l158 lab=u24}
C {devices/lab_pin.sym} 730 1800 0 0 {name=l159 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 1800 0 0 {name=Ru25b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l160 lab=u25}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l161 lab=u24}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l162 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 1800 0 0 {name=Ru26a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 1770 0 0 {name=l163 lab=u26}
C {devices/lab_pin.sym} 1250 1830 0 0 {name=l164 lab=u25}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=l165 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1800 0 0 {name=Ru26b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l166 lab=u26}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l167 lab=u25}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l168 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 1800 0 0 {name=Ru27a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 1770 0 0 {name=l169 lab=u27}
C {devices/lab_pin.sym} 1750 1830 0 0 {name=l170 lab=u26}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=l171 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2100 0 0 {name=Ru27b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l172 lab=u27}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l173 lab=u26}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l174 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 2100 0 0 {name=Ru28a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 2070 0 0 {name=l175 lab=u28}
C {devices/lab_pin.sym} 250 2130 0 0 {name=l176 lab=u27}
C {devices/lab_pin.sym} 230 2100 0 0 {name=l177 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 2100 0 0 {name=Ru28b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l178 lab=u28}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l179 lab=u27}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l180 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 2100 0 0 {name=Ru29a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 2070 0 0 {name=l181 lab=u29}
C {devices/lab_pin.sym} 750 2130 0 0 {name=l182 lab=u28}
C {devices/lab_pin.sym} 730 2100 0 0 {name=l183 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 2100 0 0 {name=Ru29b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l184 lab=u29}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l185 lab=u28}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l186 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 2100 0 0 {name=Ru30a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 2070 0 0 {name=l187 lab=u30}
C {devices/lab_pin.sym} 1250 2130 0 0 {name=l188 lab=u29}
C {devices/lab_pin.sym} 1230 2100 0 0 {name=l189 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 2100 0 0 {name=Ru30b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l190 lab=u30}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l191 lab=u29}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l192 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 2100 0 0 {name=Ru31a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 2070 0 0 {name=l193 lab=u31}
C {devices/lab_pin.sym} 1750 2130 0 0 {name=l194 lab=u30}
C {devices/lab_pin.sym} 1730 2100 0 0 {name=l195 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2400 0 0 {name=Ru31b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l196 lab=u31}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l197 lab=u30}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l198 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 2400 0 0 {name=Ru32a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 2370 0 0 {name=l199 lab=u32}
C {devices/lab_pin.sym} 250 2430 0 0 {name=l200 lab=u31}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l201 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 2400 0 0 {name=Ru32b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l202 lab=u32}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l203 lab=u31}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l204 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 2400 0 0 {name=Ru33a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 2370 0 0 {name=l205 lab=u33}
C {devices/lab_pin.sym} 750 2430 0 0 {name=l206 lab=u32}
C {devices/lab_pin.sym} 730 2400 0 0 {name=l207 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 2400 0 0 {name=Ru33b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l208 lab=u33}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l209 lab=u32}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l210 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 2400 0 0 {name=Ru34a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 2370 0 0 {name=l211 lab=u34}
C {devices/lab_pin.sym} 1250 2430 0 0 {name=l212 lab=u33}
C {devices/lab_pin.sym} 1230 2400 0 0 {name=l213 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 2400 0 0 {name=Ru34b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l214 lab=u34}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l215 lab=u33}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l216 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 2400 0 0 {name=Ru35a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 2370 0 0 {name=l217 lab=u35}
C {devices/lab_pin.sym} 1750 2430 0 0 {name=l218 lab=u34}
C {devices/lab_pin.sym} 1730 2400 0 0 {name=l219 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 2700 0 0 {name=Ru35b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l220 lab=u35}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l221 lab=u34}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l222 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 2700 0 0 {name=Ru36a L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 2670 0 0 {name=l223 lab=ltop}
C {devices/lab_pin.sym} 250 2730 0 0 {name=l224 lab=u35}
C {devices/lab_pin.sym} 230 2700 0 0 {name=l225 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 2700 0 0 {name=Ru36b L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l226 lab=ltop}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l227 lab=u35}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l228 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 2700 0 0 {name=Mpa055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2670 0 1 {name=l229 lab=vdda}
C {devices/lab_pin.sym} 730 2700 0 0 {name=l230 lab=en}
C {devices/lab_pin.sym} 770 2730 0 1 {name=l231 lab=gb055}
C {devices/lab_pin.sym} 770 2700 0 1 {name=l232 lab=vdda}
T {select nand} 790 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2700 0 0 {name=Mpb055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l233 lab=vdda}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l234 lab=s055}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l235 lab=gb055}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l236 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2700 0 0 {name=Mna055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2670 0 1 {name=l237 lab=gb055}
C {devices/lab_pin.sym} 1230 2700 0 0 {name=l238 lab=en}
C {devices/lab_pin.sym} 1270 2730 0 1 {name=l239 lab=x055}
C {devices/lab_pin.sym} 1270 2700 0 1 {name=l240 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=Mnb055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l241 lab=x055}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l242 lab=s055}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l243 lab=vssa}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l244 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2700 0 0 {name=Mpi055 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2670 0 1 {name=l245 lab=vdda}
C {devices/lab_pin.sym} 1730 2700 0 0 {name=l246 lab=gb055}
C {devices/lab_pin.sym} 1770 2730 0 1 {name=l247 lab=g055}
C {devices/lab_pin.sym} 1770 2700 0 1 {name=l248 lab=vdda}
T {gate complement} 1790 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mni055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l249 lab=g055}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l250 lab=gb055}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l251 lab=vssa}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l252 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 3000 0 0 {name=Mcn055 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 2970 0 1 {name=l253 lab=tap055}
C {devices/lab_pin.sym} 230 3000 0 0 {name=l254 lab=g055}
C {devices/lab_pin.sym} 270 3030 0 1 {name=l255 lab=m055}
C {devices/lab_pin.sym} 270 3000 0 1 {name=l256 lab=vssa}
T {C1 pair, lvt for the 0.95 V tap at ss and -40 C, drains on vc1 with even fingers} 290 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3000 0 0 {name=Mcm055 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2970 0 1 {name=l257 lab=vc1}
C {devices/lab_pin.sym} 480 3000 0 0 {name=l258 lab=g055}
C {devices/lab_pin.sym} 520 3030 0 1 {name=l259 lab=m055}
C {devices/lab_pin.sym} 520 3000 0 1 {name=l260 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 3000 0 0 {name=Mcu055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2970 0 1 {name=l261 lab=vdda}
C {devices/lab_pin.sym} 730 3000 0 0 {name=l262 lab=g055}
C {devices/lab_pin.sym} 770 3030 0 1 {name=l263 lab=m055}
C {devices/lab_pin.sym} 770 3000 0 1 {name=l264 lab=vdda}
T {pair middle pull-up} 790 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3000 0 0 {name=Mvm055 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l265 lab=vctrl}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l266 lab=g055}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l267 lab=m055}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l268 lab=vssa}
T {vctrl gate from the pair middle, well under R1} 1040 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 3000 0 0 {name=Mpa075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2970 0 1 {name=l269 lab=vdda}
C {devices/lab_pin.sym} 1230 3000 0 0 {name=l270 lab=en}
C {devices/lab_pin.sym} 1270 3030 0 1 {name=l271 lab=gb075}
C {devices/lab_pin.sym} 1270 3000 0 1 {name=l272 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=Mpb075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 1 {name=l273 lab=vdda}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l274 lab=s075}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l275 lab=gb075}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=l276 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1750 3000 0 0 {name=Mna075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2970 0 1 {name=l277 lab=gb075}
C {devices/lab_pin.sym} 1730 3000 0 0 {name=l278 lab=en}
C {devices/lab_pin.sym} 1770 3030 0 1 {name=l279 lab=x075}
C {devices/lab_pin.sym} 1770 3000 0 1 {name=l280 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=Mnb075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l281 lab=x075}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l282 lab=s075}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l283 lab=vssa}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l284 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 3300 0 0 {name=Mpi075 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3270 0 1 {name=l285 lab=vdda}
C {devices/lab_pin.sym} 230 3300 0 0 {name=l286 lab=gb075}
C {devices/lab_pin.sym} 270 3330 0 1 {name=l287 lab=g075}
C {devices/lab_pin.sym} 270 3300 0 1 {name=l288 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=Mni075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 1 {name=l289 lab=g075}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l290 lab=gb075}
C {devices/lab_pin.sym} 520 3330 0 1 {name=l291 lab=vssa}
C {devices/lab_pin.sym} 520 3300 0 1 {name=l292 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 3300 0 0 {name=Mcn075 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 3270 0 1 {name=l293 lab=tap075}
C {devices/lab_pin.sym} 730 3300 0 0 {name=l294 lab=g075}
C {devices/lab_pin.sym} 770 3330 0 1 {name=l295 lab=m075}
C {devices/lab_pin.sym} 770 3300 0 1 {name=l296 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3300 0 0 {name=Mcm075 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 3270 0 1 {name=l297 lab=vc1}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l298 lab=g075}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l299 lab=m075}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l300 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1250 3300 0 0 {name=Mcu075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 3270 0 1 {name=l301 lab=vdda}
C {devices/lab_pin.sym} 1230 3300 0 0 {name=l302 lab=g075}
C {devices/lab_pin.sym} 1270 3330 0 1 {name=l303 lab=m075}
C {devices/lab_pin.sym} 1270 3300 0 1 {name=l304 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3300 0 0 {name=Mvm075 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 0 1 {name=l305 lab=vctrl}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l306 lab=g075}
C {devices/lab_pin.sym} 1520 3330 0 1 {name=l307 lab=m075}
C {devices/lab_pin.sym} 1520 3300 0 1 {name=l308 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 3300 0 0 {name=Mpa085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 3270 0 1 {name=l309 lab=vdda}
C {devices/lab_pin.sym} 1730 3300 0 0 {name=l310 lab=en}
C {devices/lab_pin.sym} 1770 3330 0 1 {name=l311 lab=gb085}
C {devices/lab_pin.sym} 1770 3300 0 1 {name=l312 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mpb085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l313 lab=vdda}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l314 lab=s085}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l315 lab=gb085}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l316 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 3600 0 0 {name=Mna085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3570 0 1 {name=l317 lab=gb085}
C {devices/lab_pin.sym} 230 3600 0 0 {name=l318 lab=en}
C {devices/lab_pin.sym} 270 3630 0 1 {name=l319 lab=x085}
C {devices/lab_pin.sym} 270 3600 0 1 {name=l320 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 3600 0 0 {name=Mnb085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l321 lab=x085}
C {devices/lab_pin.sym} 480 3600 0 0 {name=l322 lab=s085}
C {devices/lab_pin.sym} 520 3630 0 1 {name=l323 lab=vssa}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l324 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 3600 0 0 {name=Mpi085 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 3570 0 1 {name=l325 lab=vdda}
C {devices/lab_pin.sym} 730 3600 0 0 {name=l326 lab=gb085}
C {devices/lab_pin.sym} 770 3630 0 1 {name=l327 lab=g085}
C {devices/lab_pin.sym} 770 3600 0 1 {name=l328 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=Mni085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=l329 lab=g085}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l330 lab=gb085}
C {devices/lab_pin.sym} 1020 3630 0 1 {name=l331 lab=vssa}
C {devices/lab_pin.sym} 1020 3600 0 1 {name=l332 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 3600 0 0 {name=Mcn085 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 3570 0 1 {name=l333 lab=tap085}
C {devices/lab_pin.sym} 1230 3600 0 0 {name=l334 lab=g085}
C {devices/lab_pin.sym} 1270 3630 0 1 {name=l335 lab=m085}
C {devices/lab_pin.sym} 1270 3600 0 1 {name=l336 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3600 0 0 {name=Mcm085 W=64 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3570 0 1 {name=l337 lab=vc1}
C {devices/lab_pin.sym} 1480 3600 0 0 {name=l338 lab=g085}
C {devices/lab_pin.sym} 1520 3630 0 1 {name=l339 lab=m085}
C {devices/lab_pin.sym} 1520 3600 0 1 {name=l340 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 3600 0 0 {name=Mcu085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 3570 0 1 {name=l341 lab=vdda}
C {devices/lab_pin.sym} 1730 3600 0 0 {name=l342 lab=g085}
C {devices/lab_pin.sym} 1770 3630 0 1 {name=l343 lab=m085}
C {devices/lab_pin.sym} 1770 3600 0 1 {name=l344 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=Mvm085 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l345 lab=vctrl}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l346 lab=g085}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l347 lab=m085}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l348 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 3900 0 0 {name=Mpa095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3870 0 1 {name=l349 lab=vdda}
C {devices/lab_pin.sym} 230 3900 0 0 {name=l350 lab=en}
C {devices/lab_pin.sym} 270 3930 0 1 {name=l351 lab=gb095}
C {devices/lab_pin.sym} 270 3900 0 1 {name=l352 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 3900 0 0 {name=Mpb095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3870 0 1 {name=l353 lab=vdda}
C {devices/lab_pin.sym} 480 3900 0 0 {name=l354 lab=s095}
C {devices/lab_pin.sym} 520 3930 0 1 {name=l355 lab=gb095}
C {devices/lab_pin.sym} 520 3900 0 1 {name=l356 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 3900 0 0 {name=Mna095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 3870 0 1 {name=l357 lab=gb095}
C {devices/lab_pin.sym} 730 3900 0 0 {name=l358 lab=en}
C {devices/lab_pin.sym} 770 3930 0 1 {name=l359 lab=x095}
C {devices/lab_pin.sym} 770 3900 0 1 {name=l360 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3900 0 0 {name=Mnb095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l361 lab=x095}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l362 lab=s095}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l363 lab=vssa}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l364 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1250 3900 0 0 {name=Mpi095 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 3870 0 1 {name=l365 lab=vdda}
C {devices/lab_pin.sym} 1230 3900 0 0 {name=l366 lab=gb095}
C {devices/lab_pin.sym} 1270 3930 0 1 {name=l367 lab=g095}
C {devices/lab_pin.sym} 1270 3900 0 1 {name=l368 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3900 0 0 {name=Mni095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3870 0 1 {name=l369 lab=g095}
C {devices/lab_pin.sym} 1480 3900 0 0 {name=l370 lab=gb095}
C {devices/lab_pin.sym} 1520 3930 0 1 {name=l371 lab=vssa}
C {devices/lab_pin.sym} 1520 3900 0 1 {name=l372 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 3900 0 0 {name=Mcn095 W=128 L=0.15 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 3870 0 1 {name=l373 lab=tap095}
C {devices/lab_pin.sym} 1730 3900 0 0 {name=l374 lab=g095}
C {devices/lab_pin.sym} 1770 3930 0 1 {name=l375 lab=m095}
C {devices/lab_pin.sym} 1770 3900 0 1 {name=l376 lab=vssa}
T {wider pair, the 0.95 V tap has the least overdrive and no pfet} 1790 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=Mcm095 W=128 L=0.15 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l377 lab=vc1}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l378 lab=g095}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l379 lab=m095}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l380 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 4200 0 0 {name=Mcu095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 4170 0 1 {name=l381 lab=vdda}
C {devices/lab_pin.sym} 230 4200 0 0 {name=l382 lab=g095}
C {devices/lab_pin.sym} 270 4230 0 1 {name=l383 lab=m095}
C {devices/lab_pin.sym} 270 4200 0 1 {name=l384 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 4200 0 0 {name=Mvm095 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 4170 0 1 {name=l385 lab=vctrl}
C {devices/lab_pin.sym} 480 4200 0 0 {name=l386 lab=g095}
C {devices/lab_pin.sym} 520 4230 0 1 {name=l387 lab=m095}
C {devices/lab_pin.sym} 520 4200 0 1 {name=l388 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 4200 0 0 {name=Mpa115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 4170 0 1 {name=l389 lab=vdda}
C {devices/lab_pin.sym} 730 4200 0 0 {name=l390 lab=en}
C {devices/lab_pin.sym} 770 4230 0 1 {name=l391 lab=gb115}
C {devices/lab_pin.sym} 770 4200 0 1 {name=l392 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4200 0 0 {name=Mpb115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4170 0 1 {name=l393 lab=vdda}
C {devices/lab_pin.sym} 980 4200 0 0 {name=l394 lab=s115}
C {devices/lab_pin.sym} 1020 4230 0 1 {name=l395 lab=gb115}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l396 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1250 4200 0 0 {name=Mna115 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 4170 0 1 {name=l397 lab=gb115}
C {devices/lab_pin.sym} 1230 4200 0 0 {name=l398 lab=en}
C {devices/lab_pin.sym} 1270 4230 0 1 {name=l399 lab=x115}
C {devices/lab_pin.sym} 1270 4200 0 1 {name=l400 lab=vssa}
T {pull-down for the large pfet gates} 1290 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4200 0 0 {name=Mnb115 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 4170 0 1 {name=l401 lab=x115}
C {devices/lab_pin.sym} 1480 4200 0 0 {name=l402 lab=s115}
C {devices/lab_pin.sym} 1520 4230 0 1 {name=l403 lab=vssa}
C {devices/lab_pin.sym} 1520 4200 0 1 {name=l404 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 4200 0 0 {name=Mpi115 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 4170 0 1 {name=l405 lab=vdda}
C {devices/lab_pin.sym} 1730 4200 0 0 {name=l406 lab=gb115}
C {devices/lab_pin.sym} 1770 4230 0 1 {name=l407 lab=g115}
C {devices/lab_pin.sym} 1770 4200 0 1 {name=l408 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 4500 0 0 {name=Mni115 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l409 lab=g115}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l410 lab=gb115}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l411 lab=vssa}
C {devices/lab_pin.sym} 20 4500 0 1 {name=l412 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 4500 0 0 {name=Mcn115 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 4470 0 1 {name=l413 lab=tap115}
C {devices/lab_pin.sym} 230 4500 0 0 {name=l414 lab=g115}
C {devices/lab_pin.sym} 270 4530 0 1 {name=l415 lab=m115}
C {devices/lab_pin.sym} 270 4500 0 1 {name=l416 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 4500 0 0 {name=Mcm115 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 4470 0 1 {name=l417 lab=vc1}
C {devices/lab_pin.sym} 480 4500 0 0 {name=l418 lab=g115}
C {devices/lab_pin.sym} 520 4530 0 1 {name=l419 lab=m115}
C {devices/lab_pin.sym} 520 4500 0 1 {name=l420 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 4500 0 0 {name=Mcu115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 4470 0 1 {name=l421 lab=vdda}
C {devices/lab_pin.sym} 730 4500 0 0 {name=l422 lab=g115}
C {devices/lab_pin.sym} 770 4530 0 1 {name=l423 lab=m115}
C {devices/lab_pin.sym} 770 4500 0 1 {name=l424 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 4500 0 0 {name=Mvm115 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 4470 0 1 {name=l425 lab=vctrl}
C {devices/lab_pin.sym} 980 4500 0 0 {name=l426 lab=g115}
C {devices/lab_pin.sym} 1020 4530 0 1 {name=l427 lab=m115}
C {devices/lab_pin.sym} 1020 4500 0 1 {name=l428 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 4500 0 0 {name=Mcp115 W=96 L=0.6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 4470 0 1 {name=l429 lab=tap115}
C {devices/lab_pin.sym} 1230 4500 0 0 {name=l430 lab=gb115}
C {devices/lab_pin.sym} 1270 4530 0 1 {name=l431 lab=vc1}
C {devices/lab_pin.sym} 1270 4500 0 1 {name=l432 lab=vdda}
T {C1 pfet, 0.25 kOhm at ss and -40 C, no larger for the charge it releases onto C1} 1290 4430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4500 0 0 {name=Mvp115 W=10 L=0.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 4470 0 1 {name=l433 lab=tap115}
C {devices/lab_pin.sym} 1480 4500 0 0 {name=l434 lab=gb115}
C {devices/lab_pin.sym} 1520 4530 0 1 {name=l435 lab=vctrl}
C {devices/lab_pin.sym} 1520 4500 0 1 {name=l436 lab=vdda}
T {vctrl pfet} 1540 4430 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 4500 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 1750 4470 0 0 {name=l437 lab=vctrl}
C {devices/lab_pin.sym} 1750 4530 0 0 {name=l438 lab=vssa}
T {vctrl wire} 1790 4430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4800 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 0 4770 0 0 {name=l439 lab=vc1}
C {devices/lab_pin.sym} 0 4830 0 0 {name=l440 lab=vssa}
T {vc1 wire} 40 4730 0 0 0.2 0.2 {}
