* divider count and delay, clock from a loaded pbuf at $FREQ Hz, ratio code $RATIO
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param freq=$FREQ period={1/freq} ratio=$RATIO nominal={12+ratio}
.param bit0={ratio-2*floor(ratio/2)} bit1={floor(ratio/2)-2*floor(ratio/4)} bit2={floor(ratio/4)}
.param edge=150p vhalf={vdd/2}
.csparam period={1/freq}
.csparam nominal={12+ratio}
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}
vss vss 0 0

* ring node and phase buffer 0
vring src 0 pulse(0 {vdd} 0.3n {edge} {edge} {period/2-edge} {period})
xrs src ring vss sky130_fd_pr__res_high_po_0p35 l=1
xbuf vdd vss ring out aux pbuf
cout out vss 100f
xmon vdd vss aux monload

* controls through kit buffers
vreset resetsrc 0 pwl(0 0 5n 0 5.1n {vdd})
xdrv0 resetsrc vss vss vdd vdd rstn sky130_fd_sc_hd__buf_2
vr0 r0src 0 {vdd*bit0}
vr1 r1src 0 {vdd*bit1}
vr2 r2src 0 {vdd*bit2}
xdrv1 r0src vss vss vdd vdd r0 sky130_fd_sc_hd__buf_2
xdrv2 r1src vss vss vdd vdd r1 sky130_fd_sc_hd__buf_2
xdrv3 r2src vss vss vdd vdd r2 sky130_fd_sc_hd__buf_2

vdiv vdddiv 0 {vdd}
xdiv vdddiv vss aux rstn r0 r1 r2 fb div

* pfd fb input
xload fb vdd vdd vss vss vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
cfb fb vss 4f

* fb's fourth rise, the last edge measured, comes about 3.5 fb periods after the reset, so the run
* ends at four, and up to there its time steps are those of a longer run. The counters go through
* the same sequence in every fb period, so two whole periods after the first show a miscount
.option method=trap klu
.tran {period/50} {6n+4*nominal*period} 0 {period/50}

.control
set num_threads=1
run
meas tran tclk trig v(aux) val=$$&vhalf rise=10 targ v(aux) val=$$&vhalf rise=50
let tclk = tclk/40
meas tran p1 trig v(fb) val=$$&vhalf rise=2 targ v(fb) val=$$&vhalf rise=3
meas tran p2 trig v(fb) val=$$&vhalf rise=3 targ v(fb) val=$$&vhalf rise=4
let ratios = vector(2)
let ratios[0] = p1/tclk
let ratios[1] = p2/tclk
let div_ratio = mean(ratios)
let div_ratio_min = vecmin(ratios)
let div_ratio_max = vecmax(ratios)
meas tran thigh trig v(fb) val=$$&vhalf rise=3 targ v(fb) val=$$&vhalf fall=3

* last prescaler edge before the fb edge, then the clock edge that launched it
meas tran tfb when v(fb)=$$&vhalf rise=3
let k = 1
let tlaunch = 0
while k < 1000
  meas tran tpre when v(xdiv.a)=$$&vhalf rise=$$&k
  if tpre > tfb
    break
  end
  let tlaunch = tpre
  let k = k + 1
end
meas tran supply avg i(vdiv) from=10n to=$$&tfb
meas tran tfirst when v(aux)=$$&vhalf rise=1
let cycles = floor((tlaunch - tfirst)/tclk)
let tedge = tfirst + cycles*tclk
let div_delay_ps = (tfb - tedge)*1e12
let prescaler_delay_ps = (tlaunch - tedge)*1e12
let fb_high_ns = thigh*1e9
let clk_mhz = 1e-6/tclk
let div_power_uw = -supply*$VDD*1e6
print div_ratio div_ratio_min div_ratio_max div_delay_ps prescaler_delay_ps fb_high_ns clk_mhz div_power_uw
.endc
.end
