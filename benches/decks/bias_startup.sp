bias start-up from en, output currents and vmid with consumer replicas
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
* xmu below 0.5 damps trap slightly. Plain trap leaves the kit's body-resistor nodes
* ringing from step to step for microseconds, and the ammeters then read a few ua either side of icp.
.option method=trap xmu=0.45 klu

vcore vddc 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* enable through a kit buffer, rising at 100 ns
ven enin 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
xdrv enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xbias vddc vss en icp iring vmid bias

* pump reference diode on icp, vtoi reference diode on iring, both through ammeters
vicp icpload icp 0
xpump icpload icpload vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
viring ringload iring 0
xring ringload ringload vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=72 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* vmid drives the vtoi native gate and the pump's replica and preset inputs
xgate vss vmid vss vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=60 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cpump vmid vss 100f

.tran 1n 6u 0 2n

.control
set num_threads=1
run
let icp = i(vicp)
let iring = i(viring)
meas tran icpfinal avg icp from=5u to=6u
meas tran iringfinal avg iring from=5u to=6u
meas tran vmidfinal avg v(vmid) from=5u to=6u
meas tran icpripple pp icp from=5u to=6u
meas tran icpoff avg icp from=20n to=90n
meas tran ten when v(en)=$VDD/2 rise=1
let icperror = abs(icp / icpfinal - 1)
let vmiderror = abs(v(vmid) / vmidfinal - 1)
meas tran icpsettle when icperror=0.01 fall=last
meas tran vmidsettle when vmiderror=0.01 fall=last
let bias_startup_ns = (icpsettle - ten) * 1e9
let vmid_settle_ns = (vmidsettle - ten) * 1e9
let icp_ua = icpfinal * 1e6
let iring_ua = iringfinal * 1e6
let vmid_v = vmidfinal
let icp_off_na = icpoff * 1e9
meas tran corecurrent avg i(vcore) from=5u to=6u
let bias_power_uw = -corecurrent * $VDD * 1e6
* a dead, unfinished or ringing start-up fails the run
if icpfinal < 10u
  echo "error: icp below 10 ua at the end of the run, bias did not start"
end
if icpripple > 0.002 * icpfinal
  echo "error: icp still moving in the final-value window"
end
if icpsettle > 5u
  echo "error: icp settled inside the final-value window"
end
if vmidsettle > 5u
  echo "error: vmid settled inside the final-value window"
end
print bias_startup_ns vmid_settle_ns icp_ua iring_ua vmid_v icp_off_na bias_power_uw

* the final value must be the dc solution at the corner
alter ven dc = $VDD
op
let icp_dc_error = abs(i(vicp) / tran1.icpfinal - 1)
if icp_dc_error > 0.002
  echo "error: icp at the end of the run is not the dc solution"
end

* icp over temperature, enabled
set temp = -40
op
let icp_m40_ua = i(vicp) * 1e6
print icp_m40_ua
set temp = 27
op
let icp_27_ua = i(vicp) * 1e6
print icp_27_ua
set temp = 125
op
let icp_125_ua = i(vicp) * 1e6
print icp_125_ua
.endc
.end
