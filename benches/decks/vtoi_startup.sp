vtoi start-up from en with the bias, the tuning and fixed starving gates, through the gate filters' bypass
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
$TEMPLINE
* xmu below 0.5 damps the ringing of the kit's body-resistor nodes under trap
.option method=trap xmu=0.45 klu

vsupply vdd 0 {vdd}
vground vss 0 0

* enable through a kit buffer, rising at 100 ns
ven enin 0 pulse(0 {vdd} 100n 100p 100p 40u 80u)
xdrv enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* bias and vtoi with vctrl at vmid, the pump's reference diode on icp, the ring's gates as capacitors
xbias vdd vss en icp iring vmid bias
xvtoi vdd vss en en vctrl vmid iring vpg vng vpf vnf vtoi
rctrl vctrl vmid 10k
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cpg vpg vss 3.7p
cng vng vss 1p
* the fixed pair's gates in the ring, four headers and four footers
cpf vpf vdd 5.5p
cnf vnf vss 1.6p

.tran 2n 12u 0 5n

.control
set num_threads=1
run
meas tran vpgfinal avg v(vpg) from=11u to=12u
meas tran vngfinal avg v(vng) from=11u to=12u
meas tran vpffinal avg v(vpf) from=11u to=12u
meas tran vnffinal avg v(vnf) from=11u to=12u
meas tran ten when v(en)=$VDD/2 rise=1
meas tran toff when v(xvtoi.bypass)=$VDD/2 fall=1
let error_mv = 1000 * max(max(abs(v(vpg) - vpgfinal), abs(v(vng) - vngfinal)), max(abs(v(vpf) - vpffinal), abs(v(vnf) - vnffinal)))
meas tran settle when error_mv=0.5 fall=last
meas tran after_off_mv max error_mv from=toff to=12u
let vtoi_settle_ns = (settle - ten) * 1e9
let bypass_off_ns = (toff - ten) * 1e9
let bypass_step_mv = after_off_mv
* a dead or unfinished start-up fails the run
if settle > 10u
  echo "error: the starving gates settled inside the final-value window"
end
print vtoi_settle_ns bypass_off_ns bypass_step_mv

* the final value must be the dc solution at the corner
alter ven dc = $VDD
op
let vpg_dc_error_mv = 1000 * max(max(abs(v(vpg) - tran1.vpgfinal), abs(v(vng) - tran1.vngfinal)), max(abs(v(vpf) - tran1.vpffinal), abs(v(vnf) - tran1.vnffinal)))
print vpg_dc_error_mv
if vpg_dc_error_mv > 0.5
  echo "error: the starving gates at the end of the run are not the dc solution"
end
.endc
.end
