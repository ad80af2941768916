v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small pin load, wp/wn 2.5 for equal edges} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNC1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {small pin load, wp/wn 2.5 for equal edges} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC2 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {drives eight tspc clock gates} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNC2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {drives eight tspc clock gates} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 L=0.15 W=12.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {gate load of the six tspc clock pmos} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN1 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {gate load of the tspc clock nmos} 2540 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=C1 value=2f}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l25 lab=in}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l26 lab=vss}
T {wire estimate} 3020 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=C2 value=1f}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l27 lab=clkb}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l28 lab=vss}
T {wire estimate} 3520 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=C3 value=6f}
C {devices/lab_pin.sym} 0 470 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 0 530 0 0 {name=l30 lab=vss}
T {wire estimate} 20 500 0 0 0.2 0.2 {}
