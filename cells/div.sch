v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=rstn}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=r0}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=r1}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=r2}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small pin load, wp/wn 2.5 for equal edges} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNC1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPA1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=a1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {three pmos in series, doubled} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPA2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=mc}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=a2}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {mc or q2 branch} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPA3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l25 lab=a1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l26 lab=q2}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l27 lab=a2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l28 lab=vdd}
T {mc or q2 branch} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPA4 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l29 lab=a2}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l31 lab=na}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l32 lab=vdd}
T {clocked pull-up, first stage} 3540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNA1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=na}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
T {pull-down of first stage} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNA2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} 480 500 0 0 {name=l38 lab=mc}
C {devices/lab_pin.sym} 520 530 0 0 {name=l39 lab=a3}
C {devices/lab_pin.sym} 520 500 0 0 {name=l40 lab=vss}
T {two in series, doubled} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNA3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l41 lab=a3}
C {devices/lab_pin.sym} 980 500 0 0 {name=l42 lab=q2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l44 lab=vss}
T {two in series, doubled} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPA5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l47 lab=ma}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l48 lab=vdd}
T {precharge} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNA4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l49 lab=ma}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l50 lab=na}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l51 lab=a4}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l52 lab=vss}
T {evaluate, two in series} 2040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MNA5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l53 lab=a4}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l56 lab=vss}
T {evaluate, two in series} 2540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MPA6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l58 lab=ma}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l59 lab=a}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l60 lab=vdd}
T {output pull-up} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MNA6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 3520 530 0 0 {name=l63 lab=a5}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l64 lab=vss}
T {output pull-down, two in series} 3540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNA7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 lab=a5}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=ma}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 lab=vss}
T {output pull-down, two in series} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPB1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l70 lab=a}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l71 lab=b1}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l72 lab=vdd}
T {two pmos in series, doubled} 540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPB2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l73 lab=b1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l74 lab=ck}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l76 lab=vdd}
T {clocked pull-up, first stage} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNB1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l77 lab=nb}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l78 lab=a}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l80 lab=vss}
T {pull-down of first stage} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPB3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l83 lab=mb}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l84 lab=vdd}
T {precharge} 2040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=MNB2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l85 lab=mb}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l87 lab=b4}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l88 lab=vss}
T {evaluate, two in series} 2540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MNB3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l89 lab=b4}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l92 lab=vss}
T {evaluate, two in series} 3040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1000 0 0 {name=MPB4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l94 lab=mb}
C {devices/lab_pin.sym} 3520 1030 0 0 {name=l95 lab=b}
C {devices/lab_pin.sym} 3520 1000 0 0 {name=l96 lab=vdd}
T {output pull-up} 3540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNB4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l97 lab=b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l98 lab=ck}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l99 lab=b5}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l100 lab=vss}
T {output pull-down, two in series} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MNB5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l101 lab=b5}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l102 lab=mb}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l104 lab=vss}
T {output pull-down, two in series} 540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MPQ L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l106 lab=b}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l107 lab=q2}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l108 lab=vdd}
T {static copy of a one clock late} 1040 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNQ L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l109 lab=q2}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l110 lab=b}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l112 lab=vss}
T {static copy of a one clock late} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MPP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l114 lab=a}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l115 lab=pcb}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l116 lab=vdd}
T {light load on dynamic node a} 2040 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MNP1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l117 lab=pcb}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l118 lab=a}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l120 lab=vss}
T {light load on dynamic node a} 2540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MPP2 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l122 lab=pcb}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l123 lab=pc}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l124 lab=vdd}
T {drives five flop clocks} 3040 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1500 0 0 {name=MNP2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1470 0 0 {name=l125 lab=pc}
C {devices/lab_pin.sym} 3480 1500 0 0 {name=l126 lab=pcb}
C {devices/lab_pin.sym} 3520 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3520 1500 0 0 {name=l128 lab=vss}
T {drives five flop clocks} 3540 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 2150 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2150 0 0 {name=l129 lab=s2}
C {devices/lab_pin.sym} 240 2150 0 0 {name=l130 lab=d0}
T {johnson feedback} 140 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 2150 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 2130 0 0 {name=l131 lab=pc}
C {devices/lab_pin.sym} 610 2150 0 0 {name=l132 lab=d0}
C {devices/lab_pin.sym} 610 2170 0 0 {name=l133 lab=rstn}
C {devices/lab_pin.sym} 790 2130 0 0 {name=l134 lab=s0}
T {program counter bit 0} 640 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 2150 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 2130 0 0 {name=l135 lab=pc}
C {devices/lab_pin.sym} 1110 2150 0 0 {name=l136 lab=s0}
C {devices/lab_pin.sym} 1110 2170 0 0 {name=l137 lab=rstn}
C {devices/lab_pin.sym} 1290 2130 0 0 {name=l138 lab=s1}
T {program counter bit 1} 1140 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 1700 2150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 2110 0 0 {name=l139 lab=s0}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l140 lab=s2}
C {devices/lab_pin.sym} 1620 2190 0 0 {name=l141 lab=s1}
C {devices/lab_pin.sym} 1780 2150 0 0 {name=l142 lab=d2}
T {clears the illegal states 010 and 101} 1640 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2200 2150 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2110 2130 0 0 {name=l143 lab=pc}
C {devices/lab_pin.sym} 2110 2150 0 0 {name=l144 lab=d2}
C {devices/lab_pin.sym} 2110 2170 0 0 {name=l145 lab=rstn}
C {devices/lab_pin.sym} 2290 2130 0 0 {name=l146 lab=s2}
T {program counter bit 2} 2140 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 2700 2150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2640 2130 0 0 {name=l147 lab=s1}
C {devices/lab_pin.sym} 2640 2170 0 0 {name=l148 lab=s2}
C {devices/lab_pin.sym} 2760 2150 0 0 {name=l149 lab=t1}
T {next state first, ratio 1} 2640 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 3200 2150 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 2130 0 0 {name=l150 lab=s0}
C {devices/lab_pin.sym} 3140 2170 0 0 {name=l151 lab=s1}
C {devices/lab_pin.sym} 3260 2150 0 0 {name=l152 lab=t2}
T {next state in first two, ratio 2} 3140 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3700 2150 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3660 2150 0 0 {name=l153 lab=s1}
C {devices/lab_pin.sym} 3740 2150 0 0 {name=l154 lab=t3}
T {next state in first three, ratio 3} 3640 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 200 2650 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 2630 0 0 {name=l155 lab=s1}
C {devices/lab_pin.sym} 140 2670 0 0 {name=l156 lab=s2}
C {devices/lab_pin.sym} 260 2650 0 0 {name=l157 lab=t4}
T {next state in first four, ratio 4} 140 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/mux4_1.sym} 700 2650 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 2590 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 660 2630 0 0 {name=l159 lab=t1}
C {devices/lab_pin.sym} 660 2670 0 0 {name=l160 lab=t2}
C {devices/lab_pin.sym} 660 2710 0 0 {name=l161 lab=t3}
C {devices/lab_pin.sym} 660 2750 0 0 {name=l162 lab=r0}
C {devices/lab_pin.sym} 660 2780 0 0 {name=l163 lab=r1}
C {devices/lab_pin.sym} 740 2650 0 0 {name=l164 lab=t5}
T {ratio select} 640 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1200 2650 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1120 2610 0 0 {name=l165 lab=r2}
C {devices/lab_pin.sym} 1120 2650 0 0 {name=l166 lab=t4}
C {devices/lab_pin.sym} 1120 2690 0 0 {name=l167 lab=t5}
C {devices/lab_pin.sym} 1280 2650 0 0 {name=l168 lab=mcnext}
T {ratio 4 term} 1140 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1700 2650 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 2630 0 0 {name=l169 lab=pc}
C {devices/lab_pin.sym} 1610 2650 0 0 {name=l170 lab=mcnext}
C {devices/lab_pin.sym} 1610 2670 0 0 {name=l171 lab=rstn}
C {devices/lab_pin.sym} 1790 2630 0 0 {name=l172 lab=mc}
T {registered modulus control} 1640 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2200 2650 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2160 2650 0 0 {name=l173 lab=s2}
C {devices/lab_pin.sym} 2240 2650 0 0 {name=l174 lab=fb}
T {fb to pfd} 2140 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2500 0 0 {name=C1 value=2f}
C {devices/lab_pin.sym} 2500 2470 0 0 {name=l175 lab=clk}
C {devices/lab_pin.sym} 2500 2530 0 0 {name=l176 lab=vss}
T {wire estimate} 2520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2500 0 0 {name=C2 value=1f}
C {devices/lab_pin.sym} 3000 2470 0 0 {name=l177 lab=clkb}
C {devices/lab_pin.sym} 3000 2530 0 0 {name=l178 lab=vss}
T {wire estimate} 3020 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 2500 0 0 {name=C3 value=6f}
C {devices/lab_pin.sym} 3500 2470 0 0 {name=l179 lab=ck}
C {devices/lab_pin.sym} 3500 2530 0 0 {name=l180 lab=vss}
T {wire estimate} 3520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=C4 value=2f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l181 lab=a}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l182 lab=vss}
T {wire estimate} 20 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 3000 0 0 {name=C5 value=2f}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l183 lab=q2}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l184 lab=vss}
T {wire estimate} 520 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 3000 0 0 {name=C6 value=3f}
C {devices/lab_pin.sym} 1000 2970 0 0 {name=l185 lab=mc}
C {devices/lab_pin.sym} 1000 3030 0 0 {name=l186 lab=vss}
T {wire estimate} 1020 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 3000 0 0 {name=C7 value=4f}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l187 lab=pc}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l188 lab=vss}
T {wire estimate} 1520 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 3000 0 0 {name=C8 value=4f}
C {devices/lab_pin.sym} 2000 2970 0 0 {name=l189 lab=fb}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l190 lab=vss}
T {wire estimate} 2020 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 3000 0 0 {name=C9 value=1f}
C {devices/lab_pin.sym} 2500 2970 0 0 {name=l191 lab=s0}
C {devices/lab_pin.sym} 2500 3030 0 0 {name=l192 lab=vss}
T {wire estimate} 2520 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 3000 0 0 {name=C10 value=2f}
C {devices/lab_pin.sym} 3000 2970 0 0 {name=l193 lab=s1}
C {devices/lab_pin.sym} 3000 3030 0 0 {name=l194 lab=vss}
T {wire estimate} 3020 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 3000 0 0 {name=C11 value=2f}
C {devices/lab_pin.sym} 3500 2970 0 0 {name=l195 lab=s2}
C {devices/lab_pin.sym} 3500 3030 0 0 {name=l196 lab=vss}
T {wire estimate} 3520 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3500 0 0 {name=C12 value=1f}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l197 lab=t5}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l198 lab=vss}
T {wire estimate} 20 3500 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 3500 0 0 {name=C13 value=1f}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l199 lab=mcnext}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l200 lab=vss}
T {wire estimate} 520 3500 0 0 0.2 0.2 {}
