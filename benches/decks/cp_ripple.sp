charge pump in lock, control ripple and drift with the loop filter
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap klu

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre spre 0 0

* equal up and dn reset pulses every reference cycle, each signal and its complement from its own
* source and an identical kit buffer, so that the pairs cross as the pfd's matched outputs do
vup sup 0 pulse(0 {vdd} 5n 100p 100p {$PULSE - 100p} 20n)
vupb supb 0 pulse({vdd} 0 5n 100p 100p {$PULSE - 100p} 20n)
vdn sdn 0 pulse(0 {vdd} 5n 100p 100p {$PULSE - 100p} 20n)
vdnb sdnb 0 pulse({vdd} 0 5n 100p 100p {$PULSE - 100p} 20n)
xdu sup 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdub supb 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xdd sdn 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xddb sdnb 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
xdp spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* pump, filter, and the vtoi input as the load on vctrl
xbias vdd 0 en icp iring vmid bias
xcp vdd 0 en up upb dn dnb icp vctrl vmid preset cp
xlpf vctrl 0 lpf
xvtoi vdd 0 en en vctrl vmid iring vpg vng vpf vnf vtoi
cpg vpg 0 30f
cng vng 0 30f

* start in lock at the chosen control voltage, filter charged
.ic v(vctrl)=$VCTRL v(xlpf.vz)=$VCTRL
.tran 10p 1u 600n 20p

.control
set num_threads=1
run
meas tran vmax max v(vctrl) from=600n to=1u
meas tran vmin min v(vctrl) from=600n to=1u
meas tran vfirst avg v(vctrl) from=600n to=620n
meas tran vlast avg v(vctrl) from=980n to=1u
let ripple_mv = (vmax - vmin)*1e3
let drift_mv_per_us = (vlast - vfirst)*1e3/0.38
print ripple_mv
print drift_mv_per_us
set wr_singlescale
set wr_vecnames
wrdata $OUTPUT v(vctrl)
.endc
.end
