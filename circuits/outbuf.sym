v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {@name} -50 -90 0 0 0.2 0.2 {}
T {outbuf} -30 -10 0 0 0.3 0.3 {}
