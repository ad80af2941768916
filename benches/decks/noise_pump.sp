* pump noise with up and down both on, as during the reset pulse in lock, vctrl held at vmid
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.temp $TEMP
* klu gives wrong .noise results, so the default solver is pinned here in case a header selects klu
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0

* enable and pump controls through kit buffers
vhigh high 0 dc {vdd}
xden high vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xdup high vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xdupb vss vss vss vdd vdd upb sky130_fd_sc_hd__buf_2
xddn high vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xddnb vss vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2
xdpre vss vss vss vdd vdd preset sky130_fd_sc_hd__buf_2

xbias vdd vss en icp iring vmid bias
xvtoi vdd vss en en vmid vmid iring vpg vng vpf vnf vtoi
xcp vdd vss en up upb dn dnb icp vctrl vmid preset cp

* output in volts per microampere of current into vctrl
vhold vctrl 0 dc $VCTRL ac 1
bout out 0 v=1e6*i(vhold)

.control
set filetype=ascii
op
print i(vhold)
noise v(out) vhold dec 4 100 10g 1
setplot noise1
write $OUTPUT
.endc
.end
