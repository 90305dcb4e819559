v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ref dir=in}
L 4 -100 10 -80 10 {}
T {ref} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fb dir=in}
L 4 -100 30 -80 30 {}
T {fb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=in}
L 4 -100 50 -80 50 {}
T {en} -75 44 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=up dir=out}
L 4 100 10 80 10 {}
T {up} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=upb dir=out}
L 4 100 30 80 30 {}
T {upb} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=dn dir=out}
L 4 100 50 80 50 {}
T {dn} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=dnb dir=out}
L 4 100 70 80 70 {}
T {dnb} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vdda dir=inout}
L 4 100 90 80 90 {}
T {vdda} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vssa dir=inout}
L 4 100 110 80 110 {}
T {vssa} 75 104 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 140 0 0 0.2 0.2 {}
