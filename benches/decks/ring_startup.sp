ring start-up from en
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.temp $TEMP
.option method=trap

.param code=$CODE istage=$ISTAGE
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* step and length from a rough f(i, code) so that 50 steps fall in a cycle of the fastest case
.param fguess={3e12*istage/(1+0.09*code)}
.param tmax={1/(50*1.3*fguess)} tstop={tenable+40/(0.75*fguess)}
.param tenable=5n

Vdd vdd 0 {vdd}
Vring vring 0 {vdd}

* tuning current into replicas of one stage header and footer
.param wh=108 nfh=12 wf=32 nff=8
Ip vpg 0 PULSE(0 {istage} {tenable} 100p 100p 1 2)
xrp vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wh} nf={nfh} ad={int((nfh+1)/2)*wh/nfh*0.29} as={int((nfh+2)/2)*wh/nfh*0.29}
+ pd={2*int((nfh+1)/2)*(wh/nfh+0.29)} ps={2*int((nfh+2)/2)*(wh/nfh+0.29)} nrd={0.29/wh} nrs={0.29/wh} sa=0 sb=0 sd=0 mult=1
In vdd vng PULSE(0 {istage} {tenable} 100p 100p 1 2)
xrn vng vng 0 0 sky130_fd_pr__nfet_01v8 L=1 W={wf} nf={nff} ad={int((nff+1)/2)*wf/nff*0.29} as={int((nff+2)/2)*wf/nff*0.29}
+ pd={2*int((nff+1)/2)*(wf/nff+0.29)} ps={2*int((nff+2)/2)*(wf/nff+0.29)} nrd={0.29/wf} nrs={0.29/wf} sa=0 sb=0 sd=0 mult=1

* enable and band code through kit buffers
Ven enin 0 PULSE(0 {vdd} {tenable} 100p 100p 1 2)
xden enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vb0 bin0 0 {bit0*vdd}
Vb1 bin1 0 {bit1*vdd}
Vb2 bin2 0 {bit2*vdd}
Vb3 bin3 0 {bit3*vdd}
xdb0 bin0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xdb1 bin1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xdb2 bin2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xdb3 bin3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

xring vring 0 en vpg vng b0 b1 b2 b3 n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers, each main output into 100 fF and each aux into a divider dummy and a monitor load
xpb0 vdd 0 n0 p0 a0 pbuf
xpb1 vdd 0 n1 p1 a1 pbuf
xpb2 vdd 0 n2 p2 a2 pbuf
xpb3 vdd 0 n3 p3 a3 pbuf
xpb4 vdd 0 n4 p4 a4 pbuf
xpb5 vdd 0 n5 p5 a5 pbuf
xpb6 vdd 0 n6 p6 a6 pbuf
xpb7 vdd 0 n7 p7 a7 pbuf
Cp0 p0 0 100f
Cp1 p1 0 100f
Cp2 p2 0 100f
Cp3 p3 0 100f
Cp4 p4 0 100f
Cp5 p5 0 100f
Cp6 p6 0 100f
Cp7 p7 0 100f
xdd0 vdd 0 a0 divdummy
xdd1 vdd 0 a1 divdummy
xdd2 vdd 0 a2 divdummy
xdd3 vdd 0 a3 divdummy
xdd4 vdd 0 a4 divdummy
xdd5 vdd 0 a5 divdummy
xdd6 vdd 0 a6 divdummy
xdd7 vdd 0 a7 divdummy
xml0 vdd 0 a0 monload
xml1 vdd 0 a1 monload
xml2 vdd 0 a2 monload
xml3 vdd 0 a3 monload
xml4 vdd 0 a4 monload
xml5 vdd 0 a5 monload
xml6 vdd 0 a6 monload
xml7 vdd 0 a7 monload

.tran {tmax/4} {tstop} 0 {tmax}

.control
set num_threads=1
run
let vsupply = mean(v(vdd))
let half = vsupply/2
let high80 = 0.8*vsupply

* held state and supply current while en is low
meas tran ioff avg i(vring) from=3n to=4.9n
meas tran heldlow find v(n0) at=4.9n
meas tran heldhigh find v(n4) at=4.9n
let ioff_ua = -ioff*1e6
let held_n0_mv = heldlow*1e3
let held_n4_mv = heldhigh*1e3

* the second rise of n0 past 80 % closes the first full-swing cycle
meas tran tenable when v(en)=$$&half rise=1
meas tran tfull when v(n0)=$$&high80 rise=2
let startup_ns = (tfull-tenable)*1e9

meas tran tfirst when v(n0)=$$&half rise=10
meas tran tlast when v(n0)=$$&half rise=30
let freq_mhz = 20/(tlast-tfirst)/1e6
print ioff_ua held_n0_mv held_n4_mv startup_ns freq_mhz
rusage trantime
.endc
.end
