v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=up dir=in}
L 4 -100 10 -80 10 {}
T {up} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=upb dir=in}
L 4 -100 30 -80 30 {}
T {upb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=dn dir=in}
L 4 -100 50 -80 50 {}
T {dn} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dnb dir=in}
L 4 -100 70 -80 70 {}
T {dnb} -75 64 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vctrl dir=inout}
L 4 100 10 80 10 {}
T {vctrl} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=icp0 dir=in}
L 4 -100 90 -80 90 {}
T {icp0} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=icp1 dir=in}
L 4 -100 110 -80 110 {}
T {icp1} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=icp2 dir=in}
L 4 -100 130 -80 130 {}
T {icp2} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=icp3 dir=in}
L 4 -100 150 -80 150 {}
T {icp3} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=icp4 dir=in}
L 4 -100 170 -80 170 {}
T {icp4} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=icp5 dir=in}
L 4 -100 190 -80 190 {}
T {icp5} -75 184 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ipump dir=inout}
L 4 100 30 80 30 {}
T {ipump} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=iamp dir=inout}
L 4 100 50 80 50 {}
T {iamp} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vdda dir=inout}
L 4 100 70 80 70 {}
T {vdda} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vssa dir=inout}
L 4 100 90 80 90 {}
T {vssa} 75 84 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 220 0 0 0.2 0.2 {}
