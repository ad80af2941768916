pfd and pump static phase offset at the window's ends and at vmid, fb skewed by -$SKEW and +$SKEW s
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

* no mc_mm_switch here: the header decides whether this run is a mismatch sample

.param skew=$SKEW period=20n start=5n cycles=2 settle=1 vhalf={vdd/2}
.param segment={cycles*period}
.csparam period={period} cycles={cycles} settle={settle} segment={segment} vhalf={vhalf}

vsupply vdd 0 {vdd}
vss vss 0 0
vc vctrl 0 $LOW

* 50 MHz reference, and fb in two segments of 2 cycles: early, then late
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
vearly early 0 pulse(0 {vdd} {start-skew} 100p 100p {period/2-100p} {period})
vlate late 0 pulse(0 {vdd} {start+skew} 100p 100p {period/2-100p} {period})
* the segment changes 5 ns before a reference edge, where both sources are low
bfb fbsrc 0 v = time < segment ? v(early) : v(late)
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
.tran 5p {2*segment} 0 200p

.control
set num_threads=1

* the three holds are altered within one run, because a new run would draw another sample.
* vmid is the bias block's own, read from the run at the low end
set holds = ( $LOW mid $HIGH )
set names = ( low mid high )
foreach case 1 2 3
  set hold = $$holds[$$case]
  if $$case = 2
    set hold = "$$&vmid_v"
  end
  alter vc dc = $$hold
  run

  * skew at the pfd pins, at the last edge of each segment, so that the drivers' own mismatch
  * drops out
  let edge = cycles
  meas tran ref1 when v(ref)=$$&vhalf rise=$$&edge
  meas tran fb1 when v(fb)=$$&vhalf rise=$$&edge
  let edge = edge + cycles
  meas tran ref2 when v(ref)=$$&vhalf rise=$$&edge
  meas tran fb2 when v(fb)=$$&vhalf rise=$$&edge

  * charge into vctrl over the last cycles of each segment, from the running integral, which
  * reads this spiky current more closely than meas integ
  let charge = integ(i(vc))
  let at = settle*period
  meas tran c0 find charge at=$$&at
  let at = segment
  meas tran c1 find charge at=$$&at
  let at = segment + settle*period
  meas tran c2 find charge at=$$&at
  let at = 2*segment
  meas tran c3 find charge at=$$&at
  if $$case = 1
    meas tran vmid_v find v(vmid) at=$$&at
  end

  let early_skew = (fb1 - ref1)*1e12
  let late_skew = (fb2 - ref2)*1e12
  let early_charge = (c1 - c0)/(cycles - settle)*1e15
  let late_charge = (c3 - c2)/(cycles - settle)*1e15
  let held = v(vctrl)[0]
  set name = $$names[$$case]
  echo "hold_v_$$name = $$&held"
  echo "early_skew_ps_$$name = $$&early_skew"
  echo "late_skew_ps_$$name = $$&late_skew"
  echo "early_charge_fc_$$name = $$&early_charge"
  echo "late_charge_fc_$$name = $$&late_charge"
end
.endc

.end
