v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=rstn}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=up}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=wide}
C {sky130_stdcells/dfrtp_1.sym} 200 150 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 130 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 110 150 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 110 170 0 0 {name=l3 lab=rb}
C {devices/lab_pin.sym} 290 130 0 0 {name=l4 lab=qu}
T {up flop, d tied high} 140 190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 150 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 130 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 610 150 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 610 170 0 0 {name=l7 lab=rb}
C {devices/lab_pin.sym} 790 130 0 0 {name=l8 lab=qd}
T {down flop, d tied high} 640 190 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_1.sym} 1200 150 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1120 110 0 0 {name=l9 lab=qu}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l10 lab=qd}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l11 lab=rstn}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l12 lab=rbq}
T {both high or rstn low resets} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=0.35 L=6.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 lab=rbq}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 lab=rb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=vss}
T {7.1k poly rc stretches the reset pulse, holds at ff} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPU1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=qu}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=qun}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=vdd}
T {first of two inversions} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l20 lab=qun}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l21 lab=qu}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l23 lab=vss}
T {first of two inversions} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPU2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l25 lab=qun}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l27 lab=vdd}
T {drives the pump switch gate} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNU2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l28 lab=up}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l29 lab=qun}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l31 lab=vss}
T {drives the pump switch gate} 3540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNU3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l32 lab=qut}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=qu}
C {devices/lab_pin.sym} 20 500 0 0 {name=l35 lab=vss}
T {always-on gate matches one inversion} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPU3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l36 lab=qu}
C {devices/lab_pin.sym} 480 500 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 520 530 0 0 {name=l38 lab=qut}
C {devices/lab_pin.sym} 520 500 0 0 {name=l39 lab=vdd}
T {always-on gate matches one inversion} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPU4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=qut}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l42 lab=upb}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l43 lab=vdd}
T {drives the pump switch gate} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNU4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l44 lab=upb}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l45 lab=qut}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l47 lab=vss}
T {drives the pump switch gate} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MPD1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l49 lab=qd}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l50 lab=qdn}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l51 lab=vdd}
T {first of two inversions} 2040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l52 lab=qdn}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l53 lab=qd}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l55 lab=vss}
T {first of two inversions} 2540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MPD2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l57 lab=qdn}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l59 lab=vdd}
T {drives the pump switch gate} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MND2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l60 lab=dn}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l61 lab=qdn}
C {devices/lab_pin.sym} 3520 530 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l63 lab=vss}
T {drives the pump switch gate} 3540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l64 lab=qdt}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l66 lab=qd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l67 lab=vss}
T {always-on gate matches one inversion} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPD3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l68 lab=qd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l70 lab=qdt}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l71 lab=vdd}
T {always-on gate matches one inversion} 540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPD4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l73 lab=qdt}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l75 lab=vdd}
T {drives the pump switch gate} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MND4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l76 lab=dnb}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l77 lab=qdt}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l79 lab=vss}
T {drives the pump switch gate} 1540 990 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 2200 1150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2140 1130 0 0 {name=l80 lab=qd}
C {devices/lab_pin.sym} 2140 1170 0 0 {name=l81 lab=qu}
C {devices/lab_pin.sym} 2260 1150 0 0 {name=l82 lab=drv}
T {low for the phase difference, drives the rc; qd on A evens the two sides} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1000 0 0 {name=R2 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 970 0 0 {name=l91 lab=drv}
C {devices/lab_pin.sym} 3500 1030 0 0 {name=l92 lab=slow}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l93 lab=vss}
T {20k with the gate capacitor sets the lock window near 0.4 ns} 3530 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNW3 L=1.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l95 lab=slow}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l97 lab=vss}
T {gate capacitor, spreads less than mim over corners} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=MPW2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l99 lab=trip}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l100 lab=late}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l101 lab=vdd}
T {fully driven, charges late within the reset pulse} 540 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 1650 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l102 lab=qu}
C {devices/lab_pin.sym} 1140 1670 0 0 {name=l103 lab=qd}
C {devices/lab_pin.sym} 1260 1650 0 0 {name=l104 lab=none}
T {rises when the pair has ended} 1140 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1700 1650 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1660 1650 0 0 {name=l105 lab=none}
C {devices/lab_pin.sym} 1740 1650 0 0 {name=l106 lab=clear}
T {clears late after the capture, for hold} 1640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNW2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l107 lab=late}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l108 lab=clear}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l110 lab=vss}
T {clears late between pairs} 2040 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2700 1650 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2610 1640 0 0 {name=l111 lab=none}
C {devices/lab_pin.sym} 2610 1660 0 0 {name=l112 lab=late}
C {devices/lab_pin.sym} 2790 1640 0 0 {name=l113 lab=early}
T {capture at the end of every pair} 2640 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 3200 1650 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 1630 0 0 {name=l114 lab=early}
C {devices/lab_pin.sym} 3140 1670 0 0 {name=l115 lab=late}
C {devices/lab_pin.sym} 3260 1650 0 0 {name=l116 lab=open}
T {a pair still open at the falling ref edge counts} 3140 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 3700 1650 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3660 1650 0 0 {name=l117 lab=ref}
C {devices/lab_pin.sym} 3740 1650 0 0 {name=l118 lab=refb}
T {falling edge of ref} 3640 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 200 2150 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2150 0 0 {name=l119 lab=fb}
C {devices/lab_pin.sym} 240 2150 0 0 {name=l120 lab=fbdummy}
T {matches the ref input load} 140 2190 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 700 2150 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 2130 0 0 {name=l121 lab=refb}
C {devices/lab_pin.sym} 610 2150 0 0 {name=l122 lab=open}
C {devices/lab_pin.sym} 610 2170 0 0 {name=l123 lab=rstn}
C {devices/lab_pin.sym} 790 2130 0 0 {name=l124 lab=wide}
T {wide held high in reset} 640 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1000 0 0 {name=MPW3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l158 lab=slow}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l159 lab=cross}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l160 lab=vdd}
T {lvt keeps overdrive at the trip at ss cold} 2540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1000 0 0 {name=MNW4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l161 lab=cross}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l162 lab=slow}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l164 lab=vss}
T {narrow, trips near 0.54 vdd and higher at ss, against the high resistor there} 3040 990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 2150 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2150 0 0 {name=l165 lab=cross}
C {devices/lab_pin.sym} 1240 2150 0 0 {name=l166 lab=trip}
T {pulls the detector gate low} 1140 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2000 0 0 {name=C10 value=2f}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l125 lab=ref}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l126 lab=vss}
T {wire estimate} 1020 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2000 0 0 {name=C11 value=2f}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l127 lab=fb}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l128 lab=vss}
T {wire estimate} 1520 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2000 0 0 {name=C12 value=2f}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l129 lab=qu}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l130 lab=vss}
T {wire estimate} 2020 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2000 0 0 {name=C13 value=2f}
C {devices/lab_pin.sym} 2500 1970 0 0 {name=l131 lab=qd}
C {devices/lab_pin.sym} 2500 2030 0 0 {name=l132 lab=vss}
T {wire estimate} 2520 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2000 0 0 {name=C14 value=2f}
C {devices/lab_pin.sym} 3000 1970 0 0 {name=l133 lab=rb}
C {devices/lab_pin.sym} 3000 2030 0 0 {name=l134 lab=vss}
T {wire estimate} 3020 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 2000 0 0 {name=C15 value=2f}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l135 lab=up}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l136 lab=vss}
T {wire estimate} 3520 2000 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2500 0 0 {name=C16 value=2f}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l137 lab=upb}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l138 lab=vss}
T {wire estimate} 20 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2500 0 0 {name=C17 value=2f}
C {devices/lab_pin.sym} 500 2470 0 0 {name=l139 lab=dn}
C {devices/lab_pin.sym} 500 2530 0 0 {name=l140 lab=vss}
T {wire estimate} 520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2500 0 0 {name=C18 value=2f}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l141 lab=dnb}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l142 lab=vss}
T {wire estimate} 1020 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2500 0 0 {name=C19 value=1f}
C {devices/lab_pin.sym} 1500 2470 0 0 {name=l143 lab=drv}
C {devices/lab_pin.sym} 1500 2530 0 0 {name=l144 lab=vss}
T {wire estimate} 1520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2500 0 0 {name=C20 value=1f}
C {devices/lab_pin.sym} 2000 2470 0 0 {name=l145 lab=none}
C {devices/lab_pin.sym} 2000 2530 0 0 {name=l146 lab=vss}
T {wire estimate} 2020 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2500 0 0 {name=C21 value=1f}
C {devices/lab_pin.sym} 2500 2470 0 0 {name=l147 lab=late}
C {devices/lab_pin.sym} 2500 2530 0 0 {name=l148 lab=vss}
T {wire estimate} 2520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2500 0 0 {name=C22 value=1f}
C {devices/lab_pin.sym} 3000 2470 0 0 {name=l149 lab=slow}
C {devices/lab_pin.sym} 3000 2530 0 0 {name=l150 lab=vss}
T {wire estimate} 3020 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 2500 0 0 {name=C23 value=2f}
C {devices/lab_pin.sym} 3500 2470 0 0 {name=l151 lab=wide}
C {devices/lab_pin.sym} 3500 2530 0 0 {name=l152 lab=vss}
T {wire estimate} 3520 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=C24 value=1f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l153 lab=refb}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l154 lab=vss}
T {wire estimate} 20 3000 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 3000 0 0 {name=C25 value=1f}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l155 lab=fbdummy}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l156 lab=vss}
T {wire estimate} 520 3000 0 0 0.2 0.2 {}
