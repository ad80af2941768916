v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l1 lab=mux}
C {devices/lab_pin.sym} -220 60 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -180 90 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -180 60 0 0 {name=l4 lab=vss}
T {mux gate nmos, off} -160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l7 lab=mux}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l8 lab=vdd}
T {mux gate pmos, off} -160 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=C1 value=4f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
T {wire estimate, route to monitor} 20 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 300 0 0 {name=C2 value=3f}
C {devices/lab_pin.sym} 200 270 0 0 {name=l11 lab=mux}
C {devices/lab_pin.sym} 200 330 0 0 {name=l12 lab=vss}
T {wire estimate, shared mux node} 220 300 0 0 0.2 0.2 {}
