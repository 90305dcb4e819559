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
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ref_in dir=in}
T {ref_in} -55 4 0 0 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=ref dir=out}
T {ref} 55 24 0 1 0.2 0.2 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vdda dir=inout}
T {vdda} 55 44 0 1 0.2 0.2 {}
L 4 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=vssa dir=inout}
T {vssa} 55 64 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 100 0 0 0.2 0.2 {}
