v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=icp}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=iring}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {wp = 2 wn for equal edges} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ron under 0.2 % of both dividers} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vreft1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=vreft1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 sig_type=std_logic lab=vreft2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 sig_type=std_logic lab=vreft2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 sig_type=std_logic lab=vreft3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R4 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l22 sig_type=std_logic lab=vreft3}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l23 sig_type=std_logic lab=vreft4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R5 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l25 sig_type=std_logic lab=vreft4}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l26 sig_type=std_logic lab=vreft5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R6 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l28 sig_type=std_logic lab=vreft5}
C {devices/lab_pin.sym} 0 290 0 0 {name=l29 sig_type=std_logic lab=vreft6}
C {devices/lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R7 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l31 sig_type=std_logic lab=vreft6}
C {devices/lab_pin.sym} 300 290 0 0 {name=l32 sig_type=std_logic lab=vreft7}
C {devices/lab_pin.sym} 280 260 0 0 {name=l33 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=R8 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l34 sig_type=std_logic lab=vreft7}
C {devices/lab_pin.sym} 600 290 0 0 {name=l35 sig_type=std_logic lab=vreft8}
C {devices/lab_pin.sym} 580 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=R9 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l37 sig_type=std_logic lab=vreft8}
C {devices/lab_pin.sym} 900 290 0 0 {name=l38 sig_type=std_logic lab=vreft9}
C {devices/lab_pin.sym} 880 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R10 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l40 sig_type=std_logic lab=vreft9}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=R11 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l43 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l44 sig_type=std_logic lab=vrefb1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=R12 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l46 sig_type=std_logic lab=vrefb1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l47 sig_type=std_logic lab=vrefb2}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R13 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l49 sig_type=std_logic lab=vrefb2}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l50 sig_type=std_logic lab=vrefb3}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l51 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R14 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l52 sig_type=std_logic lab=vrefb3}
C {devices/lab_pin.sym} 0 550 0 0 {name=l53 sig_type=std_logic lab=vrefb4}
C {devices/lab_pin.sym} -20 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=R15 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l55 sig_type=std_logic lab=vrefb4}
C {devices/lab_pin.sym} 300 550 0 0 {name=l56 sig_type=std_logic lab=vrefb5}
C {devices/lab_pin.sym} 280 520 0 0 {name=l57 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 520 0 0 {name=R16 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l58 sig_type=std_logic lab=vrefb5}
C {devices/lab_pin.sym} 600 550 0 0 {name=l59 sig_type=std_logic lab=vrefb6}
C {devices/lab_pin.sym} 580 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 520 0 0 {name=R17 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l61 sig_type=std_logic lab=vrefb6}
C {devices/lab_pin.sym} 900 550 0 0 {name=l62 sig_type=std_logic lab=vrefb7}
C {devices/lab_pin.sym} 880 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=R18 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l64 sig_type=std_logic lab=vrefb7}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l65 sig_type=std_logic lab=vrefb8}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 520 0 0 {name=R19 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l67 sig_type=std_logic lab=vrefb8}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l69 sig_type=std_logic lab=vss}
T {unit of the k = 9/19 divider} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R20 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l70 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l71 sig_type=std_logic lab=vmidt1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R21 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l73 sig_type=std_logic lab=vmidt1}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l74 sig_type=std_logic lab=vmidt2}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l75 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R22 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l76 sig_type=std_logic lab=vmidt2}
C {devices/lab_pin.sym} 0 810 0 0 {name=l77 sig_type=std_logic lab=vmidt3}
C {devices/lab_pin.sym} -20 780 0 0 {name=l78 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 780 0 0 {name=R23 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 750 0 0 {name=l79 sig_type=std_logic lab=vmidt3}
C {devices/lab_pin.sym} 300 810 0 0 {name=l80 sig_type=std_logic lab=vmidt4}
C {devices/lab_pin.sym} 280 780 0 0 {name=l81 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=R24 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 750 0 0 {name=l82 sig_type=std_logic lab=vmidt4}
C {devices/lab_pin.sym} 600 810 0 0 {name=l83 sig_type=std_logic lab=vmidt5}
C {devices/lab_pin.sym} 580 780 0 0 {name=l84 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 640 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 780 0 0 {name=R25 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l85 sig_type=std_logic lab=vmidt5}
C {devices/lab_pin.sym} 900 810 0 0 {name=l86 sig_type=std_logic lab=vmidt6}
C {devices/lab_pin.sym} 880 780 0 0 {name=l87 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 940 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R26 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l88 sig_type=std_logic lab=vmidt6}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l89 sig_type=std_logic lab=vmidt7}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1240 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 780 0 0 {name=R27 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l91 sig_type=std_logic lab=vmidt7}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l92 sig_type=std_logic lab=vmidt8}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l93 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1540 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R28 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l94 sig_type=std_logic lab=vmidt8}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l95 sig_type=std_logic lab=vmidt9}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l96 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=R29 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l97 sig_type=std_logic lab=vmidt9}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l98 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l99 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 2140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R30 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l100 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l101 sig_type=std_logic lab=vmidb1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l102 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1040 0 0 {name=R31 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l103 sig_type=std_logic lab=vmidb1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l104 sig_type=std_logic lab=vmidb2}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l105 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=R32 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l106 sig_type=std_logic lab=vmidb2}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l107 sig_type=std_logic lab=vmidb3}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1040 0 0 {name=R33 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l109 sig_type=std_logic lab=vmidb3}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l110 sig_type=std_logic lab=vmidb4}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l111 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=R34 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l112 sig_type=std_logic lab=vmidb4}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l113 sig_type=std_logic lab=vmidb5}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l114 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1040 0 0 {name=R35 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l115 sig_type=std_logic lab=vmidb5}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l116 sig_type=std_logic lab=vmidb6}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l117 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1040 0 0 {name=R36 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l118 sig_type=std_logic lab=vmidb6}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l119 sig_type=std_logic lab=vmidb7}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 1840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1040 0 0 {name=R37 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1010 0 0 {name=l121 sig_type=std_logic lab=vmidb7}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l122 sig_type=std_logic lab=vmidb8}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l123 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R38 W=1.41 L=14.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l124 sig_type=std_logic lab=vmidb8}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l126 sig_type=std_logic lab=vss}
T {vmid divider unit, 1.41 wide for a quarter of the thermal noise on vmid} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l127 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l128 sig_type=std_logic lab=vss}
T {with the divider, rc 0.1 us on vmid} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=R39 W=1 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l129 sig_type=std_logic lab=vr2}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l130 sig_type=std_logic lab=vr1}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l131 sig_type=std_logic lab=vss}
T {high_po share, 31.1k} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 1300 0 0 {name=R40 W=1 L=259 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l132 sig_type=std_logic lab=vr1}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l133 sig_type=std_logic lab=vss}
T {generic_po share, 13.2k: its steeper tc lifts the cold ring current, w = 1 for less spread} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 1300 0 0 {name=R41 W=1 L=259 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l135 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l136 sig_type=std_logic lab=vr4}
T {generic_po share, 13.2k} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MP3 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l138 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l139 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {4 units, k vdd / r} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MP4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l142 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l143 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {2 units to the nmos mirror} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MN2 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l146 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l147 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l149 sig_type=std_logic lab=vss}
T {2 units, l = 4u for flicker} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MN3 L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l150 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l151 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l153 sig_type=std_logic lab=vss}
T {icp = 10 units = 25 ua, 1.25x the first loop's for the two-path ring's wider gain spread at ss} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MN4 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l154 sig_type=std_logic lab=iring}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l155 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l157 sig_type=std_logic lab=vss}
T {vtoi reference, 16 units = 40 ua to slew its mirror gates} 340 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MN5 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l158 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l159 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l161 sig_type=std_logic lab=vss}
T {amplifier tail, 2 units} 640 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1560 0 0 {name=MN6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l162 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l163 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l164 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l165 sig_type=std_logic lab=vss}
T {lvt keeps the pair saturated at 0.81 v} 940 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=MN7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l166 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l167 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l168 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l169 sig_type=std_logic lab=vss}
T {matched pair} 1240 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1560 0 0 {name=MP5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l170 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l171 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l173 sig_type=std_logic lab=vdd}
T {unit density as mp3, no systematic offset} 1540 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MP6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l174 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l175 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {mirror load} 1840 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1560 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1590 0 0 {name=l179 sig_type=std_logic lab=vg}
T {dominant pole of the loop} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MP7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l180 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l181 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.2 ua} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MN8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l184 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l185 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l187 sig_type=std_logic lab=vss}
T {releases start-up once current flows} 340 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MN9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l188 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l189 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l191 sig_type=std_logic lab=vss}
T {pulls the core on from zero current} 640 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l192 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l193 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {core off} 940 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l196 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l197 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l199 sig_type=std_logic lab=vss}
T {mirrors off} 1240 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l200 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l201 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l203 sig_type=std_logic lab=vss}
T {start-up off} 1540 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1820 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l204 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1800 1850 0 0 {name=l205 sig_type=std_logic lab=vss}
T {wire estimate} 1840 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1820 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l206 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2100 1850 0 0 {name=l207 sig_type=std_logic lab=vss}
T {wire estimate} 2140 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2080 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l208 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l209 sig_type=std_logic lab=vss}
T {wire estimate} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 2080 0 0 {name=R42 W=1 L=259 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2050 0 0 {name=l210 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 1500 2110 0 0 {name=l211 sig_type=std_logic lab=vr2}
T {generic_po share, 13.2k} 1540 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1800 2080 0 0 {name=R43 W=1 L=259 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l212 sig_type=std_logic lab=vr4}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l213 sig_type=std_logic lab=vr3}
T {generic_po share, 13.2k} 1840 2020 0 0 0.2 0.2 {}
