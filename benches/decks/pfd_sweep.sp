* pfd pulse widths and lock window flag, fb edge $SKEW s after the ref edge
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param skew=$SKEW period=20n start=5n vhalf={vdd/2}

vsupply vdd 0 {vdd}
vss vss 0 0

* 50 MHz reference and feedback through kit buffers
vref refsrc 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
vfb fbsrc 0 pulse(0 {vdd} {start+skew} 100p 100p {period/2-100p} {period})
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

* breakpoints of the two pulse sources can land within 1e-23 s of each other and stall the step
.option method=trap minbreak=1e-12
.tran 5p {start+3*period+2n} 0 5p

.meas tran uprise when v(up)=vhalf rise=3
.meas tran upfall when v(up)=vhalf fall=3
.meas tran dnrise when v(dn)=vhalf rise=3
.meas tran dnfall when v(dn)=vhalf fall=3
.meas tran upbfall when v(upb)=vhalf fall=3
.meas tran upbrise when v(upb)=vhalf rise=3
.meas tran dnbfall when v(dnb)=vhalf fall=3
.meas tran dnbrise when v(dnb)=vhalf rise=3
.meas tran widelevel find v(wide) when v(ref)=vhalf rise=4
.meas tran up_ps param='(upfall-uprise)*1e12'
.meas tran dn_ps param='(dnfall-dnrise)*1e12'
.meas tran reset_pulse_ps param='min(up_ps,dn_ps)'
.meas tran up_upb_ps param='(upbfall-uprise)*1e12'
.meas tran dn_dnb_ps param='(dnbfall-dnrise)*1e12'
.meas tran upb_dnb_width_ps param='(upbrise-upbfall-dnbrise+dnbfall)*1e12'
.meas tran wide param='widelevel > vhalf ? 1 : 0'

.end
