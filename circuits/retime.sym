v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ckring dir=in}
L 4 -80 0 -60 0 {}
T {ckring} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d dir=in}
L 4 -80 20 -60 20 {}
T {d} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ckbuf dir=out}
L 4 60 0 80 0 {}
T {ckbuf} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=fb dir=out}
L 4 60 20 80 20 {}
T {fb} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdda dir=inout}
L 4 60 40 80 40 {}
T {vdda} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vssa dir=inout}
L 4 60 60 80 60 {}
T {vssa} 55 54 0 1 0.15 0.15 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
T {retime} -20 85 0 0 0.2 0.2 {}
