v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vctrl dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iring dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=b3 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=p1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p2 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vssa dir=inout}
L 4 -100 -100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 80 -40 100 -40 {}
L 4 80 20 100 20 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {@name} -70 -150 0 0 0.2 0.2 {}
T {ring} -20 -10 0 0 0.3 0.3 {}
