charge pump up and down currents, mismatch and idle leakage
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre spre 0 0
vup sup 0 0
vdn sdn 0 0
vc vctrl 0 $VCTRL

* bias block with a replica of the ring's current input on iring
xbias vdd 0 en icp iring vmid bias
xload iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2

* up, dn and their complements from kit cells
xdu sup 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdub sup 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdd sdn 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xddb sdn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdp spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

xcp vdd 0 en up upb dn dnb icp vctrl vmid preset cp

.control
set num_threads=1
option gmin=1e-15

* i(vc) is the current that the pump pushes into vctrl
alter vup dc = $VDD
op
alter vup dc = 0
alter vdn dc = $VDD
op
alter vdn dc = 0
op
alter ven dc = 0
op

* plots op1 to op4: up, dn, idle, en low
let iup = op1.vc#branch
let idn = -op2.vc#branch
let idle = op3.vc#branch
let ioff = -op4.vdd#branch
let iup_ua = iup*1e6
let idn_ua = idn*1e6
let mismatch_pct = 100*(iup - idn)/((iup + idn)/2)
let leak_na = abs(idle)*1e9
let idd_off_na = abs(ioff)*1e9
print iup_ua
print idn_ua
print mismatch_pct
print leak_na
print idd_off_na
.endc
.end
