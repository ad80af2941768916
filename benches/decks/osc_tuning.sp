* oscillator tuning point: whole ip with the pump idle and vctrl forced
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad.sp"
.option method=trap xmu=0.45 klu
.temp $TEMP
.param band0=$B0 band1=$B1 band2=$B2 band3=$B3 band4=$B4 vforce=$VCTRL release=0
.include "$ROOT/benches/decks/ip_open_loop.inc"

* the ring is released at time 0 from the snapshot its start switches hold
.ic v(xip.n0)=0 v(xip.n1)=0 v(xip.n2)=0 v(xip.n3)=0 v(xip.n4)=$VDD v(xip.n5)=$VDD v(xip.n6)=$VDD v(xip.n7)=$VDD

.control
tran $STEP $STOP
meas tran tfirst when v(p0)=$HALF rise=$FIRST
meas tran tlast when v(p0)=$HALF rise=$LAST
meas tran vmid_v find v(xip.vmid) at=1n
meas tran isupply avg i(vsupply) from=$$&tfirst to=$$&tlast
let freq_mhz = ($LAST - $FIRST) / (tlast - tfirst) / 1e6
let power_mw = -isupply * $VDD * 1e3
print freq_mhz power_mw
.endc
.end
