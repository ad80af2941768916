v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=up dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=upb dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dnb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=icp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vmid dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=preset dir=in}
T {vdd} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 140 0 0 0.2 0.2 {}
T {en} -75 -107.5 0 0 0.2 0.2 {}
T {up} -75 -87.5 0 0 0.2 0.2 {}
T {upb} -75 -67.5 0 0 0.2 0.2 {}
T {dn} -75 -47.5 0 0 0.2 0.2 {}
T {dnb} -75 -27.5 0 0 0.2 0.2 {}
T {icp} -75 -7.5 0 0 0.2 0.2 {}
T {vctrl} 35 -7.5 0 0 0.2 0.2 {}
T {vmid} -75 32.5 0 0 0.2 0.2 {}
T {preset} -75 72.5 0 0 0.2 0.2 {}
T {@symname} -20 100 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
