v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=icp}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=vctrl}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=vmid}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=preset}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {minimum, static line} 40 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 lab=preset}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 lab=presetb}
T {minimum, static line} 300 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 520 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -20 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 460 20 0 0 {name=l6 lab=preset}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=pump}
T {pump runs when en and not preset} 560 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 780 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 -20 0 0 {name=l8 lab=enb}
C {devices/lab_pin.sym} 720 20 0 0 {name=l9 lab=presetb}
C {devices/lab_pin.sym} 840 0 0 0 {name=l10 lab=hold}
T {preset driver runs when en and preset} 820 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 0 0 0 {name=l11 lab=pump}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 lab=pumpb}
T {minimum, static line} 1080 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 0 0 0 {name=l13 lab=hold}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 lab=holdb}
T {minimum, static line} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l15 lab=icp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=icp}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vdd}
T {l = 2u for matching and flicker} 1600 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l19 lab=icp}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l22 lab=vdd}
T {pulls the mirror off when en is low} 1860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M3 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l24 lab=icp}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 0 {name=l26 lab=vdd}
T {1:1 copy into the nmos reference} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M4 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 240 240 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 280 270 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l30 lab=vss}
T {nmos reference diode, same l as sinks} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 500 240 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} 540 270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l34 lab=vss}
T {holds nb low when en is low} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=M6 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l35 lab=pse}
C {devices/lab_pin.sym} 760 240 0 0 {name=l36 lab=icp}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 240 0 0 {name=l38 lab=vdd}
T {icp 1:1, l = 2u} 820 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l39 lab=ps}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l40 lab=pumpb}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=pse}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l42 lab=vdd}
T {series enable, low drop} 1080 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 240 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l44 lab=gu}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=ps}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l46 lab=vdd}
T {lvt, small drop as on the dn side} 1340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 240 0 0 {name=M9 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l47 lab=dum}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l48 lab=gub}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l49 lab=ps}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l50 lab=vdd}
T {same as the vctrl switch} 1600 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 240 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 0 {name=l51 lab=vctrl}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l52 lab=don}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l53 lab=ns}
C {devices/lab_pin.sym} 1840 240 0 0 {name=l54 lab=vss}
T {lvt to pass 1.2 V at 1.71 V cold} 1860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l55 lab=dum}
C {devices/lab_pin.sym} -20 480 0 0 {name=l56 lab=doff}
C {devices/lab_pin.sym} 20 510 0 0 {name=l57 lab=ns}
C {devices/lab_pin.sym} 20 480 0 0 {name=l58 lab=vss}
T {same as the vctrl switch} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l59 lab=nse}
C {devices/lab_pin.sym} 240 480 0 0 {name=l60 lab=pump}
C {devices/lab_pin.sym} 280 510 0 0 {name=l61 lab=ns}
C {devices/lab_pin.sym} 280 480 0 0 {name=l62 lab=vss}
T {series enable, low drop} 300 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=M13 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l63 lab=nse}
C {devices/lab_pin.sym} 500 480 0 0 {name=l64 lab=nbias}
C {devices/lab_pin.sym} 540 510 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 540 480 0 0 {name=l66 lab=vss}
T {matched to m16 by the replica loop} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=M14 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 0 {name=l67 lab=pre}
C {devices/lab_pin.sym} 760 480 0 0 {name=l68 lab=icp}
C {devices/lab_pin.sym} 800 450 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 800 480 0 0 {name=l70 lab=vdd}
T {copy of the up source} 820 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l71 lab=pr}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l73 lab=pre}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l74 lab=vdd}
T {copy of the series enable} 1080 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 480 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l77 lab=pr}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l78 lab=vdd}
T {copy of the closed up switch} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 480 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l79 lab=x}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l81 lab=nr}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l82 lab=vss}
T {copy of the closed down switch} 1600 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 0 {name=l83 lab=nr}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 1840 510 0 0 {name=l85 lab=nre}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l86 lab=vss}
T {copy of the series enable} 1860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M19 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l87 lab=nre}
C {devices/lab_pin.sym} -20 720 0 0 {name=l88 lab=nbias}
C {devices/lab_pin.sym} 20 750 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l90 lab=vss}
T {copy of the down sink} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 720 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l91 lab=nbias}
C {devices/lab_pin.sym} 260 750 0 0 {name=l92 lab=x}
T {miller, splits the replica poles} 300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MA1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l93 lab=Aa}
C {devices/lab_pin.sym} 500 720 0 0 {name=l94 lab=vctrl}
C {devices/lab_pin.sym} 540 750 0 0 {name=l95 lab=Atn}
C {devices/lab_pin.sym} 540 720 0 0 {name=l96 lab=vss}
T {lvt pair, l = 2u holds dum within 5 mV} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 720 0 0 {name=MA2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l97 lab=dum}
C {devices/lab_pin.sym} 760 720 0 0 {name=l98 lab=dum}
C {devices/lab_pin.sym} 800 750 0 0 {name=l99 lab=Atn}
C {devices/lab_pin.sym} 800 720 0 0 {name=l100 lab=vss}
T {lvt pair, l = 2u holds dum within 5 mV} 820 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MA3 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l101 lab=Atn}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l102 lab=nb}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l104 lab=vss}
T {tail from the nmos reference} 1080 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 720 0 0 {name=MA4 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l105 lab=Aa}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l106 lab=Aa}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l108 lab=vdd}
T {lvt load, l = 4u for offset over the window} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 720 0 0 {name=MA5 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l109 lab=dum}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l110 lab=Aa}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l112 lab=vdd}
T {lvt load, l = 4u for offset over the window} 1600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 720 0 0 {name=MA6 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l113 lab=Ab}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l114 lab=vctrl}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l115 lab=Atp}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l116 lab=Atp}
T {lvt pair in own well, l = 2u for offset} 1860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MA7 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l117 lab=dum}
C {devices/lab_pin.sym} -20 960 0 0 {name=l118 lab=dum}
C {devices/lab_pin.sym} 20 930 0 0 {name=l119 lab=Atp}
C {devices/lab_pin.sym} 20 960 0 0 {name=l120 lab=Atp}
T {lvt pair in own well, l = 2u for offset} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=MA8 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 990 0 0 {name=l121 lab=Atp}
C {devices/lab_pin.sym} 240 960 0 0 {name=l122 lab=icp}
C {devices/lab_pin.sym} 280 930 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 280 960 0 0 {name=l124 lab=vdd}
T {tail from icp} 300 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MA9 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l125 lab=Ab}
C {devices/lab_pin.sym} 500 960 0 0 {name=l126 lab=Ab}
C {devices/lab_pin.sym} 540 990 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 960 0 0 {name=l128 lab=vss}
T {load, l = 4u for offset over the window} 560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MA0 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l129 lab=dum}
C {devices/lab_pin.sym} 760 960 0 0 {name=l130 lab=Ab}
C {devices/lab_pin.sym} 800 990 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 800 960 0 0 {name=l132 lab=vss}
T {load, l = 4u for offset over the window} 820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 960 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l133 lab=dum}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l134 lab=vss}
T {holds dum through one-sided pulses} 1080 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 960 0 0 {name=MB1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l135 lab=Ba}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l136 lab=x}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l137 lab=Btn}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l138 lab=vss}
T {lvt pair, upper part of the window} 1340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 960 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l139 lab=nbias}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l140 lab=vctrl}
C {devices/lab_pin.sym} 1580 990 0 0 {name=l141 lab=Btn}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l142 lab=vss}
T {lvt pair, upper part of the window} 1600 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MB3 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l143 lab=Btn}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l144 lab=nb}
C {devices/lab_pin.sym} 1840 990 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 0 {name=l146 lab=vss}
T {tail from the nmos reference} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MB4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 lab=Ba}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l148 lab=Ba}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l150 lab=vdd}
T {lvt load keeps the nmos pair alive at 1.2 V} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1200 0 0 {name=MB5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l151 lab=nbias}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l152 lab=Ba}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l154 lab=vdd}
T {lvt load keeps the nmos pair alive at 1.2 V} 300 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MB6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l155 lab=Bb}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l156 lab=x}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l157 lab=Btp}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l158 lab=Btp}
T {lvt pair in own well, lower part of the window} 560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=MB7 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l159 lab=nbias}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l160 lab=vctrl}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l161 lab=Btp}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l162 lab=Btp}
T {lvt pair in own well, lower part of the window} 820 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MB8 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l163 lab=Btp}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l164 lab=icp}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l166 lab=vdd}
T {tail from icp} 1080 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MB9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l167 lab=Bb}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l168 lab=Bb}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l170 lab=vss}
T {load, l = 1u for gain} 1340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l171 lab=nbias}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l172 lab=Bb}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l174 lab=vss}
T {load, l = 1u for gain} 1600 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l175 lab=nb}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l176 lab=hold}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l177 lab=nbp}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l178 lab=vss}
T {passes the reference in preset} 1860 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l179 lab=nbp}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l180 lab=holdb}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l182 lab=vss}
T {driver off outside preset} 40 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1440 0 0 {name=M23 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l183 lab=pa}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l184 lab=vctrl}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l185 lab=ptn}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l186 lab=vss}
T {lvt pair at vmid, low gm/i for slew} 300 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1440 0 0 {name=M24 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l187 lab=pg}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l188 lab=vmid}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l189 lab=ptn}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l190 lab=vss}
T {lvt pair at vmid, low gm/i for slew} 560 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=M25 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l191 lab=ptn}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l192 lab=nbp}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l194 lab=vss}
T {20u tail} 820 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=M26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l195 lab=pa}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l196 lab=pa}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l198 lab=vdd}
T {load, same l as the output} 1080 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l199 lab=pg}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l200 lab=pa}
C {devices/lab_pin.sym} 1320 1410 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l202 lab=vdd}
T {load, same l as the output} 1340 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1440 0 0 {name=M28 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l203 lab=vctrl}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l204 lab=pg}
C {devices/lab_pin.sym} 1580 1410 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l206 lab=vdd}
T {4x load for 40u at rest, sources the filter} 1600 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1440 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l207 lab=pg}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l208 lab=hold}
C {devices/lab_pin.sym} 1840 1410 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1840 1440 0 0 {name=l210 lab=vdd}
T {output off outside preset} 1860 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M30 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l211 lab=vctrl}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l212 lab=nbp}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l214 lab=vss}
T {40u class-a sink, l = 2u for low leakage} 40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1680 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l215 lab=cm}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l216 lab=hold}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l217 lab=vctrl}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l218 lab=vss}
T {miller cap off vctrl outside preset} 300 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1680 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1650 0 0 {name=l219 lab=pg}
C {devices/lab_pin.sym} 520 1710 0 0 {name=l220 lab=cm}
T {miller, 1p} 560 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1680 0 0 {name=C10 value=5f}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l221 lab=vctrl}
C {devices/lab_pin.sym} 780 1710 0 0 {name=l222 lab=vss}
T {wire estimate} 820 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1680 0 0 {name=C11 value=5f}
C {devices/lab_pin.sym} 1040 1650 0 0 {name=l223 lab=dum}
C {devices/lab_pin.sym} 1040 1710 0 0 {name=l224 lab=vss}
T {wire estimate} 1080 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1680 0 0 {name=C12 value=2f}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l225 lab=ps}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l226 lab=vss}
T {wire estimate} 1340 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1680 0 0 {name=C13 value=2f}
C {devices/lab_pin.sym} 1560 1650 0 0 {name=l227 lab=ns}
C {devices/lab_pin.sym} 1560 1710 0 0 {name=l228 lab=vss}
T {wire estimate} 1600 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 1680 0 0 {name=C14 value=2f}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l229 lab=x}
C {devices/lab_pin.sym} 1820 1710 0 0 {name=l230 lab=vss}
T {wire estimate} 1860 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1920 0 0 {name=C15 value=5f}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l231 lab=nbias}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l232 lab=vss}
T {wire estimate} 40 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1920 0 0 {name=C16 value=5f}
C {devices/lab_pin.sym} 260 1890 0 0 {name=l233 lab=icp}
C {devices/lab_pin.sym} 260 1950 0 0 {name=l234 lab=vss}
T {wire estimate} 300 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1920 0 0 {name=C17 value=5f}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l235 lab=nb}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l236 lab=vss}
T {wire estimate} 560 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1920 0 0 {name=C18 value=2f}
C {devices/lab_pin.sym} 780 1890 0 0 {name=l237 lab=pg}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l238 lab=vss}
T {wire estimate} 820 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 0 2160 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 2140 0 0 {name=l239 lab=upb}
C {devices/lab_pin.sym} -60 2180 0 0 {name=l240 lab=uoff}
C {devices/lab_pin.sym} 60 2160 0 0 {name=l241 lab=uon}
T {overlap latch, up pair, x2 cell for matching} 40 2090 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 260 2160 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 2140 0 0 {name=l242 lab=up}
C {devices/lab_pin.sym} 200 2180 0 0 {name=l243 lab=uon}
C {devices/lab_pin.sym} 320 2160 0 0 {name=l244 lab=uoff}
T {overlap latch, up pair, x2 cell for matching} 300 2090 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 520 2160 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 2160 0 0 {name=l245 lab=uon}
C {devices/lab_pin.sym} 560 2160 0 0 {name=l246 lab=gu}
T {pmos gates low together, x2 cell} 560 2090 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 780 2160 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 2160 0 0 {name=l247 lab=uoff}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l248 lab=gub}
T {pmos gates low together, x2 cell} 820 2090 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1040 2160 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 2140 0 0 {name=l249 lab=dnb}
C {devices/lab_pin.sym} 980 2180 0 0 {name=l250 lab=doff}
C {devices/lab_pin.sym} 1100 2160 0 0 {name=l251 lab=don}
T {overlap latch, dn pair, x2 cell for matching} 1080 2090 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1300 2160 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 2140 0 0 {name=l252 lab=dn}
C {devices/lab_pin.sym} 1240 2180 0 0 {name=l253 lab=don}
C {devices/lab_pin.sym} 1360 2160 0 0 {name=l254 lab=doff}
T {overlap latch, dn pair, x2 cell for matching} 1340 2090 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=C19 value=1f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l255 lab=uon}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l256 lab=vss}
T {wire estimate} 40 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2400 0 0 {name=C20 value=1f}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l257 lab=uoff}
C {devices/lab_pin.sym} 260 2430 0 0 {name=l258 lab=vss}
T {wire estimate} 300 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2400 0 0 {name=C21 value=2f}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l259 lab=gu}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l260 lab=vss}
T {wire estimate} 560 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 2400 0 0 {name=C22 value=2f}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l261 lab=gub}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l262 lab=vss}
T {wire estimate} 820 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2400 0 0 {name=C23 value=2f}
C {devices/lab_pin.sym} 1040 2370 0 0 {name=l263 lab=don}
C {devices/lab_pin.sym} 1040 2430 0 0 {name=l264 lab=vss}
T {wire estimate} 1080 2330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2400 0 0 {name=C24 value=2f}
C {devices/lab_pin.sym} 1300 2370 0 0 {name=l265 lab=doff}
C {devices/lab_pin.sym} 1300 2430 0 0 {name=l266 lab=vss}
T {wire estimate} 1340 2330 0 0 0.2 0.2 {}
