* closed loop from the preset band and vctrl: behavioural ring and divider, the lock detector of the logic
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad_split.sp"
.include "$ROOT/spice/vco_behavioural.sp"
.option method=trap xmu=0.45 klu

vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* reference and controls through kit buffers
vref ref_in 0 pulse 0 {vdd} $REFDELAY 100p 100p 9.9n 20n
venb enb_in 0 pwl 0 {vdd}
vrst rst_in 0 pwl 0 0 $RESET 0 $RESETDONE {vdd}
vpre pre_in 0 $PRESET
xdrv_ref ref_in 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_rst rst_in 0 0 vdrv vdrv rstn sky130_fd_sc_hd__buf_2
xdrv_pre pre_in 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2

xip vdd 0 ref en_bias rstn preset wide vctrl fb laoquad_split f0=$F0 kvco1=$KVCO1 kvco2=$KVCO2 vcenter=$VCENTER n=$RATIO

* lock detector of the logic, clocked by the reference; the bridges sample at the logic threshold
.model todigital adc_bridge(in_low=$HALF in_high=$HALF rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=$VDD t_rise=50p t_fall=50p)
.model detector d_cosim simulation="ivlng" sim_args=["$DETECTOR"]
abridge [ref rstn wide] [dref drstn dwide] todigital
adetect [dref drstn dwide] [dlock] detector
aback [dlock] [lock] toanalog
rlock lock 0 100k

.control
set wr_singlescale
set wr_vecnames
tran $STEP $STOP
wrdata $OUTPUT $PROBES
.endc
.end
