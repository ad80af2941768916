pump charge per locked cycle through each steering switch, ref and fb aligned, vctrl held at $VCTRL
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param period=20n start=5n cycles=6 vhalf={vdd/2}
.csparam period={period} start={start} cycles={cycles} vhalf={vhalf}

vsupply vdd 0 {vdd}
vss vss 0 0
vc vctrl 0 $VCTRL

* ref and fb from one source through two identical drivers
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
ven ensrc 0 {vdd}
vreset resetsrc 0 pwl(0 0 2n 0 2.1n {vdd})
xdrv0 refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdrv1 refsrc vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xdrv2 resetsrc vss vss vdd vdd rstn sky130_fd_sc_hd__buf_2
xdrv3 ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xdrv4 vss vss vss vdd vdd preset sky130_fd_sc_hd__buf_2

xbias vdd vss en icp iring vmid bias
xload iring iring vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=18 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

xpfd vdd vss ref fb rstn up upb dn dnb wide pfd
xcp vdd vss en up upb dn dnb icp vctrl vmid preset cp
xlogic ref wide rstn vss vss vdd vdd widesampled sky130_fd_sc_hd__dfrtp_1

* drain currents of the sources and the four steering switches; over a whole periodic cycle the
* charge terms of a terminal cancel, so the channel current alone gives each terminal's charge
.save all
.save @m.xcp.xm6.msky130_fd_pr__pfet_01v8[id] @m.xcp.xm13.msky130_fd_pr__nfet_01v8[id]
.save @m.xcp.xm8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xcp.xm10.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcp.xm11.msky130_fd_pr__nfet_01v8_lvt[id]

.option method=trap minbreak=1e-12 reltol=1e-4 trtol=1
.tran 5p {start+(cycles-0.5)*period} 0 200p

.control
set num_threads=1
run

* one reference cycle, centred on the last edge pair
let from = start + (cycles - 1.5)*period
let to = from + period
let edge = cycles
meas tran upb_fall when v(upb)=$$&vhalf fall=$$&edge
meas tran upb_rise when v(upb)=$$&vhalf rise=$$&edge
meas tran dn_rise when v(dn)=$$&vhalf rise=$$&edge
meas tran dn_fall when v(dn)=$$&vhalf fall=$$&edge
meas tran q_source integ @m.xcp.xm6.msky130_fd_pr__pfet_01v8[id] from=$$&from to=$$&to
meas tran q_sink integ @m.xcp.xm13.msky130_fd_pr__nfet_01v8[id] from=$$&from to=$$&to
meas tran q_m8 integ @m.xcp.xm8.msky130_fd_pr__pfet_01v8_lvt[id] from=$$&from to=$$&to
meas tran q_m9 integ @m.xcp.xm9.msky130_fd_pr__pfet_01v8_lvt[id] from=$$&from to=$$&to
meas tran q_m10 integ @m.xcp.xm10.msky130_fd_pr__nfet_01v8_lvt[id] from=$$&from to=$$&to
meas tran q_m11 integ @m.xcp.xm11.msky130_fd_pr__nfet_01v8_lvt[id] from=$$&from to=$$&to
meas tran q_vctrl integ i(vc) from=$$&from to=$$&to
meas tran dum_min min v(xcp.dum) from=$$&from to=$$&to
meas tran dum_max max v(xcp.dum) from=$$&from to=$$&to

* ngspice gives both polarities' drain currents as positive when conducting
let up_width_ps = (upb_rise - upb_fall)*1e12
let dn_width_ps = (dn_fall - dn_rise)*1e12
let iup_ua = q_source/period*1e6
let idn_ua = q_sink/period*1e6
let q_up_vctrl_fc = q_m8*1e15
let q_up_dummy_fc = q_m9*1e15
let q_dn_vctrl_fc = q_m10*1e15
let q_dn_dummy_fc = q_m11*1e15
let up_on_ps = q_up_vctrl_fc/iup_ua*1e3
let dn_on_ps = q_dn_vctrl_fc/idn_ua*1e3
let q_switch_net_fc = q_up_vctrl_fc - q_dn_vctrl_fc
let q_vctrl_net_fc = q_vctrl*1e15
let net_ps = 2*q_vctrl_net_fc/(iup_ua + idn_ua)*1e3
let dummy_swing_mv = (dum_max - dum_min)*1e3
print up_width_ps dn_width_ps iup_ua idn_ua
print q_up_vctrl_fc q_dn_vctrl_fc q_up_dummy_fc q_dn_dummy_fc
print up_on_ps dn_on_ps q_switch_net_fc q_vctrl_net_fc net_ps dummy_swing_mv
.endc

.end
