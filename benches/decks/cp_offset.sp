pfd and pump static phase offset with vctrl held at $VCTRL, fb skewed by -$SKEW, 0 and +$SKEW s
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param skew=$SKEW period=20n start=5n cycles=2 settle=1 vhalf={vdd/2}
.param segment={cycles*period}
.csparam period={period} cycles={cycles} settle={settle} segment={segment} vhalf={vhalf}

vsupply vdd 0 {vdd}
vss vss 0 0
vc vctrl 0 $VCTRL

* 50 MHz reference, and fb in three segments of 2 cycles: early, aligned, late
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
vearly early 0 pulse(0 {vdd} {start-skew} 100p 100p {period/2-100p} {period})
valigned aligned 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
vlate late 0 pulse(0 {vdd} {start+skew} 100p 100p {period/2-100p} {period})
* segments change 5 ns before a reference edge, where all three sources are low
bfb fbsrc 0 v = time < segment ? v(early) : (time < 2*segment ? v(aligned) : v(late))
ven ensrc 0 {vdd}
vreset resetsrc 0 pwl(0 0 2n 0 2.1n {vdd})

* drivers
xdrv0 refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdrv1 fbsrc vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xdrv2 resetsrc vss vss vdd vdd rstn sky130_fd_sc_hd__buf_2
xdrv3 ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xdrv4 vss vss vss vdd vdd preset sky130_fd_sc_hd__buf_2

* bias, with a replica of the vtoi current input on iring
xbias vdd vss en icp iring vmid bias
xload iring iring vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=72 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

xpfd vdd vss ref fb rstn up upb dn dnb wide pfd
xcp vdd vss en up upb dn dnb icp vctrl vmid preset cp

* logic flop sampling wide
xlogic ref wide rstn vss vss vdd vdd widesampled sky130_fd_sc_hd__dfrtp_1

* tight truncation error rather than a fine fixed step, so that the switching edges are resolved
* and the quiet rest of each cycle goes quickly
.option method=trap minbreak=1e-12 reltol=1e-4 trtol=1
.tran 5p {3*segment} 0 200p

.control
set num_threads=1
run

* skew is taken at the pfd pins, at the last edge of each segment, so that the drivers' own
* mismatch drops out
let edge = cycles
meas tran ref1 when v(ref)=$$&vhalf rise=$$&edge
meas tran fb1 when v(fb)=$$&vhalf rise=$$&edge
let edge = edge + cycles
meas tran ref2 when v(ref)=$$&vhalf rise=$$&edge
meas tran fb2 when v(fb)=$$&vhalf rise=$$&edge
let edge = edge + cycles
meas tran ref3 when v(ref)=$$&vhalf rise=$$&edge
meas tran fb3 when v(fb)=$$&vhalf rise=$$&edge

* charge into vctrl over the last cycles of each segment; meas integ read this spiky current
* 0.2 fC away from a trapezoidal sum of the same points, so the running integral is read instead
let charge = integ(i(vc))
let at = settle*period
meas tran c0 find charge at=$$&at
let at = segment
meas tran c1 find charge at=$$&at
let at = segment + settle*period
meas tran c2 find charge at=$$&at
let at = 2*segment
meas tran c3 find charge at=$$&at
let at = 2*segment + settle*period
meas tran c4 find charge at=$$&at
let at = 3*segment
meas tran c5 find charge at=$$&at
let q1 = c1 - c0
let q2 = c3 - c2
let q3 = c5 - c4

let early_skew_ps = (fb1 - ref1)*1e12
let aligned_skew_ps = (fb2 - ref2)*1e12
let late_skew_ps = (fb3 - ref3)*1e12
let early_charge_fc = q1/(cycles - settle)*1e15
let aligned_charge_fc = q2/(cycles - settle)*1e15
let late_charge_fc = q3/(cycles - settle)*1e15

* straight line through the early and late points, the aligned one checks it
let slope = (late_charge_fc - early_charge_fc)/(late_skew_ps - early_skew_ps)
let pump_gain_ua = slope*1e3
let offset_ps = early_skew_ps - early_charge_fc/slope
let charge_per_cycle_fc = early_charge_fc - early_skew_ps*slope
let bow_fc = aligned_charge_fc - charge_per_cycle_fc - aligned_skew_ps*slope
print early_skew_ps aligned_skew_ps late_skew_ps
print early_charge_fc aligned_charge_fc late_charge_fc
print pump_gain_ua bow_fc charge_per_cycle_fc offset_ps
.endc

.end
