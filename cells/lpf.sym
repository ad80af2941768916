v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vctrl dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vctrl} 5 -47.5 0 0 0.2 0.2 {}
T {vss} 5 32.5 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
