* ring tuning: every band in turn at one forced vctrl, ring with its real loads
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap xmu=0.45 klu
$TEMPLINE

vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vctrl vctrl $VCTRLFROM $VCTRL

* enables through kit buffers: en_bias high from time 0, so that the operating point is the hold,
* and en_ring released at $RELEASE
venb enb_in 0 dc {vdd}
venr enr_in 0 pwl 0 0 $RELEASE 0 $RELEASEDONE {vdd}
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2
rrst rstn rst_in 1k
vrst rst_in 0 dc {vdd}
rr0 r0 0 1k
rr1 r1 0 1k
rr2 r2 0 1k

* band code stepped through a source resistance
$BANDSOURCES

* references, with the pump's current mirror input as the load on icp
xbias vdd 0 en_bias icp iring vmid bias
xpumpload icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd 0 en_bias en_ring vctrl vmid iring vpg vng vpf vnf vtoi
xring vdd 0 en_ring vpg vng vpf vnf $BANKPORTS n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers into 100 fF, the divider on aux 0 and its dummies on the rest
xbuf0 vdd 0 n0 p0 a0 pbuf
xbuf1 vdd 0 n1 p1 a1 pbuf
xbuf2 vdd 0 n2 p2 a2 pbuf
xbuf3 vdd 0 n3 p3 a3 pbuf
xbuf4 vdd 0 n4 p4 a4 pbuf
xbuf5 vdd 0 n5 p5 a5 pbuf
xbuf6 vdd 0 n6 p6 a6 pbuf
xbuf7 vdd 0 n7 p7 a7 pbuf
cp0 p0 0 100f
cp1 p1 0 100f
cp2 p2 0 100f
cp3 p3 0 100f
cp4 p4 0 100f
cp5 p5 0 100f
cp6 p6 0 100f
cp7 p7 0 100f
xdiv vdd 0 a0 rstn r0 r1 r2 fb div
xdummy1 vdd 0 a1 divdummy
xdummy2 vdd 0 a2 divdummy
xdummy3 vdd 0 a3 divdummy
xdummy4 vdd 0 a4 divdummy
xdummy5 vdd 0 a5 divdummy
xdummy6 vdd 0 a6 divdummy
xdummy7 vdd 0 a7 divdummy
xmon0 vdd 0 a0 monload
xmon1 vdd 0 a1 monload
xmon2 vdd 0 a2 monload
xmon3 vdd 0 a3 monload
xmon4 vdd 0 a4 monload
xmon5 vdd 0 a5 monload
xmon6 vdd 0 a6 monload
xmon7 vdd 0 a7 monload

.control
set wr_singlescale
set wr_vecnames
tran $STEP $STOP
wrdata $OUTPUT v(p0) v(vmid) v(vctrl)
meas tran isupply avg i(vsupply) from=$SETTLE to=$STOP
let power_mw = -isupply * $VDD * 1e3
print power_mw
.endc
.end
