* ring tuning: every band in turn at one forced vctrl, ring with its real loads
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap xmu=0.45 klu
$TEMPLINE

* the supply: dc, or a step for the supply-step run; bias, vtoi and ring each draw through an
* ammeter of their own, the phase buffers and their loads the rest
vsupply vdd 0 $SUPPLY
vibias vdd vdd_bias 0
vivtoi vdd vdd_vtoi 0
viring vdd vdd_ring 0
vdrive vdrv 0 {vdd}
vctrl vctrl $VCTRLFROM $VCTRL

* enables through kit buffers: en_bias high from time 0, so that the operating point is the hold,
* and en_ring released at $RELEASE
venb enb_in 0 dc {vdd}
venr enr_in 0 pwl 0 0 $RELEASE 0 $RELEASEDONE {vdd}
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2

* band code stepped through a source resistance
$BANDSOURCES

* references, with the pump's current mirror input as the load on icp, counted with the bias
xbias vdd_bias 0 en_bias icp iring vmid bias
xpumpload icp icp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd_vtoi 0 en_bias en_ring vctrl vmid iring vpg vng vpf vnf vtoi
xring vdd_ring 0 en_ring vpg vng vpf vnf $BANKPORTS n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers into 100 fF, and on every aux the divider's dummy, which is the divider's own
* clock input stage: nothing here reads fb, and the counting divider took half of the deck's CPU.
* Hand run, steps_mid at tt to 120 ns on commit 9b47d13: five bands 413.247 to 450.079 MHz with the
* counting divider on aux 0 against 413.253 to 450.082 MHz with its dummy (15 ppm at most), in 82
* against 43 CPU seconds. The loop's locked run and the divider's own bench keep the divider.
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
xdummy0 vdd 0 a0 divdummy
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
* by source, from the settling time to $POWERTO (the first slot's end in the supply-step run)
meas tran ibias avg i(vibias) from=$SETTLE to=$POWERTO
meas tran ivtoi avg i(vivtoi) from=$SETTLE to=$POWERTO
meas tran iring avg i(viring) from=$SETTLE to=$POWERTO
meas tran iall avg i(vsupply) from=$SETTLE to=$POWERTO
let bias_power_mw = ibias * $VDD * 1e3
let vtoi_power_mw = ivtoi * $VDD * 1e3
let ring_power_mw = iring * $VDD * 1e3
let buffers_power_mw = -(iall + ibias + ivtoi + iring) * $VDD * 1e3
print bias_power_mw vtoi_power_mw ring_power_mw buffers_power_mw
.endc
.end
