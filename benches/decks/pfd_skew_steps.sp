* pfd reset pulse and lock window flag, fb skew changed every second reference cycle
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
$TEMPLINE

.param period=20n start=5n vhalf={vdd/2}
.csparam vhalf={vhalf}

vsupply vdd 0 {vdd}
vss vss 0 0

* 50 MHz reference and the stepped feedback through kit buffers
* ref starts 50 ps early so that its ramp is centred on the edge like the fb steps
vref refsrc 0 pulse(0 {vdd} {start-50p} 100p 100p {period/2-100p} {period})
$FBSOURCE
vreset resetsrc 0 pwl(0 0 2n 0 2.1n {vdd})
xdrv0 refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdrv1 fbsrc vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xdrv2 resetsrc vss vss vdd vdd rstn sky130_fd_sc_hd__buf_2

xpfd vdd vss ref fb rstn up upb dn dnb wide pfd

* pump switch gates
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
* logic flop sampling wide
xlogic ref wide vdd vss vss vdd vdd widesampled sky130_fd_sc_hd__dfrtp_1

* breakpoints of the two sources can land within 1e-23 s of each other and stall the step
.option method=trap minbreak=1e-12 klu
.tran 5p $STOP 0 50p

.control
set num_threads=1
run

* reset pulse: the narrower of up and down in the second cycle at zero skew
meas tran uprise when v(up)=$$&vhalf rise=2
meas tran upfall when v(up)=$$&vhalf fall=2
meas tran dnrise when v(dn)=$$&vhalf rise=2
meas tran dnfall when v(dn)=$$&vhalf fall=2
let reset_pulse_ps = min(upfall - uprise, dnfall - dnrise)*1e12
print reset_pulse_ps

* wide after the second cycle of each skew, at the next reference edge
let index = 0
while index < $COUNT
  let edge = 2*index + 3
  meas tran level find v(wide) when v(ref)=$$&vhalf rise=$$&edge
  let flag = level gt vhalf
  echo wide$$&index = $$&flag
  let index = index + 1
end
.endc
.end
