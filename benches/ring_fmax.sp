ring speed with the bank empty and full at vctrl = vmid, through the schematic vtoi and bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.option method=trap xmu=0.45 klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* enables through kit buffers, bank empty; en_bias is high from time 0, so that the operating point
* is the hold, and en_ring releases the ring at 1 ns
Vband band vss 0
Venb enbin 0 dc {vdd}
Venr enrin 0 pwl 0 0 1n 0 1.05n {vdd}
xdenb enbin vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdenr enrin vss vss vdd vdd en_ring sky130_fd_sc_hd__buf_2

* bias with the pump reference input on icp, tuning held at vctrl = vmid
xbias vdd vss en_bias icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en_bias en_ring vmid vmid iring vpg vng vpf vnf vtoi

* the ring on its own supply source, to read its current apart from the buffers
Vring vdd vddring 0
xring vddring vss en_ring vpg vng vpf vnf band band band band band n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers, each main output into 100 fF and each aux into a divider dummy and a monitor load
xpb0 vdd vss n0 p0 a0 pbuf
xpb1 vdd vss n1 p1 a1 pbuf
xpb2 vdd vss n2 p2 a2 pbuf
xpb3 vdd vss n3 p3 a3 pbuf
xpb4 vdd vss n4 p4 a4 pbuf
xpb5 vdd vss n5 p5 a5 pbuf
xpb6 vdd vss n6 p6 a6 pbuf
xpb7 vdd vss n7 p7 a7 pbuf
Cp0 p0 vss 100f
Cp1 p1 vss 100f
Cp2 p2 vss 100f
Cp3 p3 vss 100f
Cp4 p4 vss 100f
Cp5 p5 vss 100f
Cp6 p6 vss 100f
Cp7 p7 vss 100f
xdd0 vdd vss a0 divdummy
xdd1 vdd vss a1 divdummy
xdd2 vdd vss a2 divdummy
xdd3 vdd vss a3 divdummy
xdd4 vdd vss a4 divdummy
xdd5 vdd vss a5 divdummy
xdd6 vdd vss a6 divdummy
xdd7 vdd vss a7 divdummy
xml0 vdd vss a0 monload
xml1 vdd vss a1 monload
xml2 vdd vss a2 monload
xml3 vdd vss a3 monload
xml4 vdd vss a4 monload
xml5 vdd vss a5 monload
xml6 vdd vss a6 monload
xml7 vdd vss a7 monload

* 50 steps a cycle up to 2.5 GHz; the ring is within 0.1 % of its frequency by 45 ns
.tran 5p 65n 0 8p

.control
set num_threads=1
run
let half = mean(v(vdd))/2

* eight whole cycles of phase 0 from 45 ns, which fit in the run down to 400 MHz
meas tran tfirst when v(p0)=$&half rise=1 td=45n
meas tran tlast when v(p0)=$&half rise=9 td=45n
meas tran iring avg i(vring) from=$&tfirst to=$&tlast
let fmax_mhz = 8e-6/(tlast - tfirst)
let ring_mw = iring*mean(v(vdd))*1e3
print fmax_mhz ring_mw

* the same start with the bank full, at twice the step since the ring runs below 650 MHz there;
* four whole cycles from 45 ns fit in the run down to 250 MHz
let supply = mean(v(vdd))
alter vband dc = $&supply
tran 10p 65n 0 16p
let half = mean(v(vdd))/2
meas tran tfull1 when v(p0)=$&half rise=1 td=45n
meas tran tfull5 when v(p0)=$&half rise=5 td=45n
let slow_mhz = 4e-6/(tfull5 - tfull1)
print slow_mhz
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
