* ring impulse sensitivity: charge kicks into a ring node and both rails of stage 0, vctrl at vmid
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$RING"
.temp $TEMP
.option method=trap xmu=0.45 klu minbreak=1e-12

vdd vdd 0 {vdd}
vss vss 0 0

* enables through kit buffers, band bits through 1 kohm; en_bias is high from time 0, so that the
* operating point is the hold, and en_ring releases the ring at 1 ns
venb enbin 0 dc {vdd}
venr enrin 0 pwl 0 0 1n 0 1.05n {vdd}
xdenb enbin vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdenr enrin vss vss vdd vdd en_ring sky130_fd_sc_hd__buf_2
$BANDS

* bias with the pump reference on icp, tuning held at vctrl = vmid
xbias vdd vss en_bias icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en_bias en_ring vmid vmid iring vpg vng vpf vnf vtoi
xring vdd vss en_ring vpg vng vpf vnf $BAND_NODES n0 n1 n2 n3 n4 n5 n6 n7 $RAILS ring_rails

* phase buffers, each main output into 100 fF and each aux into a divider dummy and a monitor load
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

* charge kicks, each a 20 ps current pulse of either sign
ikick_n0 0 n0 pwl($KICKS_N0)
ikick_rp 0 rp0 pwl($KICKS_RP)
ikick_rn 0 rn0 pwl($KICKS_RN)

.control
set wr_vecnames
set wr_singlescale
option numdgt=12
tran $STEP $STOP 0 $STEP
wrdata $OUTPUT v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) $RAIL_VECTORS v(vmid) v(vpg) v(vng)
rusage all
.endc
.end
