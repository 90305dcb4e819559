v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ipump dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=iring dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=iamp dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
T {ipump} 55 -45 0 1 0.15 0.15 {}
T {iring} 55 -25 0 1 0.15 0.15 {}
T {iamp} 55 -5 0 1 0.15 0.15 {}
T {vdda} 5 -75 0 0 0.15 0.15 {}
T {vssa} 5 65 0 0 0.15 0.15 {}
