v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=enr}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vmid}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=iref}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=vpg}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=vng}
C {devices/opin.sym} -400 -130 0 0 {name=p20 lab=vpf}
C {devices/opin.sym} -400 -100 0 0 {name=p21 lab=vnf}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=4 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {8 units, 40 ua; l = 4u for flicker and a lower gm/i} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {2.4 meg, near 2 khz with the mirror gates, far under the loop bandwidth} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 sig_type=std_logic lab=pgate}
T {filter cap to the source rail} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=4 W=108 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l18 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {12 units, 1.5 iref slews the tail gate at start-up} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=8 W=72 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {24 units, half of mn3; l = 8u for a lower gm/i} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l26 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2.4 meg, near 2 khz with the tail mirror gates} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l29 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 0 290 0 0 {name=l30 sig_type=std_logic lab=vss}
T {filter cap} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MN3 L=8 W=144 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 280 260 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {3 iref, mn5 stays on at the bottom of the window} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MN4 L=8 W=288 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 580 260 0 0 {name=l36 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {6 iref, mn6 stays on with mn13 at full current} 640 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 260 0 0 {name=MN5 L=0.9 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l40 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 920 290 0 0 {name=l41 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 920 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {native follower keeps vctrl 0.4 v in range} 940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 260 0 0 {name=MN6 L=0.9 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l44 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l45 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {width in the ratio of the tails, no offset at vmid} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=R3 W=8 L=138 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l47 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l48 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l49 sig_type=std_logic lab=vss}
T {rdeg, high_po like rbias: gm/i0 = rbias/(rdeg k vdd)} 1540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MP4 L=4 W=565 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l50 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l51 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {12 iref: 6 iref to mn6, 6 iref to the replicas} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MP5 L=1 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l54 sig_type=std_logic lab=xlow}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l56 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l57 sig_type=std_logic lab=fold}
T {bulk at source, gate at vss holds fold near 1.2 v} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN7 L=8 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l58 sig_type=std_logic lab=xlow}
C {devices/lab_pin.sym} -20 520 0 0 {name=l59 sig_type=std_logic lab=xlow}
C {devices/lab_pin.sym} 20 550 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l61 sig_type=std_logic lab=vss}
T {l = 8u for a lower gm/i, wide so that xlow stays under fold at ss} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MN8 L=8 W=320 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l62 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 280 520 0 0 {name=l63 sig_type=std_logic lab=xlow}
C {devices/lab_pin.sym} 320 550 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l65 sig_type=std_logic lab=vss}
T {1.25 x mn7, the replicas carry 1.25 x the fold current} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=MP6 L=1 W=33 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 0 {name=l66 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 580 520 0 0 {name=l67 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 620 490 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 520 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {header replica at 320 ua, its current sets the ring's relative noise} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=MP7 L=1 W=66 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 0 {name=l70 sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 880 520 0 0 {name=l71 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 920 490 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 520 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {twice mp6, for the footer replica's flicker} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MN9 L=1 W=19.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l74 sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l75 sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l77 sig_type=std_logic lab=vss}
T {footer replica, l matched to the ring footers} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l78 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {mirrors off, on the diode side so its leakage bypasses r1} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l82 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l83 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {ring headers off while held} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l86 sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l87 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l89 sig_type=std_logic lab=vss}
T {ring footers off while held} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l90 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} -20 780 0 0 {name=l91 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l93 sig_type=std_logic lab=vss}
T {tails off, on the diode side so its leakage bypasses r2} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MN24 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l94 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 280 780 0 0 {name=l95 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 320 810 0 0 {name=l96 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 320 780 0 0 {name=l97 sig_type=std_logic lab=vss}
T {mn8 to vpg, opened while held} 340 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 780 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 750 0 0 {name=l98 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 600 810 0 0 {name=l99 sig_type=std_logic lab=vss}
T {wire estimate} 640 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 780 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 750 0 0 {name=l100 sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 900 810 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate} 940 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 780 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l102 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l103 sig_type=std_logic lab=vss}
T {wire estimate} 1240 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 780 0 0 {name=MN13 L=0.9 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l105 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l106 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l107 sig_type=std_logic lab=vss}
T {one finger of mn6 at vmid: convex term for the top of the window} 1540 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R4 W=8 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l108 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l109 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {softens the turn-on of mn13, same poly as r3} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1040 0 0 {name=MN15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l119 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l120 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l121 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l122 sig_type=std_logic lab=vss}
T {shorts r1 while en is low and during start-up, native for its low junction leakage at 125 c} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 1040 0 0 {name=MN16 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l123 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l124 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l125 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l126 sig_type=std_logic lab=vss}
T {shorts r2 likewise, native and 2 um wide because a standard switch hardly conducts at ngate's 0.8 v at ss and -40 c} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=R5 W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l127 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l128 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l129 sig_type=std_logic lab=vss}
T {1.5 meg timer from en, high_po because xhigh_po has false dc solutions} 1240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1040 0 0 {name=C6 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l130 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l131 sig_type=std_logic lab=vss}
T {3.2 pf, bypass ends near 2.5 us} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l132 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l133 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l135 sig_type=std_logic lab=vss}
T {empties the timer while en is low} 1840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MP11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l136 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l137 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {long inverter, little current on the slow ramp, threshold near mid-rail} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l140 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l141 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l143 sig_type=std_logic lab=vss}
T {bypass off once the timer passes mid-rail} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l145 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l146 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {squares the slow bypass edge} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MN19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l148 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l149 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l151 sig_type=std_logic lab=vss}
T {minimum inverter} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MP13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l153 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l154 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {drives both switches} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MN20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l156 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l157 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l159 sig_type=std_logic lab=vss}
T {minimum inverter} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l200 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l201 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {hold unless both enables are high} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MP15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l204 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l205 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l208 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l209 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l210 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l211 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 640 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l212 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l213 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=MP16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l216 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l217 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {minimum inverter} 1240 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MN23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l220 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l221 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MP17 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l224 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l225 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {takes mn8's current while held, so that mn8 stays in saturation and xlow keeps its level for the release} 1840 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MF1 L=4 W=144 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l9001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l9002 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l9003 sig_type=std_logic lab=dnf}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l9004 sig_type=std_logic lab=vdd}
T {fixed path: 2x iref from the filtered pgate, the starving share that does not tune} 340 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MF2 L=1 W=7.58 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l9005 sig_type=std_logic lab=dnf}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l9006 sig_type=std_logic lab=dnf}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l9007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l9008 sig_type=std_logic lab=vss}
T {diode at the ring footers' 1u length, 1/7.5 of a fixed footer} 640 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1900 0 0 {name=RF1 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1930 0 0 {name=l9009 sig_type=std_logic lab=vnf}
C {devices/lab_pin.sym} 900 1870 0 0 {name=l9010 sig_type=std_logic lab=dnf}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l9011 sig_type=std_logic lab=vss}
T {2.4 meg with the footers' gates and mf5, under 3 khz, so only the fixed pair's own noise passes} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1900 0 0 {name=MF7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l9012 sig_type=std_logic lab=dnf}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l9013 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l9014 sig_type=std_logic lab=vnf}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l9015 sig_type=std_logic lab=vss}
T {bypass at start-up, native like mn16} 1240 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=MF5 L=20 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l9016 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l9017 sig_type=std_logic lab=vnf}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l9019 sig_type=std_logic lab=vss}
T {gate capacitor, about 20 pf in inversion} 1540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2300 0 0 {name=MF3 L=8 W=93.6 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l9020 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l9021 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 2330 0 0 {name=l9022 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l9023 sig_type=std_logic lab=vss}
T {fixed path: 1.3x mp3's current from the filtered ngate} 340 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2300 0 0 {name=MF4 L=1 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l9024 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l9025 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l9026 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l9027 sig_type=std_logic lab=vdd}
T {diode at the ring headers' 1u length, 1/7.5 of a fixed header} 640 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2300 0 0 {name=RF2 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l9028 sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l9029 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l9030 sig_type=std_logic lab=vss}
T {2.4 meg with the headers' gates and mf6, under 3 khz; the capacitor is to vdd, so vpf follows a supply step} 940 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2300 0 0 {name=MF8 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l9031 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l9032 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l9033 sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l9034 sig_type=std_logic lab=vss}
T {bypass at start-up} 1240 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2300 0 0 {name=MF6 L=20 W=110 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2270 0 0 {name=l9035 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l9036 sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 1520 2330 0 0 {name=l9037 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2300 0 0 {name=l9038 sig_type=std_logic lab=vdd}
T {gate capacitor to vdd, about 18 pf in inversion} 1540 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=MD15 L=0.5 W=0.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l9001 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l9002 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l9003 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l9004 sig_type=std_logic lab=vss}
T {dummy on the filtered side, turned on as the bypass turns off, so that the bypass's channel charge does not stay on the gate for the filter's 60 us; a standard device, since a shorted native one reads nan in .noise at ff, sized for half the switch's charge} 340 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MD16 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l9005 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l9006 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l9007 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l9008 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MDF7 L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 0 {name=l9009 sig_type=std_logic lab=vnf}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l9010 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 920 2730 0 0 {name=l9011 sig_type=std_logic lab=vnf}
C {devices/lab_pin.sym} 920 2700 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MDF8 L=0.5 W=0.74 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l9013 sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l9014 sig_type=std_logic lab=bypassb}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l9015 sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l9016 sig_type=std_logic lab=vss}
