charge pump preset, control voltage from 0 V to vmid with the loop filter attached
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap klu

vdd vdd 0 {vdd}
ven en 0 {vdd}

* pump idle, preset rising at 50 ns
vup sup 0 0
vdn sdn 0 0
vpre spre 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
xdu sup 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdub sup 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdd sdn 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xddb sdn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdp spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* pump, filter, and the vtoi input as the load on vctrl
xbias vdd 0 en icp iring vmid bias
xcp vdd 0 en up upb dn dnb icp vctrl vmid preset cp
xlpf vctrl 0 lpf
xvtoi vdd 0 en en vctrl vmid iring vpg vng vpf vnf vtoi
cpg vpg 0 30f
cng vng 0 30f

* filter discharged
.ic v(vctrl)=0 v(xlpf.vz)=0
.tran 0.2n 2.5u 0 0.5n

.control
set num_threads=1
run
meas tran tpreset when v(preset)=$VDD/2 rise=1
meas tran vfinal avg v(vctrl) from=2.4u to=2.5u
meas tran vmid_v avg v(vmid) from=2.4u to=2.5u

* last time outside 1 % of the final value
let outside = abs(v(vctrl) - vfinal) gt 0.01*vfinal
let tlast = vecmax(outside*time)
let preset_settle_ns = (tlast - tpreset)*1e9
let preset_final_v = vfinal
let preset_error_mv = (vfinal - vmid_v)*1e3
print preset_settle_ns
print preset_final_v
print preset_error_mv
.endc
.end
