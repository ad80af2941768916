charge pump up and down currents under one mismatch sample, at the window's ends and vmid
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

* mismatch sample, drawn by the kit's continuous models from the header's seed
.param mc_mm_switch=$MISMATCH

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre spre 0 0
vup sup 0 0
vdn sdn 0 0
vc vctrl 0 0.85

xbias vdd 0 en icp iring vmid bias
xload iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2

xdu sup 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xdub sup 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdd sdn 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xddb sdn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdp spre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

xcp vdd 0 en up upb dn dnb icp vctrl vmid preset cp

.control
set num_threads=1
option gmin=1e-15

* i(vc) is the current that the pump pushes into vctrl; plots op1 to op6 hold up and dn at each point
alter vc dc = 0.50
alter vup dc = $VDD
op
alter vup dc = 0
alter vdn dc = $VDD
op
alter vdn dc = 0
alter vc dc = 0.85
alter vup dc = $VDD
op
alter vup dc = 0
alter vdn dc = $VDD
op
alter vdn dc = 0
alter vc dc = 1.20
alter vup dc = $VDD
op
alter vup dc = 0
alter vdn dc = $VDD
op
alter vdn dc = 0

let iup_low = op1.vc#branch
let idn_low = -op2.vc#branch
let mismatch_low_pct = 100*(iup_low - idn_low)/((iup_low + idn_low)/2)
let iup_mid = op3.vc#branch
let idn_mid = -op4.vc#branch
let mismatch_mid_pct = 100*(iup_mid - idn_mid)/((iup_mid + idn_mid)/2)
let iup_high = op5.vc#branch
let idn_high = -op6.vc#branch
let mismatch_high_pct = 100*(iup_high - idn_high)/((iup_high + idn_high)/2)
let worst = max(abs(mismatch_low_pct), abs(mismatch_mid_pct))
let mismatch_worst_pct = max(worst, abs(mismatch_high_pct))
let iup_mid_ua = iup_mid*1e6
let idn_mid_ua = idn_mid*1e6
print iup_mid_ua idn_mid_ua
print mismatch_low_pct mismatch_mid_pct mismatch_high_pct mismatch_worst_pct
.endc
.end
