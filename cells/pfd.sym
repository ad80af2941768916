v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ref dir=in}
T {ref} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=fb dir=in}
T {fb} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rstn dir=in}
T {rstn} -55 74 0 0 0.2 0.2 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=up dir=out}
T {up} 55 94 0 1 0.2 0.2 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=upb dir=out}
T {upb} 55 114 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=dn dir=out}
T {dn} 55 134 0 1 0.2 0.2 {}
L 4 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=dnb dir=out}
T {dnb} 55 154 0 1 0.2 0.2 {}
L 4 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=wide dir=out}
T {wide} 55 174 0 1 0.2 0.2 {}
T {@symname} 0 205 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
