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
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vctrl dir=inout}
T {vctrl} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vc1 dir=inout}
T {vc1} 55 24 0 1 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=en dir=in}
T {en} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=s055 dir=in}
T {s055} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=s075 dir=in}
T {s075} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=s085 dir=in}
T {s085} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=s095 dir=in}
T {s095} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=s115 dir=in}
T {s115} -55 144 0 0 0.2 0.2 {}
L 4 80 170 60 170 {}
B 5 77.5 167.5 82.5 172.5 {name=vdda dir=inout}
T {vdda} 55 164 0 1 0.2 0.2 {}
L 4 80 190 60 190 {}
B 5 77.5 187.5 82.5 192.5 {name=vssa dir=inout}
T {vssa} 55 184 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 220 0 0 0.2 0.2 {}
