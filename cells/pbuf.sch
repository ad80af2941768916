v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=out}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=aux}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MP1 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l4 lab=vdd}
T {min l, sized with mn1 to trip at the ring's mid-swing} -260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=MN1 L=0.53 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -320 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -280 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 60 0 0 {name=l8 lab=vss}
T {1.27 um2 because its vt mismatch times the rising output edge, w/l 4.5 holds the trip point, no larger for the ring load} -260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP2 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
T {wp = 1.7 wn, light load on a} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l16 lab=vss}
T {wide n catches the slow rise of a} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP3 L=0.15 W=6.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l19 lab=c}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=vdd}
T {narrowed with the wider mn3 to keep the load on b} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN3 L=0.15 W=3.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l21 lab=c}
C {devices/lab_pin.sym} 280 60 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 320 90 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l24 lab=vss}
T {wide n for vt matching on the rising output edge} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP4 L=0.15 W=16.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
T {wp = 2.8 wn for equal edges} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN4 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 60 0 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 620 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l32 lab=vss}
T {wider than wp/2.8 to speed the falling edge, which the skewed stages before it delay, for the duty} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP5 L=0.15 W=2.24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l35 lab=aux}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l36 lab=vdd}
T {wp = 2.8 wn for equal edges} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN5 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l37 lab=aux}
C {devices/lab_pin.sym} 880 60 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 920 90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 60 0 0 {name=l40 lab=vss}
T {aux branch, divider or dummy} 940 50 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 300 0 0 {name=C1 value=1f}
C {devices/lab_pin.sym} -300 270 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} -300 330 0 0 {name=l42 lab=vss}
T {wire estimate} -280 300 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 300 0 0 {name=C2 value=1f}
C {devices/lab_pin.sym} -100 270 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} -100 330 0 0 {name=l44 lab=vss}
T {wire estimate} -80 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 300 0 0 {name=C3 value=2f}
C {devices/lab_pin.sym} 100 270 0 0 {name=l45 lab=c}
C {devices/lab_pin.sym} 100 330 0 0 {name=l46 lab=vss}
T {wire estimate} 120 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=C4 value=2f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 300 330 0 0 {name=l48 lab=vss}
T {wire estimate} 320 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 300 0 0 {name=C5 value=2f}
C {devices/lab_pin.sym} 500 270 0 0 {name=l49 lab=aux}
C {devices/lab_pin.sym} 500 330 0 0 {name=l50 lab=vss}
T {wire estimate} 520 300 0 0 0.2 0.2 {}
