* ring start-up: en_ring released from the dc hold at the middle band, vctrl at vmid
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap xmu=0.45 klu
$TEMPLINE

vsupply vdd 0 {vdd}
vground vss 0 0

* en_bias high from time 0, so that the operating point is the hold; a 5 ns pulse of en_ring from
* $PULSE, then the release at $RELEASE
venb enb_in 0 dc {vdd}
venr enr_in 0 pwl 0 0 $PULSE 0 $PULSEUP {vdd} $PULSEEND {vdd} $PULSEDOWN 0 $RELEASE 0 $RELEASEDONE {vdd}
xdrv_enb enb_in vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in vss vss vdd vdd en_ring sky130_fd_sc_hd__buf_2

* middle band, code 16
xdb0 vss vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xdb1 vss vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xdb2 vss vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xdb3 vss vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xdb4 vdd vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2

* references with the pump's mirror input on icp, vctrl tied to vmid
xbias vdd vss en_bias icp iring vmid bias
xpumpload icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en_bias en_ring vmid vmid iring vpg vng vpf vnf vtoi

* the ring on its own supply source, so that its held current is read apart
vring vdd vddring 0

* the fixed pair's gates pulled to their off rails for the second operating point only: the
* difference of the two is the fixed current that the dummy stage takes while held
vfixedoff fixedoff 0 dc 0
sfixedp vpf vdd fixedoff 0 fixedswitch
sfixedn vnf vss fixedoff 0 fixedswitch
.model fixedswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13
xring vddring vss en_ring vpg vng vpf vnf b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers into 100 fF, each aux into a divider dummy and a monitor load
xpb0 vdd vss n0 p0 a0 pbuf
xpb1 vdd vss n1 p1 a1 pbuf
xpb2 vdd vss n2 p2 a2 pbuf
xpb3 vdd vss n3 p3 a3 pbuf
xpb4 vdd vss n4 p4 a4 pbuf
xpb5 vdd vss n5 p5 a5 pbuf
xpb6 vdd vss n6 p6 a6 pbuf
xpb7 vdd vss n7 p7 a7 pbuf
cp0 p0 vss 100f
cp1 p1 vss 100f
cp2 p2 vss 100f
cp3 p3 vss 100f
cp4 p4 vss 100f
cp5 p5 vss 100f
cp6 p6 vss 100f
cp7 p7 vss 100f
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

.control
set wr_singlescale
set wr_vecnames
* the held ring's supply current with the fixed pair on and off, read at the ring's supply port
op
let fixed_on_a = i(vring)
alter vfixedoff dc=1
op
let ring_held_ua = i(vring)*1e6
let dummy_ua = (op1.fixed_on_a - i(vring))*1e6
print ring_held_ua dummy_ua
alter vfixedoff dc=0

* p0 also gives the ring's drift at this temperature, read over a drift run's window
tran $STEP $STOP 0 $STEP
wrdata $OUTPUT v(n0) v(n4) v(p0) v(vpg) v(vng) v(en_ring)
meas tran vpg_held find v(vpg) at=$HELDAT
meas tran vng_held find v(vng) at=$HELDAT
print vpg_held vng_held

* the fixed pair's gates before the pulse and over the last 20 ns of the run
meas tran vpf_before find v(vpf) at=$HELDAT
meas tran vnf_before find v(vnf) at=$HELDAT
meas tran vpf_after avg v(vpf) from=$TAIL to=$STOP
meas tran vnf_after avg v(vnf) from=$TAIL to=$STOP
let fixed_gate_step_mv = 1000*max(abs(vpf_after - vpf_before), abs(vnf_after - vnf_before))
print fixed_gate_step_mv

* the ring nodes while held
$HELDNODES
rusage all
.endc
.end
