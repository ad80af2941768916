v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=15.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rmid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {two halves of 11k in series} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1 L=15.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=rmid}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=vz}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {w = 1u, as the vtoi degeneration, so gm and r track} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=vz}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
T {m3-m4, lower half of a stack} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vz}
T {m4-m5, upper half of a stack} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=vz}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
T {m3-m4, lower half of a stack} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 0 0 0 {name=C4 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=vz}
T {m4-m5, upper half of a stack} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 lab=vz}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 lab=vss}
T {m3-m4, lower half of a stack} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 0 0 0 {name=C6 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l18 lab=vz}
T {m4-m5, upper half of a stack} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C7 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=vz}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=vss}
T {m3-m4, lower half of a stack} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 220 0 0 {name=C8 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 200 250 0 0 {name=l22 lab=vz}
T {m4-m5, upper half of a stack} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 220 0 0 {name=C9 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 190 0 0 {name=l23 lab=vz}
C {devices/lab_pin.sym} 400 250 0 0 {name=l24 lab=vss}
T {m3-m4, lower half of a stack} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 220 0 0 {name=C10 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 600 250 0 0 {name=l26 lab=vz}
T {m4-m5, upper half of a stack} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 220 0 0 {name=C11 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l27 lab=vz}
C {devices/lab_pin.sym} 800 250 0 0 {name=l28 lab=vss}
T {m3-m4, lower half of a stack} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 220 0 0 {name=C12 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l30 lab=vz}
T {m4-m5, upper half of a stack} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 220 0 0 {name=C13 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l31 lab=vz}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l32 lab=vss}
T {m3-m4, lower half of a stack} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 220 0 0 {name=C14 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l34 lab=vz}
T {m4-m5, upper half of a stack} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C15 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l35 lab=vz}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 lab=vss}
T {m3-m4, lower half of a stack} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 440 0 0 {name=C16 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 410 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 200 470 0 0 {name=l38 lab=vz}
T {m4-m5, upper half of a stack} 240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 440 0 0 {name=C17 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 410 0 0 {name=l39 lab=vz}
C {devices/lab_pin.sym} 400 470 0 0 {name=l40 lab=vss}
T {m3-m4, lower half of a stack} 440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 440 0 0 {name=C18 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 600 470 0 0 {name=l42 lab=vz}
T {m4-m5, upper half of a stack} 640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 440 0 0 {name=C19 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 410 0 0 {name=l43 lab=vz}
C {devices/lab_pin.sym} 800 470 0 0 {name=l44 lab=vss}
T {m3-m4, lower half of a stack} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 440 0 0 {name=C20 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l46 lab=vz}
T {m4-m5, upper half of a stack} 1040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 440 0 0 {name=C21 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l47 lab=vz}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l48 lab=vss}
T {m3-m4, lower half of a stack} 1240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 440 0 0 {name=C22 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l50 lab=vz}
T {m4-m5, upper half of a stack} 1440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C23 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l51 lab=vz}
C {devices/lab_pin.sym} 0 690 0 0 {name=l52 lab=vss}
T {m3-m4, lower half of a stack} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 660 0 0 {name=C24 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 630 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 200 690 0 0 {name=l54 lab=vz}
T {m4-m5, upper half of a stack} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 660 0 0 {name=C25 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 630 0 0 {name=l55 lab=vz}
C {devices/lab_pin.sym} 400 690 0 0 {name=l56 lab=vss}
T {m3-m4, lower half of a stack} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 660 0 0 {name=C26 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 600 690 0 0 {name=l58 lab=vz}
T {m4-m5, upper half of a stack} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 660 0 0 {name=C27 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 0 {name=l59 lab=vz}
C {devices/lab_pin.sym} 800 690 0 0 {name=l60 lab=vss}
T {m3-m4, lower half of a stack} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 660 0 0 {name=C28 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l62 lab=vz}
T {m4-m5, upper half of a stack} 1040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 660 0 0 {name=C29 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l63 lab=vz}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l64 lab=vss}
T {m3-m4, lower half of a stack} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 660 0 0 {name=C30 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l66 lab=vz}
T {m4-m5, upper half of a stack} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C31 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l67 lab=vz}
C {devices/lab_pin.sym} 0 910 0 0 {name=l68 lab=vss}
T {m3-m4, lower half of a stack} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 880 0 0 {name=C32 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 850 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 200 910 0 0 {name=l70 lab=vz}
T {m4-m5, upper half of a stack} 240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 880 0 0 {name=C33 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 850 0 0 {name=l71 lab=vz}
C {devices/lab_pin.sym} 400 910 0 0 {name=l72 lab=vss}
T {m3-m4, lower half of a stack} 440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 880 0 0 {name=C34 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 850 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 600 910 0 0 {name=l74 lab=vz}
T {m4-m5, upper half of a stack} 640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 880 0 0 {name=C35 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 850 0 0 {name=l75 lab=vz}
C {devices/lab_pin.sym} 800 910 0 0 {name=l76 lab=vss}
T {m3-m4, lower half of a stack} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 880 0 0 {name=C36 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l78 lab=vz}
T {m4-m5, upper half of a stack} 1040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 880 0 0 {name=C37 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l79 lab=vz}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l80 lab=vss}
T {m3-m4, lower half of a stack} 1240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 880 0 0 {name=C38 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1400 910 0 0 {name=l82 lab=vz}
T {m4-m5, upper half of a stack} 1440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C39 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l83 lab=vz}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l84 lab=vss}
T {m3-m4, lower half of a stack} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 1100 0 0 {name=C40 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l86 lab=vz}
T {m4-m5, upper half of a stack} 240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C41 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l87 lab=vz}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l88 lab=vss}
T {m3-m4, lower half of a stack} 440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 1100 0 0 {name=C42 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l90 lab=vz}
T {m4-m5, upper half of a stack} 640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=C43 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l91 lab=vz}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l92 lab=vss}
T {m3-m4, lower half of a stack} 840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 1100 0 0 {name=C44 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l94 lab=vz}
T {m4-m5, upper half of a stack} 1040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=C45 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l95 lab=vz}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l96 lab=vss}
T {m3-m4, lower half of a stack} 1240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 1100 0 0 {name=C46 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l98 lab=vz}
T {m4-m5, upper half of a stack} 1440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C47 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l99 lab=vz}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l100 lab=vss}
T {m3-m4, lower half of a stack} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 1320 0 0 {name=C48 model=cap_mim_m3_2 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1290 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 200 1350 0 0 {name=l102 lab=vz}
T {m4-m5, upper half of a stack} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1320 0 0 {name=C49 model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1290 0 0 {name=l103 lab=vctrl}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l104 lab=vss}
T {c2, lower half} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 1320 0 0 {name=C50 model=cap_mim_m3_2 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l106 lab=vctrl}
T {c2, upper half} 640 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1320 0 0 {name=C51 value=20f}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l107 lab=vz}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l108 lab=vss}
T {wire estimate} 840 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1320 0 0 {name=C52 value=10f}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l109 lab=vctrl}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l110 lab=vss}
T {wire estimate} 1040 1250 0 0 0.2 0.2 {}
