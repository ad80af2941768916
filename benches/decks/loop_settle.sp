* closed loop on transistors from a given band and vctrl, with a phase error at the first comparison
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad.sp"
.option method=trap xmu=0.45 klu

vsupply vdd 0 $SUPPLY
vdrive vdrv 0 {vdd}

* reference and controls through kit buffers; en_bias is high from time 0, so that the operating
* point is the ring's hold, en_ring releases the ring and the divider's reset follows once it has settled
vref ref_in 0 pulse 0 {vdd} $REFDELAY 100p 100p {$REFPERIOD/2-100p} $REFPERIOD
venb enb_in 0 dc {vdd}
venr enr_in 0 pwl 0 0 $RELEASE 0 $RELEASEDONE {vdd}
vrst rst_in 0 pwl 0 0 $RESET 0 $RESETDONE {vdd}
vpre pre_in 0 $PRESET
xdrv_ref ref_in 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2
xdrv_rst rst_in 0 0 vdrv vdrv rstn sky130_fd_sc_hd__buf_2
xdrv_pre pre_in 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2

* band and ratio bits through a source resistance
$BANDSOURCES
rr0 r0 r0_in 1k
rr1 r1 r1_in 1k
rr2 r2 r2_in 1k
vr0 r0_in 0 {$R0*vdd}
vr1 r1_in 0 {$R1*vdd}
vr2 r2_in 0 {$R2*vdd}

xip vdd 0 ref en_bias en_ring rstn preset $BANKPORTS r0 r1 r2 p0 p1 p2 p3 p4 p5 p6 p7 wide vctrl laoquad
cp0 p0 0 100f
cp1 p1 0 100f
cp2 p2 0 100f
cp3 p3 0 100f
cp4 p4 0 100f
cp5 p5 0 100f
cp6 p6 0 100f
cp7 p7 0 100f
$INITIAL

$DETECTORLINES

.control
set wr_singlescale
set wr_vecnames
tran $STEP $STOP
wrdata $OUTPUT $PROBES
.endc
.end
