v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=icp0}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=icp1}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=icp2}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=icp3}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=icp4}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=icp5}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=ipump}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=iamp}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpd W=40 L=4 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 lab=ipump}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=ipump}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdda}
T {ipump diode, 10 units carry 10 uA, long for Vds insensitivity} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpm W=40 L=4 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l5 lab=ipump}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vdda}
T {10 uA into the NMOS diode} 840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mnd W=20 L=8 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vssa}
T {NMOS diode, 10 units} 1240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mc0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=icp0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=icpb0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=vdda}
T {code inverters} 1640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mc0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=icp0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l18 lab=icpb0}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mps0 W=4 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=ipump}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=ps0}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=vdda}
T {source bit, 1 uA a unit in two fingers of 0.5 uA, for the headroom of the 0.5 uA unit} 2440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Mpw0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l25 lab=icpb0}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l26 lab=ps0}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l27 lab=psum}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l28 lab=vdda}
T {bit switch, drop under 10 mV, small to keep psum light} 2840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Mns0 W=2 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l30 lab=ns0}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l32 lab=vssa}
T {sink bit, 1 uA a unit in two fingers of 0.5 uA} 3240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mnw0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l33 lab=icp0}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l34 lab=ns0}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l35 lab=nsum}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=Mc1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l37 lab=icp1}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l39 lab=icpb1}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mc1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l41 lab=icp1}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l42 lab=icpb1}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=Mps1 W=8 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l45 lab=ipump}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l47 lab=ps1}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mpw1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l49 lab=icpb1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l50 lab=ps1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l51 lab=psum}
C {devices/lab_pin.sym} 420 300 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mns1 W=4 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 820 270 0 1 {name=l54 lab=ns1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 820 300 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mnw1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l57 lab=icp1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l58 lab=ns1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l59 lab=nsum}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mc2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l61 lab=icp2}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l62 lab=vdda}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l63 lab=icpb2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mc2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l65 lab=icp2}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l66 lab=icpb2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=Mps2 W=16 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l69 lab=ipump}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l71 lab=ps2}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=Mpw2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l73 lab=icpb2}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l74 lab=ps2}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l75 lab=psum}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=Mns2 W=8 L=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l77 lab=nbias}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l78 lab=ns2}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=Mnw2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l81 lab=icp2}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l82 lab=ns2}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l83 lab=nsum}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=Mc3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l85 lab=icp3}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l87 lab=icpb3}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=Mc3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l89 lab=icp3}
C {devices/lab_pin.sym} 4420 270 0 1 {name=l90 lab=icpb3}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=Mps3 W=32 L=4 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l93 lab=ipump}
C {devices/lab_pin.sym} 4820 270 0 1 {name=l94 lab=vdda}
C {devices/lab_pin.sym} 4820 330 0 1 {name=l95 lab=ps3}
C {devices/lab_pin.sym} 4820 300 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mpw3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l97 lab=icpb3}
C {devices/lab_pin.sym} 420 570 0 1 {name=l98 lab=ps3}
C {devices/lab_pin.sym} 420 630 0 1 {name=l99 lab=psum}
C {devices/lab_pin.sym} 420 600 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mns3 W=16 L=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l101 lab=nbias}
C {devices/lab_pin.sym} 820 570 0 1 {name=l102 lab=ns3}
C {devices/lab_pin.sym} 820 630 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 820 600 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mnw3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l105 lab=icp3}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l106 lab=ns3}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l107 lab=nsum}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mc4p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l109 lab=icp4}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l110 lab=vdda}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l111 lab=icpb4}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mc4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l113 lab=icp4}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l114 lab=icpb4}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mps4 W=64 L=4 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l117 lab=ipump}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l118 lab=vdda}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l119 lab=ps4}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=Mpw4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l121 lab=icpb4}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l122 lab=ps4}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l123 lab=psum}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=Mns4 W=32 L=8 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l125 lab=nbias}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l126 lab=ns4}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l127 lab=vssa}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=Mnw4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l129 lab=icp4}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l130 lab=ns4}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l131 lab=nsum}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=Mc5p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l133 lab=icp5}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l134 lab=vdda}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l135 lab=icpb5}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=Mc5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l137 lab=icp5}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l138 lab=icpb5}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=Mps5 W=128 L=4 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l141 lab=ipump}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l142 lab=vdda}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l143 lab=ps5}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mpw5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l145 lab=icpb5}
C {devices/lab_pin.sym} 420 870 0 1 {name=l146 lab=ps5}
C {devices/lab_pin.sym} 420 930 0 1 {name=l147 lab=psum}
C {devices/lab_pin.sym} 420 900 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mns5 W=64 L=8 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 820 870 0 1 {name=l150 lab=ns5}
C {devices/lab_pin.sym} 820 930 0 1 {name=l151 lab=vssa}
C {devices/lab_pin.sym} 820 900 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mnw5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l153 lab=icp5}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l154 lab=ns5}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l155 lab=nsum}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=Mpu W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l157 lab=upb}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l158 lab=psum}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l159 lab=vctrl}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l160 lab=vdda}
T {steering, source to vctrl} 1640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=Mpx W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l161 lab=up}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l162 lab=psum}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l163 lab=dump}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l164 lab=vdda}
T {steering, source to dump} 2040 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Mnu W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l165 lab=dn}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l166 lab=vctrl}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l167 lab=nsum}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l168 lab=vssa}
T {steering, sink from vctrl} 2440 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=Mnx W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l169 lab=dnb}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l170 lab=dump}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l171 lab=nsum}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l172 lab=vssa}
T {steering, sink from dump} 2840 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=Mad W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l173 lab=iamp}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l174 lab=vdda}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l175 lab=iamp}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l176 lab=vdda}
T {iamp diode, 10 uA} 3240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=Mat W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l177 lab=iamp}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l178 lab=vdda}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l179 lab=ptail}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l180 lab=vdda}
T {PMOS pair tail 5 uA a finger} 3640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=Mam W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l181 lab=iamp}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l182 lab=vdda}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l183 lab=nbiasa}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l184 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=Mand W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 900 0 0 {name=l185 lab=nbiasa}
C {devices/lab_pin.sym} 4420 870 0 1 {name=l186 lab=nbiasa}
C {devices/lab_pin.sym} 4420 930 0 1 {name=l187 lab=vssa}
C {devices/lab_pin.sym} 4420 900 0 1 {name=l188 lab=vssa}
T {NMOS tail mirror 10 uA} 4440 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 900 0 0 {name=Mant W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l189 lab=nbiasa}
C {devices/lab_pin.sym} 4820 870 0 1 {name=l190 lab=ntail}
C {devices/lab_pin.sym} 4820 930 0 1 {name=l191 lab=vssa}
C {devices/lab_pin.sym} 4820 900 0 1 {name=l192 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mol W=32 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l193 lab=iamp}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l194 lab=vdda}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l195 lab=dump}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l196 lab=vdda}
T {output stage load 40 uA} 440 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=Man1 W=24 L=2 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l197 lab=vctrl}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l198 lab=da}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l199 lab=ntail}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l200 lab=vssa}
T {complementary input pair, low Vt, offset under 5 mV for 0.21 to 0.32 pF on vctrl, PMOS pair larger since it sets the offset at the low end} 840 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=Man2 W=24 L=2 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l201 lab=dump}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l202 lab=db}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l203 lab=ntail}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l204 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=Mda W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l205 lab=da}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l206 lab=vdda}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l207 lab=da}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l208 lab=vdda}
T {low Vt diodes keep the NMOS pair saturated near the top rail} 1640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=Mdb W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l209 lab=db}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l210 lab=vdda}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l211 lab=db}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l212 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=Mma W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l213 lab=da}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l215 lab=sink}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l216 lab=vdda}
T {both mirror outputs sit near the sink diode, so their errors cancel} 2440 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=Mmb W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l217 lab=db}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l218 lab=vdda}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l219 lab=first}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l220 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1200 0 0 {name=Map1 W=48 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l221 lab=dump}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l222 lab=ptail}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l223 lab=sink}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l224 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1200 0 0 {name=Map2 W=48 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l225 lab=vctrl}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l226 lab=ptail}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l227 lab=first}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l228 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1200 0 0 {name=Mds W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l229 lab=sink}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l230 lab=sink}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l231 lab=vssa}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l232 lab=vssa}
T {sink diode, both pairs} 4040 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1200 0 0 {name=Mdo W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l233 lab=sink}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l234 lab=first}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l235 lab=vssa}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l236 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1200 0 0 {name=Mon W=6.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4780 1200 0 0 {name=l237 lab=first}
C {devices/lab_pin.sym} 4820 1170 0 1 {name=l238 lab=dump}
C {devices/lab_pin.sym} 4820 1230 0 1 {name=l239 lab=vssa}
C {devices/lab_pin.sym} 4820 1200 0 1 {name=l240 lab=vssa}
T {output device, small gate keeps the second pole high, at 40 uA its gate sits near the sink diode up to 125 C, which holds the systematic offset under 1.2 mV at 0.35 V} 4840 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=Rz L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l241 lab=first}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l242 lab=zero}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l243 lab=vssa}
T {nulling resistor moves the Miller zero to the left half plane} 440 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=Cc model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l244 lab=zero}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l245 lab=dump}
T {Miller compensation} 840 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l246 lab=psum}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l247 lab=vssa}
C {devices/capa.sym} 1600 1500 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l248 lab=nsum}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l249 lab=vssa}
C {devices/capa.sym} 2000 1500 0 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l250 lab=dump}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l251 lab=vssa}
C {devices/capa.sym} 2400 1500 0 0 {name=Cw4 value=5f}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l252 lab=vctrl}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l253 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Miap W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l254 lab=upb}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l255 lab=vdda}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l256 lab=upe}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l257 lab=vdda}
T {local inverters time the complementary switches, make before break, four times the code inverters for matched delay} 440 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=Mian W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l258 lab=upb}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l259 lab=upe}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l260 lab=vssa}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l261 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=Mibp W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l262 lab=up}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l263 lab=vdda}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l264 lab=upbe}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l265 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mibn W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l266 lab=up}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l267 lab=upbe}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l268 lab=vssa}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l269 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Micp W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l270 lab=dn}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l271 lab=vdda}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l272 lab=dnl}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l273 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=Micn W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l274 lab=dn}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l275 lab=dnl}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l276 lab=vssa}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l277 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=Midp W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l278 lab=dnb}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l279 lab=vdda}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l280 lab=dnbl}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l281 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=Midn W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l282 lab=dnb}
C {devices/lab_pin.sym} 3220 1770 0 1 {name=l283 lab=dnbl}
C {devices/lab_pin.sym} 3220 1830 0 1 {name=l284 lab=vssa}
C {devices/lab_pin.sym} 3220 1800 0 1 {name=l285 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=Mpun W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l286 lab=upe}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l287 lab=vctrl}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l288 lab=psum}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l289 lab=vssa}
T {NMOS beside the source switch, triode at the low end where the PMOS only follows} 440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mpxn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l290 lab=upbe}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l291 lab=dump}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l292 lab=psum}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l293 lab=vssa}
T {its twin on the dump side} 840 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=Mnup W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l294 lab=dnl}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l295 lab=vctrl}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l296 lab=nsum}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l297 lab=vdda}
T {PMOS beside the sink switch, triode at the top end, narrow for little channel charge} 1240 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=Mnxp W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l298 lab=dnbl}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l299 lab=dump}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l300 lab=nsum}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l301 lab=vdda}
T {its twin on the dump side} 1640 2040 0 0 0.15 0.15 {}
