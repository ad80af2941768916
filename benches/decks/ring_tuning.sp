ring tuning point at one band and stage current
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
.param tmax={1/(50*1.3*fguess)} tstop={2n+45/(0.75*fguess)}

Vdd vdd 0 {vdd}
Vring vring 0 {vdd}

* tuning current into replicas of one stage header and footer
.param wh=108 nfh=12 wf=32 nff=8
Ip vpg 0 PULSE(0 {istage} 1n 100p 100p 1 2)
xrp vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wh} nf={nfh} ad={int((nfh+1)/2)*wh/nfh*0.29} as={int((nfh+2)/2)*wh/nfh*0.29}
+ pd={2*int((nfh+1)/2)*(wh/nfh+0.29)} ps={2*int((nfh+2)/2)*(wh/nfh+0.29)} nrd={0.29/wh} nrs={0.29/wh} sa=0 sb=0 sd=0 mult=1
In vdd vng PULSE(0 {istage} 1n 100p 100p 1 2)
xrn vng vng 0 0 sky130_fd_pr__nfet_01v8 L=1 W={wf} nf={nff} ad={int((nff+1)/2)*wf/nff*0.29} as={int((nff+2)/2)*wf/nff*0.29}
+ pd={2*int((nff+1)/2)*(wf/nff+0.29)} ps={2*int((nff+2)/2)*(wf/nff+0.29)} nrd={0.29/wf} nrs={0.29/wf} sa=0 sb=0 sd=0 mult=1

* enable and band code through kit buffers
Ven enin 0 PULSE(0 {vdd} 1n 100p 100p 1 2)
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

* twenty cycles after fifteen of settling
meas tran tfirst when v(n0)=$$&half rise=15
meas tran tlast when v(n0)=$$&half rise=35
let freq_mhz = 20/(tlast-tfirst)/1e6
meas tran iring avg i(vring) from=$$&tfirst to=$$&tlast
let ring_power_mw = -iring*$$&vsupply*1e3
meas tran nhigh max v(n0) from=$$&tfirst to=$$&tlast
meas tran nlow min v(n0) from=$$&tfirst to=$$&tlast
let swing_mv = (nhigh-nlow)*1e3
let low20 = nlow+0.2*(nhigh-nlow)
let high80 = nlow+0.8*(nhigh-nlow)
meas tran tdown when v(n0)=$$&half fall=16
meas tran trise trig v(n0) val=$$&low20 rise=1 td=$$&tdown targ v(n0) val=$$&high80 rise=1 td=$$&tdown
meas tran tfall trig v(n0) val=$$&high80 fall=1 td=$$&tfirst targ v(n0) val=$$&low20 fall=1 td=$$&tfirst
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
meas tran thigh when v(n0)=$$&half fall=20
meas tran tlow when v(n0)=$$&half rise=20
let duty_pct = 100*(thigh-tlow)*freq_mhz*1e6
meas tran railp avg v(xring.rp0) from=$$&tfirst to=$$&tlast
meas tran railn avg v(xring.rn0) from=$$&tfirst to=$$&tlast
let rail_p_mv = railp*1e3
let rail_n_mv = railn*1e3
meas tran vpgate avg v(vpg) from=$$&tfirst to=$$&tlast
meas tran vngate avg v(vng) from=$$&tfirst to=$$&tlast
let vpg_mv = vpgate*1e3
let vng_mv = vngate*1e3
print freq_mhz ring_power_mw swing_mv rise_ps fall_ps duty_pct rail_p_mv rail_n_mv vpg_mv vng_mv
rusage trantime
.endc
.end
