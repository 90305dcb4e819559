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
T {Ladder of 36 equal units of 125 ohm (0.05 V each), about 400 uA, taps at units 11 15 17 19 23 from vssa} -400 -260 0 0 0.2 0.2 {}
T {Thevenin at most 1.1 kOhm so C1 settles within 32 reference cycles at ss, where R and C are both high} -400 -230 0 0 0.2 0.2 {}
T {Off, the ladder floats to vssa, so every pfet gate is reverse biased and only nfets with vgs 0 leak} -400 -200 0 0 0.2 0.2 {}
T {C1 gates pass about 600 uA at the start of a step, and their drains face vc1 to halve the junction leakage} -400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpen W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {enable complement} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mnen W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 270 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mpsw W=80 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=ltop}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdda}
T {ladder switch, about 1 % of the ladder} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 0 0 0 {name=Ru1 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l13 lab=u1}
C {devices/lab_pin.sym} 750 30 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=vssa}
T {unit, W 5.73 keeps the contacts small} 790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=Ru2 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=u2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=u1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 0 0 0 {name=Ru3 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l19 lab=u3}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l20 lab=u2}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l21 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=Ru4 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l22 lab=u4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l23 lab=u3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 0 0 0 {name=Ru5 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l25 lab=u5}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l26 lab=u4}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=Ru6 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l28 lab=u6}
C {devices/lab_pin.sym} 0 330 0 0 {name=l29 lab=u5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 300 0 0 {name=Ru7 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 270 0 0 {name=l31 lab=u7}
C {devices/lab_pin.sym} 250 330 0 0 {name=l32 lab=u6}
C {devices/lab_pin.sym} 230 300 0 0 {name=l33 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 300 0 0 {name=Ru8 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l34 lab=u8}
C {devices/lab_pin.sym} 500 330 0 0 {name=l35 lab=u7}
C {devices/lab_pin.sym} 480 300 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 300 0 0 {name=Ru9 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 270 0 0 {name=l37 lab=u9}
C {devices/lab_pin.sym} 750 330 0 0 {name=l38 lab=u8}
C {devices/lab_pin.sym} 730 300 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 300 0 0 {name=Ru10 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l40 lab=u10}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l41 lab=u9}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 300 0 0 {name=Ru11 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 270 0 0 {name=l43 lab=tap055}
C {devices/lab_pin.sym} 1250 330 0 0 {name=l44 lab=u10}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l45 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 300 0 0 {name=Ru12 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l46 lab=u12}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l47 lab=tap055}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 300 0 0 {name=Ru13 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 270 0 0 {name=l49 lab=u13}
C {devices/lab_pin.sym} 1750 330 0 0 {name=l50 lab=u12}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l51 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=Ru14 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l52 lab=u14}
C {devices/lab_pin.sym} 0 630 0 0 {name=l53 lab=u13}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 600 0 0 {name=Ru15 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 570 0 0 {name=l55 lab=tap075}
C {devices/lab_pin.sym} 250 630 0 0 {name=l56 lab=u14}
C {devices/lab_pin.sym} 230 600 0 0 {name=l57 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 600 0 0 {name=Ru16 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l58 lab=u16}
C {devices/lab_pin.sym} 500 630 0 0 {name=l59 lab=tap075}
C {devices/lab_pin.sym} 480 600 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 600 0 0 {name=Ru17 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 570 0 0 {name=l61 lab=tap085}
C {devices/lab_pin.sym} 750 630 0 0 {name=l62 lab=u16}
C {devices/lab_pin.sym} 730 600 0 0 {name=l63 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 600 0 0 {name=Ru18 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l64 lab=u18}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l65 lab=tap085}
C {devices/lab_pin.sym} 980 600 0 0 {name=l66 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 600 0 0 {name=Ru19 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l67 lab=tap095}
C {devices/lab_pin.sym} 1250 630 0 0 {name=l68 lab=u18}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l69 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 600 0 0 {name=Ru20 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l70 lab=u20}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l71 lab=tap095}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 600 0 0 {name=Ru21 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 570 0 0 {name=l73 lab=u21}
C {devices/lab_pin.sym} 1750 630 0 0 {name=l74 lab=u20}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l75 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 900 0 0 {name=Ru22 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l76 lab=u22}
C {devices/lab_pin.sym} 0 930 0 0 {name=l77 lab=u21}
C {devices/lab_pin.sym} -20 900 0 0 {name=l78 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 900 0 0 {name=Ru23 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 870 0 0 {name=l79 lab=tap115}
C {devices/lab_pin.sym} 250 930 0 0 {name=l80 lab=u22}
C {devices/lab_pin.sym} 230 900 0 0 {name=l81 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 900 0 0 {name=Ru24 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l82 lab=u24}
C {devices/lab_pin.sym} 500 930 0 0 {name=l83 lab=tap115}
C {devices/lab_pin.sym} 480 900 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 900 0 0 {name=Ru25 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 870 0 0 {name=l85 lab=u25}
C {devices/lab_pin.sym} 750 930 0 0 {name=l86 lab=u24}
C {devices/lab_pin.sym} 730 900 0 0 {name=l87 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 900 0 0 {name=Ru26 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l88 lab=u26}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l89 lab=u25}
C {devices/lab_pin.sym} 980 900 0 0 {name=l90 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 900 0 0 {name=Ru27 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 870 0 0 {name=l91 lab=u27}
C {devices/lab_pin.sym} 1250 930 0 0 {name=l92 lab=u26}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l93 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 900 0 0 {name=Ru28 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l94 lab=u28}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l95 lab=u27}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1750 900 0 0 {name=Ru29 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 870 0 0 {name=l97 lab=u29}
C {devices/lab_pin.sym} 1750 930 0 0 {name=l98 lab=u28}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l99 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1200 0 0 {name=Ru30 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l100 lab=u30}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l101 lab=u29}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 1200 0 0 {name=Ru31 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l103 lab=u31}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l104 lab=u30}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l105 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 1200 0 0 {name=Ru32 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l106 lab=u32}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l107 lab=u31}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 1200 0 0 {name=Ru33 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l109 lab=u33}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l110 lab=u32}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l111 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 1200 0 0 {name=Ru34 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l112 lab=u34}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l113 lab=u33}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l114 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 1200 0 0 {name=Ru35 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l115 lab=u35}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l116 lab=u34}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l117 lab=vssa}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1200 0 0 {name=Ru36 L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l118 lab=ltop}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l119 lab=u35}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1200 0 0 {name=Mpa055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1170 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 1770 1230 0 1 {name=l123 lab=gb055}
C {devices/lab_pin.sym} 1770 1200 0 1 {name=l124 lab=vdda}
T {select nand} 1790 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mpb055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l126 lab=s055}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l127 lab=gb055}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 1500 0 0 {name=Mna055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1470 0 1 {name=l129 lab=gb055}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 270 1530 0 1 {name=l131 lab=x055}
C {devices/lab_pin.sym} 270 1500 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=Mnb055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l133 lab=x055}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l134 lab=s055}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 1500 0 0 {name=Mpi055 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1470 0 1 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l138 lab=gb055}
C {devices/lab_pin.sym} 770 1530 0 1 {name=l139 lab=g055}
C {devices/lab_pin.sym} 770 1500 0 1 {name=l140 lab=vdda}
T {gate complement} 790 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=Mni055 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l141 lab=g055}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l142 lab=gb055}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1500 0 0 {name=Mvn055 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1470 0 1 {name=l145 lab=tap055}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l146 lab=g055}
C {devices/lab_pin.sym} 1270 1530 0 1 {name=l147 lab=vctrl}
C {devices/lab_pin.sym} 1270 1500 0 1 {name=l148 lab=vssa}
T {vctrl gate, well under R1, small for leakage} 1290 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=Mvp055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l149 lab=tap055}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l150 lab=gb055}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l151 lab=vctrl}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 1500 0 0 {name=Mcn055 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 1470 0 1 {name=l153 lab=tap055}
C {devices/lab_pin.sym} 1730 1500 0 0 {name=l154 lab=g055}
C {devices/lab_pin.sym} 1770 1530 0 1 {name=l155 lab=m055}
C {devices/lab_pin.sym} 1770 1500 0 1 {name=l156 lab=vssa}
T {C1 gate, lvt pair for the 0.95 V tap at ss and -40 C, middle pulled to vdda when off} 1790 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=Mcm055 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l157 lab=vc1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l158 lab=g055}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l159 lab=m055}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 1800 0 0 {name=Mcu055 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1770 0 1 {name=l161 lab=vdda}
C {devices/lab_pin.sym} 230 1800 0 0 {name=l162 lab=g055}
C {devices/lab_pin.sym} 270 1830 0 1 {name=l163 lab=m055}
C {devices/lab_pin.sym} 270 1800 0 1 {name=l164 lab=vdda}
T {pair middle pull-up} 290 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=Mcp055 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l165 lab=tap055}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l166 lab=gb055}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l167 lab=vc1}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 750 1800 0 0 {name=Mpa075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1770 0 1 {name=l169 lab=vdda}
C {devices/lab_pin.sym} 730 1800 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 770 1830 0 1 {name=l171 lab=gb075}
C {devices/lab_pin.sym} 770 1800 0 1 {name=l172 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=Mpb075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l173 lab=vdda}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l174 lab=s075}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l175 lab=gb075}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l176 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1800 0 0 {name=Mna075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1770 0 1 {name=l177 lab=gb075}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=l178 lab=en}
C {devices/lab_pin.sym} 1270 1830 0 1 {name=l179 lab=x075}
C {devices/lab_pin.sym} 1270 1800 0 1 {name=l180 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=Mnb075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l181 lab=x075}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l182 lab=s075}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l183 lab=vssa}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1800 0 0 {name=Mpi075 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1770 0 1 {name=l185 lab=vdda}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=l186 lab=gb075}
C {devices/lab_pin.sym} 1770 1830 0 1 {name=l187 lab=g075}
C {devices/lab_pin.sym} 1770 1800 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mni075 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l189 lab=g075}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l190 lab=gb075}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l191 lab=vssa}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l192 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 2100 0 0 {name=Mvn075 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2070 0 1 {name=l193 lab=tap075}
C {devices/lab_pin.sym} 230 2100 0 0 {name=l194 lab=g075}
C {devices/lab_pin.sym} 270 2130 0 1 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 270 2100 0 1 {name=l196 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 2100 0 0 {name=Mvp075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l197 lab=tap075}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l198 lab=gb075}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l199 lab=vctrl}
C {devices/lab_pin.sym} 520 2100 0 1 {name=l200 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 2100 0 0 {name=Mcn075 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 2070 0 1 {name=l201 lab=tap075}
C {devices/lab_pin.sym} 730 2100 0 0 {name=l202 lab=g075}
C {devices/lab_pin.sym} 770 2130 0 1 {name=l203 lab=m075}
C {devices/lab_pin.sym} 770 2100 0 1 {name=l204 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2100 0 0 {name=Mcm075 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l205 lab=vc1}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l206 lab=g075}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l207 lab=m075}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l208 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1250 2100 0 0 {name=Mcu075 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2070 0 1 {name=l209 lab=vdda}
C {devices/lab_pin.sym} 1230 2100 0 0 {name=l210 lab=g075}
C {devices/lab_pin.sym} 1270 2130 0 1 {name=l211 lab=m075}
C {devices/lab_pin.sym} 1270 2100 0 1 {name=l212 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=Mcp075 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l213 lab=tap075}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l214 lab=gb075}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l215 lab=vc1}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l216 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2100 0 0 {name=Mpa085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2070 0 1 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 1730 2100 0 0 {name=l218 lab=en}
C {devices/lab_pin.sym} 1770 2130 0 1 {name=l219 lab=gb085}
C {devices/lab_pin.sym} 1770 2100 0 1 {name=l220 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mpb085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l221 lab=vdda}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l222 lab=s085}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l223 lab=gb085}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l224 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 2400 0 0 {name=Mna085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2370 0 1 {name=l225 lab=gb085}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l226 lab=en}
C {devices/lab_pin.sym} 270 2430 0 1 {name=l227 lab=x085}
C {devices/lab_pin.sym} 270 2400 0 1 {name=l228 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=Mnb085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l229 lab=x085}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l230 lab=s085}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l231 lab=vssa}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l232 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 2400 0 0 {name=Mpi085 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2370 0 1 {name=l233 lab=vdda}
C {devices/lab_pin.sym} 730 2400 0 0 {name=l234 lab=gb085}
C {devices/lab_pin.sym} 770 2430 0 1 {name=l235 lab=g085}
C {devices/lab_pin.sym} 770 2400 0 1 {name=l236 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=Mni085 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l237 lab=g085}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l238 lab=gb085}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l239 lab=vssa}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l240 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2400 0 0 {name=Mvn085 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2370 0 1 {name=l241 lab=tap085}
C {devices/lab_pin.sym} 1230 2400 0 0 {name=l242 lab=g085}
C {devices/lab_pin.sym} 1270 2430 0 1 {name=l243 lab=vctrl}
C {devices/lab_pin.sym} 1270 2400 0 1 {name=l244 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=Mvp085 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l245 lab=tap085}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l246 lab=gb085}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l247 lab=vctrl}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l248 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 2400 0 0 {name=Mcn085 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 2370 0 1 {name=l249 lab=tap085}
C {devices/lab_pin.sym} 1730 2400 0 0 {name=l250 lab=g085}
C {devices/lab_pin.sym} 1770 2430 0 1 {name=l251 lab=m085}
C {devices/lab_pin.sym} 1770 2400 0 1 {name=l252 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=Mcm085 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l253 lab=vc1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l254 lab=g085}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l255 lab=m085}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l256 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 2700 0 0 {name=Mcu085 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2670 0 1 {name=l257 lab=vdda}
C {devices/lab_pin.sym} 230 2700 0 0 {name=l258 lab=g085}
C {devices/lab_pin.sym} 270 2730 0 1 {name=l259 lab=m085}
C {devices/lab_pin.sym} 270 2700 0 1 {name=l260 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 2700 0 0 {name=Mcp085 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l261 lab=tap085}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l262 lab=gb085}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l263 lab=vc1}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l264 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 750 2700 0 0 {name=Mpa095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2670 0 1 {name=l265 lab=vdda}
C {devices/lab_pin.sym} 730 2700 0 0 {name=l266 lab=en}
C {devices/lab_pin.sym} 770 2730 0 1 {name=l267 lab=gb095}
C {devices/lab_pin.sym} 770 2700 0 1 {name=l268 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2700 0 0 {name=Mpb095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l269 lab=vdda}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l270 lab=s095}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l271 lab=gb095}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l272 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2700 0 0 {name=Mna095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2670 0 1 {name=l273 lab=gb095}
C {devices/lab_pin.sym} 1230 2700 0 0 {name=l274 lab=en}
C {devices/lab_pin.sym} 1270 2730 0 1 {name=l275 lab=x095}
C {devices/lab_pin.sym} 1270 2700 0 1 {name=l276 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=Mnb095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l277 lab=x095}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l278 lab=s095}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l279 lab=vssa}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l280 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2700 0 0 {name=Mpi095 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2670 0 1 {name=l281 lab=vdda}
C {devices/lab_pin.sym} 1730 2700 0 0 {name=l282 lab=gb095}
C {devices/lab_pin.sym} 1770 2730 0 1 {name=l283 lab=g095}
C {devices/lab_pin.sym} 1770 2700 0 1 {name=l284 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mni095 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l285 lab=g095}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l286 lab=gb095}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l287 lab=vssa}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l288 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 3000 0 0 {name=Mvn095 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2970 0 1 {name=l289 lab=tap095}
C {devices/lab_pin.sym} 230 3000 0 0 {name=l290 lab=g095}
C {devices/lab_pin.sym} 270 3030 0 1 {name=l291 lab=vctrl}
C {devices/lab_pin.sym} 270 3000 0 1 {name=l292 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=Mvp095 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2970 0 1 {name=l293 lab=tap095}
C {devices/lab_pin.sym} 480 3000 0 0 {name=l294 lab=gb095}
C {devices/lab_pin.sym} 520 3030 0 1 {name=l295 lab=vctrl}
C {devices/lab_pin.sym} 520 3000 0 1 {name=l296 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 3000 0 0 {name=Mcn095 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 2970 0 1 {name=l297 lab=tap095}
C {devices/lab_pin.sym} 730 3000 0 0 {name=l298 lab=g095}
C {devices/lab_pin.sym} 770 3030 0 1 {name=l299 lab=m095}
C {devices/lab_pin.sym} 770 3000 0 1 {name=l300 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3000 0 0 {name=Mcm095 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l301 lab=vc1}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l302 lab=g095}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l303 lab=m095}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l304 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1250 3000 0 0 {name=Mcu095 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2970 0 1 {name=l305 lab=vdda}
C {devices/lab_pin.sym} 1230 3000 0 0 {name=l306 lab=g095}
C {devices/lab_pin.sym} 1270 3030 0 1 {name=l307 lab=m095}
C {devices/lab_pin.sym} 1270 3000 0 1 {name=l308 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 3000 0 0 {name=Mcp095 W=48 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 1 {name=l309 lab=tap095}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l310 lab=gb095}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l311 lab=vc1}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=l312 lab=vdda}
T {lvt pfet, body effect at the high taps when cold} 1540 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 3000 0 0 {name=Mpa115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2970 0 1 {name=l313 lab=vdda}
C {devices/lab_pin.sym} 1730 3000 0 0 {name=l314 lab=en}
C {devices/lab_pin.sym} 1770 3030 0 1 {name=l315 lab=gb115}
C {devices/lab_pin.sym} 1770 3000 0 1 {name=l316 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=Mpb115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l317 lab=vdda}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l318 lab=s115}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l319 lab=gb115}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l320 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 250 3300 0 0 {name=Mna115 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3270 0 1 {name=l321 lab=gb115}
C {devices/lab_pin.sym} 230 3300 0 0 {name=l322 lab=en}
C {devices/lab_pin.sym} 270 3330 0 1 {name=l323 lab=x115}
C {devices/lab_pin.sym} 270 3300 0 1 {name=l324 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=Mnb115 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 1 {name=l325 lab=x115}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l326 lab=s115}
C {devices/lab_pin.sym} 520 3330 0 1 {name=l327 lab=vssa}
C {devices/lab_pin.sym} 520 3300 0 1 {name=l328 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 3300 0 0 {name=Mpi115 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 3270 0 1 {name=l329 lab=vdda}
C {devices/lab_pin.sym} 730 3300 0 0 {name=l330 lab=gb115}
C {devices/lab_pin.sym} 770 3330 0 1 {name=l331 lab=g115}
C {devices/lab_pin.sym} 770 3300 0 1 {name=l332 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=Mni115 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3270 0 1 {name=l333 lab=g115}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l334 lab=gb115}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l335 lab=vssa}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l336 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1250 3300 0 0 {name=Mvn115 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 3270 0 1 {name=l337 lab=tap115}
C {devices/lab_pin.sym} 1230 3300 0 0 {name=l338 lab=g115}
C {devices/lab_pin.sym} 1270 3330 0 1 {name=l339 lab=vctrl}
C {devices/lab_pin.sym} 1270 3300 0 1 {name=l340 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3300 0 0 {name=Mvp115 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 0 1 {name=l341 lab=tap115}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l342 lab=gb115}
C {devices/lab_pin.sym} 1520 3330 0 1 {name=l343 lab=vctrl}
C {devices/lab_pin.sym} 1520 3300 0 1 {name=l344 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 3300 0 0 {name=Mcn115 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 3270 0 1 {name=l345 lab=tap115}
C {devices/lab_pin.sym} 1730 3300 0 0 {name=l346 lab=g115}
C {devices/lab_pin.sym} 1770 3330 0 1 {name=l347 lab=m115}
C {devices/lab_pin.sym} 1770 3300 0 1 {name=l348 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=Mcm115 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l349 lab=vc1}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l350 lab=g115}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l351 lab=m115}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l352 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 250 3600 0 0 {name=Mcu115 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3570 0 1 {name=l353 lab=vdda}
C {devices/lab_pin.sym} 230 3600 0 0 {name=l354 lab=g115}
C {devices/lab_pin.sym} 270 3630 0 1 {name=l355 lab=m115}
C {devices/lab_pin.sym} 270 3600 0 1 {name=l356 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3600 0 0 {name=Mcp115 W=48 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l357 lab=tap115}
C {devices/lab_pin.sym} 480 3600 0 0 {name=l358 lab=gb115}
C {devices/lab_pin.sym} 520 3630 0 1 {name=l359 lab=vc1}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l360 lab=vdda}
C {devices/capa.sym} 750 3600 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 750 3570 0 0 {name=l361 lab=vctrl}
C {devices/lab_pin.sym} 750 3630 0 0 {name=l362 lab=vssa}
T {vctrl wire} 790 3530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 3600 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 1000 3570 0 0 {name=l363 lab=vc1}
C {devices/lab_pin.sym} 1000 3630 0 0 {name=l364 lab=vssa}
T {vc1 wire} 1040 3530 0 0 0.2 0.2 {}
