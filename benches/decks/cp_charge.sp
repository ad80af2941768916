pump charge per locked cycle through each steering switch, ref and fb aligned, vctrl held at $VCTRL
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

* mismatch sample, drawn by the kit's continuous models from the header's seed
.param mc_mm_switch=$MISMATCH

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
xload iring iring vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=72 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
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
* running integrals read at both ends of the cycle; meas integ misreads the spiky currents
let running = integ(@m.xcp.xm6.msky130_fd_pr__pfet_01v8[id])
meas tran q_source_from find running at=$$&from
meas tran q_source_to find running at=$$&to
let q_source = q_source_to - q_source_from
let running = integ(@m.xcp.xm13.msky130_fd_pr__nfet_01v8[id])
meas tran q_sink_from find running at=$$&from
meas tran q_sink_to find running at=$$&to
let q_sink = q_sink_to - q_sink_from
let running = integ(@m.xcp.xm8.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran q_m8_from find running at=$$&from
meas tran q_m8_to find running at=$$&to
let q_m8 = q_m8_to - q_m8_from
let running = integ(@m.xcp.xm9.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran q_m9_from find running at=$$&from
meas tran q_m9_to find running at=$$&to
let q_m9 = q_m9_to - q_m9_from
let running = integ(@m.xcp.xm10.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran q_m10_from find running at=$$&from
meas tran q_m10_to find running at=$$&to
let q_m10 = q_m10_to - q_m10_from
let running = integ(@m.xcp.xm11.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran q_m11_from find running at=$$&from
meas tran q_m11_to find running at=$$&to
let q_m11 = q_m11_to - q_m11_from
let running = integ(i(vc))
meas tran q_vctrl_from find running at=$$&from
meas tran q_vctrl_to find running at=$$&to
let q_vctrl = q_vctrl_to - q_vctrl_from
meas tran dum_avg avg v(xcp.dum) from=$$&from to=$$&to
meas tran dum_min min v(xcp.dum) from=$$&from to=$$&to
meas tran dum_max max v(xcp.dum) from=$$&from to=$$&to

let up_width_ps = (upb_rise - upb_fall)*1e12
let dn_width_ps = (dn_fall - dn_rise)*1e12
let iup_ua = q_source/period*1e6
let idn_ua = q_sink/period*1e6

* ngspice gives a drain current positive in the direction the device conducts
let q_up_fc = q_m8*1e15
let q_up_dummy_fc = q_m9*1e15
let q_dn_fc = q_m10*1e15
let q_dn_dummy_fc = q_m11*1e15
let up_on_ps = q_up_fc/iup_ua*1e3
let dn_on_ps = q_dn_fc/idn_ua*1e3
let q_switches_fc = q_up_fc - q_dn_fc
let q_net_fc = q_vctrl*1e15
let dummy_offset_mv = (dum_avg - $VCTRL)*1e3
let dummy_swing_mv = (dum_max - dum_min)*1e3
print up_width_ps dn_width_ps iup_ua idn_ua
print q_up_fc q_dn_fc q_up_dummy_fc q_dn_dummy_fc
print up_on_ps dn_on_ps q_switches_fc q_net_fc
print dummy_offset_mv dummy_swing_mv
.endc

.end
