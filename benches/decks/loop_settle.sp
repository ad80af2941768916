* closed loop from the preset band and vctrl, with a phase error at the first comparison
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad.sp"
.include "$ROOT/spice/laoquad_split.sp"
.include "$ROOT/spice/vco_behavioural.sp"
.option method=trap xmu=0.45 klu

vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* reference and controls through kit buffers
vref ref_in 0 pulse 0 {vdd} $REFDELAY 100p 100p 9.9n 20n
venb enb_in 0 pwl 0 {vdd}
venr enr_in 0 dc {vdd}
vrst rst_in 0 pwl 0 0 10n 0 10.05n {vdd}
vpre pre_in 0 $PRESET
xdrv_ref ref_in 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2
xdrv_rst rst_in 0 0 vdrv vdrv rstn sky130_fd_sc_hd__buf_2
xdrv_pre pre_in 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2

* band and ratio bits through a source resistance
rb0 b0 b0_in 1k
rb1 b1 b1_in 1k
rb2 b2 b2_in 1k
rb3 b3 b3_in 1k
rb4 b4 b4_in 1k
rr0 r0 r0_in 1k
rr1 r1 r1_in 1k
rr2 r2 r2_in 1k
vb0 b0_in 0 {$B0*vdd}
vb1 b1_in 0 {$B1*vdd}
vb2 b2_in 0 {$B2*vdd}
vb3 b3_in 0 {$B3*vdd}
vb4 b4_in 0 {$B4*vdd}
vr0 r0_in 0 {$R0*vdd}
vr1 r1_in 0 {$R1*vdd}
vr2 r2_in 0 {$R2*vdd}

$CORE
$INITIAL

.control
set wr_singlescale
set wr_vecnames
tran $STEP $STOP
wrdata $OUTPUT $PROBES
.endc
.end
