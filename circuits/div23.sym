v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=in}
L 4 -80 0 -60 0 {}
T {ck} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=modin dir=in}
L 4 -80 20 -60 20 {}
T {modin} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p dir=in}
L 4 -80 40 -60 40 {}
T {p} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
L 4 -80 60 -60 60 {}
T {en} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=fo dir=out}
L 4 60 0 80 0 {}
T {fo} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=modout dir=out}
L 4 60 20 80 20 {}
T {modout} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdda dir=inout}
L 4 60 40 80 40 {}
T {vdda} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vssa dir=inout}
L 4 60 60 80 60 {}
T {vssa} 55 54 0 1 0.15 0.15 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
T {div23} -20 85 0 0 0.2 0.2 {}
