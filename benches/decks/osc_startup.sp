* ring start-up from en_ring, references already on, noiseless
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad.sp"
.option method=trap xmu=0.45 klu
.param band0=$B0 band1=$B1 band2=$B2 band3=$B3 band4=$B4 vforce=$VCTRL release=5n
.include "$ROOT/benches/decks/ip_open_loop.inc"

.control
tran 16p 150n
meas tran tenable when v(en_ring)=$HALF rise=1
meas tran tswing when v(xip.n0)=$HIGH rise=2
meas tran tfirst when v(p0)=$HALF rise=20
meas tran tlast when v(p0)=$HALF rise=36
let startup_ns = (tswing - tenable) * 1e9
let freq_mhz = 16 / (tlast - tfirst) / 1e6
print startup_ns freq_mhz
.endc
.end
