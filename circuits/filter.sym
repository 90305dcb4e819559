v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
T {vctrl} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vc1 dir=inout}
T {vc1} 55 24 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vssa dir=inout}
T {vssa} 55 44 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 80 0 0 0.2 0.2 {}
