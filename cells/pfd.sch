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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPU1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=qu}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=qun}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=vdd}
T {first of two inversions, wide for timing match} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNU1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l20 lab=qun}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l21 lab=qu}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l23 lab=vss}
T {first of two inversions, wide for timing match} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPU2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l25 lab=qun}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l27 lab=vdd}
T {drives the pump switch gate, wide for timing match} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNU2 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l28 lab=up}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l29 lab=qun}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l31 lab=vss}
T {drives the pump switch gate, wide for timing match} 3540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNU3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l32 lab=qut}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 lab=qu}
C {devices/lab_pin.sym} 20 500 0 0 {name=l35 lab=vss}
T {always-on gate matches one inversion, wide for timing match} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPU3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l36 lab=qu}
C {devices/lab_pin.sym} 480 500 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 520 530 0 0 {name=l38 lab=qut}
C {devices/lab_pin.sym} 520 500 0 0 {name=l39 lab=vdd}
T {always-on gate matches one inversion, wide for timing match} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPU4 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=qut}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l42 lab=upb}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l43 lab=vdd}
T {drives the pump switch gate, wide for timing match} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNU4 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l44 lab=upb}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l45 lab=qut}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l47 lab=vss}
T {drives the pump switch gate, wide for timing match} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MPD1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l49 lab=qd}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l50 lab=qdn}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l51 lab=vdd}
T {first of two inversions, wide for timing match} 2040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MND1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l52 lab=qdn}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l53 lab=qd}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l55 lab=vss}
T {first of two inversions, wide for timing match} 2540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MPD2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l57 lab=qdn}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l59 lab=vdd}
T {drives the pump switch gate, wide for timing match} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MND2 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 0 {name=l60 lab=dn}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l61 lab=qdn}
C {devices/lab_pin.sym} 3520 530 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3520 500 0 0 {name=l63 lab=vss}
T {drives the pump switch gate, wide for timing match} 3540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MND3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l64 lab=qdt}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l66 lab=qd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l67 lab=vss}
T {always-on gate matches one inversion, wide for timing match} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPD3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l68 lab=qd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l70 lab=qdt}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l71 lab=vdd}
T {always-on gate matches one inversion, wide for timing match} 540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPD4 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l73 lab=qdt}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l75 lab=vdd}
T {drives the pump switch gate, wide for timing match} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MND4 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l76 lab=dnb}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l77 lab=qdt}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l79 lab=vss}
T {drives the pump switch gate, wide for timing match} 1540 990 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MFU1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l300 lab=mbu}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l301 lab=ckbu}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l302 lab=xau}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l303 lab=vss}
T {master sets while the clock is low, off the timing path} 40 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3500 0 0 {name=MFU2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3470 0 0 {name=l304 lab=mbu}
C {devices/lab_pin.sym} 480 3500 0 0 {name=l305 lab=mu}
C {devices/lab_pin.sym} 520 3530 0 0 {name=l306 lab=xbu}
C {devices/lab_pin.sym} 520 3500 0 0 {name=l307 lab=vss}
T {master holds while the clock is high} 540 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3500 0 0 {name=MFU3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3470 0 0 {name=l308 lab=xbu}
C {devices/lab_pin.sym} 980 3500 0 0 {name=l309 lab=ref}
C {devices/lab_pin.sym} 1020 3530 0 0 {name=l310 lab=xau}
C {devices/lab_pin.sym} 1020 3500 0 0 {name=l311 lab=vss}
T {master holds while the clock is high} 1040 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3500 0 0 {name=MFU4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3470 0 0 {name=l312 lab=xau}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l313 lab=rb}
C {devices/lab_pin.sym} 1520 3530 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1520 3500 0 0 {name=l315 lab=vss}
T {reset opens the master pull-down} 1540 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3500 0 0 {name=MFU5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3470 0 0 {name=l316 lab=mbu}
C {devices/lab_pin.sym} 1980 3500 0 0 {name=l317 lab=rb}
C {devices/lab_pin.sym} 2020 3530 0 0 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 2020 3500 0 0 {name=l319 lab=vdd}
T {reset clears the master} 2040 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3500 0 0 {name=MFU6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3470 0 0 {name=l320 lab=xcu}
C {devices/lab_pin.sym} 2480 3500 0 0 {name=l321 lab=mu}
C {devices/lab_pin.sym} 2520 3530 0 0 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 2520 3500 0 0 {name=l323 lab=vdd}
T {master keeper, weak} 2540 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3500 0 0 {name=MFU7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3470 0 0 {name=l324 lab=mbu}
C {devices/lab_pin.sym} 2980 3500 0 0 {name=l325 lab=ckbu}
C {devices/lab_pin.sym} 3020 3530 0 0 {name=l326 lab=xcu}
C {devices/lab_pin.sym} 3020 3500 0 0 {name=l327 lab=vdd}
T {master keeper, weak} 3040 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3500 0 0 {name=MFU8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 3470 0 0 {name=l328 lab=mu}
C {devices/lab_pin.sym} 3480 3500 0 0 {name=l329 lab=mbu}
C {devices/lab_pin.sym} 3520 3530 0 0 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 3520 3500 0 0 {name=l331 lab=vdd}
T {master output, settles within the low half} 3540 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MFU9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l332 lab=mu}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l333 lab=mbu}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l335 lab=vss}
T {master output, settles within the low half} 40 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4000 0 0 {name=MFU10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3970 0 0 {name=l336 lab=ckbu}
C {devices/lab_pin.sym} 480 4000 0 0 {name=l337 lab=ref}
C {devices/lab_pin.sym} 520 4030 0 0 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 520 4000 0 0 {name=l339 lab=vdd}
T {clock inverse for the master only} 540 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=MFU11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3970 0 0 {name=l340 lab=ckbu}
C {devices/lab_pin.sym} 980 4000 0 0 {name=l341 lab=ref}
C {devices/lab_pin.sym} 1020 4030 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 1020 4000 0 0 {name=l343 lab=vss}
T {clock inverse for the master only} 1040 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=MSU1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3970 0 0 {name=l344 lab=qbu}
C {devices/lab_pin.sym} 1480 4000 0 0 {name=l345 lab=ref}
C {devices/lab_pin.sym} 1520 4030 0 0 {name=l346 lab=yau}
C {devices/lab_pin.sym} 1520 4000 0 0 {name=l347 lab=vss}
T {clock edge sets q, w = 2u for matching} 1540 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4000 0 0 {name=MSU2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3970 0 0 {name=l348 lab=yau}
C {devices/lab_pin.sym} 1980 4000 0 0 {name=l349 lab=mu}
C {devices/lab_pin.sym} 2020 4030 0 0 {name=l350 lab=ybu}
C {devices/lab_pin.sym} 2020 4000 0 0 {name=l351 lab=vss}
T {in the set path, w = 2u for matching} 2040 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 4000 0 0 {name=MSU3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3970 0 0 {name=l352 lab=qbu}
C {devices/lab_pin.sym} 2480 4000 0 0 {name=l353 lab=qu}
C {devices/lab_pin.sym} 2520 4030 0 0 {name=l354 lab=ybu}
C {devices/lab_pin.sym} 2520 4000 0 0 {name=l355 lab=vss}
T {holds q high, off the timing path} 2540 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4000 0 0 {name=MSU4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3970 0 0 {name=l356 lab=ybu}
C {devices/lab_pin.sym} 2980 4000 0 0 {name=l357 lab=rb}
C {devices/lab_pin.sym} 3020 4030 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 3020 4000 0 0 {name=l359 lab=vss}
T {in the set path, w = 2u for matching} 3040 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 4000 0 0 {name=MSU5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 3970 0 0 {name=l360 lab=qbu}
C {devices/lab_pin.sym} 3480 4000 0 0 {name=l361 lab=rb}
C {devices/lab_pin.sym} 3520 4030 0 0 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 3520 4000 0 0 {name=l363 lab=vdd}
T {reset edge clears q, w = 2u for matching} 3540 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=MSU6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l364 lab=ycu}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l365 lab=ref}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l367 lab=vdd}
T {holds q low, gives way at the clock edge} 40 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4500 0 0 {name=MSU7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4470 0 0 {name=l368 lab=ycu}
C {devices/lab_pin.sym} 480 4500 0 0 {name=l369 lab=mu}
C {devices/lab_pin.sym} 520 4530 0 0 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 520 4500 0 0 {name=l371 lab=vdd}
T {holds q low after reset with the clock high} 540 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4500 0 0 {name=MSU8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4470 0 0 {name=l372 lab=qbu}
C {devices/lab_pin.sym} 980 4500 0 0 {name=l373 lab=qu}
C {devices/lab_pin.sym} 1020 4530 0 0 {name=l374 lab=ycu}
C {devices/lab_pin.sym} 1020 4500 0 0 {name=l375 lab=vdd}
T {holds q low} 1040 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 4500 0 0 {name=MSU9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 4470 0 0 {name=l376 lab=qu}
C {devices/lab_pin.sym} 1480 4500 0 0 {name=l377 lab=qbu}
C {devices/lab_pin.sym} 1520 4530 0 0 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 1520 4500 0 0 {name=l379 lab=vdd}
T {output, twice the n width for equal edges} 1540 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4500 0 0 {name=MSU10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4470 0 0 {name=l380 lab=qu}
C {devices/lab_pin.sym} 1980 4500 0 0 {name=l381 lab=qbu}
C {devices/lab_pin.sym} 2020 4530 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 2020 4500 0 0 {name=l383 lab=vss}
T {output, w = 2u for matching} 2040 4490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5000 0 0 {name=MFD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4970 0 0 {name=l384 lab=mbd}
C {devices/lab_pin.sym} -20 5000 0 0 {name=l385 lab=ckbd}
C {devices/lab_pin.sym} 20 5030 0 0 {name=l386 lab=xad}
C {devices/lab_pin.sym} 20 5000 0 0 {name=l387 lab=vss}
T {master sets while the clock is low, off the timing path} 40 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 5000 0 0 {name=MFD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4970 0 0 {name=l388 lab=mbd}
C {devices/lab_pin.sym} 480 5000 0 0 {name=l389 lab=md}
C {devices/lab_pin.sym} 520 5030 0 0 {name=l390 lab=xbd}
C {devices/lab_pin.sym} 520 5000 0 0 {name=l391 lab=vss}
T {master holds while the clock is high} 540 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5000 0 0 {name=MFD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4970 0 0 {name=l392 lab=xbd}
C {devices/lab_pin.sym} 980 5000 0 0 {name=l393 lab=fb}
C {devices/lab_pin.sym} 1020 5030 0 0 {name=l394 lab=xad}
C {devices/lab_pin.sym} 1020 5000 0 0 {name=l395 lab=vss}
T {master holds while the clock is high} 1040 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5000 0 0 {name=MFD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 4970 0 0 {name=l396 lab=xad}
C {devices/lab_pin.sym} 1480 5000 0 0 {name=l397 lab=rb}
C {devices/lab_pin.sym} 1520 5030 0 0 {name=l398 lab=vss}
C {devices/lab_pin.sym} 1520 5000 0 0 {name=l399 lab=vss}
T {reset opens the master pull-down} 1540 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 5000 0 0 {name=MFD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4970 0 0 {name=l400 lab=mbd}
C {devices/lab_pin.sym} 1980 5000 0 0 {name=l401 lab=rb}
C {devices/lab_pin.sym} 2020 5030 0 0 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 2020 5000 0 0 {name=l403 lab=vdd}
T {reset clears the master} 2040 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 5000 0 0 {name=MFD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 4970 0 0 {name=l404 lab=xcd}
C {devices/lab_pin.sym} 2480 5000 0 0 {name=l405 lab=md}
C {devices/lab_pin.sym} 2520 5030 0 0 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 2520 5000 0 0 {name=l407 lab=vdd}
T {master keeper, weak} 2540 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 5000 0 0 {name=MFD7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 4970 0 0 {name=l408 lab=mbd}
C {devices/lab_pin.sym} 2980 5000 0 0 {name=l409 lab=ckbd}
C {devices/lab_pin.sym} 3020 5030 0 0 {name=l410 lab=xcd}
C {devices/lab_pin.sym} 3020 5000 0 0 {name=l411 lab=vdd}
T {master keeper, weak} 3040 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 5000 0 0 {name=MFD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 4970 0 0 {name=l412 lab=md}
C {devices/lab_pin.sym} 3480 5000 0 0 {name=l413 lab=mbd}
C {devices/lab_pin.sym} 3520 5030 0 0 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 3520 5000 0 0 {name=l415 lab=vdd}
T {master output, settles within the low half} 3540 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5500 0 0 {name=MFD9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5470 0 0 {name=l416 lab=md}
C {devices/lab_pin.sym} -20 5500 0 0 {name=l417 lab=mbd}
C {devices/lab_pin.sym} 20 5530 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 20 5500 0 0 {name=l419 lab=vss}
T {master output, settles within the low half} 40 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 5500 0 0 {name=MFD10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 5470 0 0 {name=l420 lab=ckbd}
C {devices/lab_pin.sym} 480 5500 0 0 {name=l421 lab=fb}
C {devices/lab_pin.sym} 520 5530 0 0 {name=l422 lab=vdd}
C {devices/lab_pin.sym} 520 5500 0 0 {name=l423 lab=vdd}
T {clock inverse for the master only} 540 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5500 0 0 {name=MFD11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5470 0 0 {name=l424 lab=ckbd}
C {devices/lab_pin.sym} 980 5500 0 0 {name=l425 lab=fb}
C {devices/lab_pin.sym} 1020 5530 0 0 {name=l426 lab=vss}
C {devices/lab_pin.sym} 1020 5500 0 0 {name=l427 lab=vss}
T {clock inverse for the master only} 1040 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5500 0 0 {name=MSD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 5470 0 0 {name=l428 lab=qbd}
C {devices/lab_pin.sym} 1480 5500 0 0 {name=l429 lab=fb}
C {devices/lab_pin.sym} 1520 5530 0 0 {name=l430 lab=yad}
C {devices/lab_pin.sym} 1520 5500 0 0 {name=l431 lab=vss}
T {clock edge sets q, w = 2u for matching} 1540 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 5500 0 0 {name=MSD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5470 0 0 {name=l432 lab=yad}
C {devices/lab_pin.sym} 1980 5500 0 0 {name=l433 lab=md}
C {devices/lab_pin.sym} 2020 5530 0 0 {name=l434 lab=ybd}
C {devices/lab_pin.sym} 2020 5500 0 0 {name=l435 lab=vss}
T {in the set path, w = 2u for matching} 2040 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 5500 0 0 {name=MSD3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 5470 0 0 {name=l436 lab=qbd}
C {devices/lab_pin.sym} 2480 5500 0 0 {name=l437 lab=qd}
C {devices/lab_pin.sym} 2520 5530 0 0 {name=l438 lab=ybd}
C {devices/lab_pin.sym} 2520 5500 0 0 {name=l439 lab=vss}
T {holds q high, off the timing path} 2540 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 5500 0 0 {name=MSD4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 5470 0 0 {name=l440 lab=ybd}
C {devices/lab_pin.sym} 2980 5500 0 0 {name=l441 lab=rb}
C {devices/lab_pin.sym} 3020 5530 0 0 {name=l442 lab=vss}
C {devices/lab_pin.sym} 3020 5500 0 0 {name=l443 lab=vss}
T {in the set path, w = 2u for matching} 3040 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 5500 0 0 {name=MSD5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 5470 0 0 {name=l444 lab=qbd}
C {devices/lab_pin.sym} 3480 5500 0 0 {name=l445 lab=rb}
C {devices/lab_pin.sym} 3520 5530 0 0 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 3520 5500 0 0 {name=l447 lab=vdd}
T {reset edge clears q, w = 2u for matching} 3540 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=MSD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 0 0 {name=l448 lab=ycd}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l449 lab=fb}
C {devices/lab_pin.sym} 20 6030 0 0 {name=l450 lab=vdd}
C {devices/lab_pin.sym} 20 6000 0 0 {name=l451 lab=vdd}
T {holds q low, gives way at the clock edge} 40 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 6000 0 0 {name=MSD7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 5970 0 0 {name=l452 lab=ycd}
C {devices/lab_pin.sym} 480 6000 0 0 {name=l453 lab=md}
C {devices/lab_pin.sym} 520 6030 0 0 {name=l454 lab=vdd}
C {devices/lab_pin.sym} 520 6000 0 0 {name=l455 lab=vdd}
T {holds q low after reset with the clock high} 540 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6000 0 0 {name=MSD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5970 0 0 {name=l456 lab=qbd}
C {devices/lab_pin.sym} 980 6000 0 0 {name=l457 lab=qd}
C {devices/lab_pin.sym} 1020 6030 0 0 {name=l458 lab=ycd}
C {devices/lab_pin.sym} 1020 6000 0 0 {name=l459 lab=vdd}
T {holds q low} 1040 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 6000 0 0 {name=MSD9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 5970 0 0 {name=l460 lab=qd}
C {devices/lab_pin.sym} 1480 6000 0 0 {name=l461 lab=qbd}
C {devices/lab_pin.sym} 1520 6030 0 0 {name=l462 lab=vdd}
C {devices/lab_pin.sym} 1520 6000 0 0 {name=l463 lab=vdd}
T {output, twice the n width for equal edges} 1540 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 6000 0 0 {name=MSD10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5970 0 0 {name=l464 lab=qd}
C {devices/lab_pin.sym} 1980 6000 0 0 {name=l465 lab=qbd}
C {devices/lab_pin.sym} 2020 6030 0 0 {name=l466 lab=vss}
C {devices/lab_pin.sym} 2020 6000 0 0 {name=l467 lab=vss}
T {output, w = 2u for matching} 2040 5990 0 0 0.2 0.2 {}
