vco_check: behavioural oscillator and divider against their own parameters
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/vco_behavioural.sp"
.option method=trap

.param f0=700e6 kvco1=0.57 kvco2=-0.12 vmid=0.85 ratio=14 tdelay=300p
.param vlow=0.5 vhigh=1.2

vsup vdd 0 {vdd}

* control held at both ends of the window and at vmid
vlow ctl_low 0 {vlow}
vmid ctl_mid 0 {vmid}
vhigh ctl_high 0 {vhigh}
xlow vdd 0 ctl_low fb_low vco_behavioural f0={f0} kvco1={kvco1} kvco2={kvco2} vmid={vmid} n={ratio} tdelay={tdelay}
xmid vdd 0 ctl_mid fb_mid vco_behavioural f0={f0} kvco1={kvco1} kvco2={kvco2} vmid={vmid} n={ratio} tdelay={tdelay}
xhigh vdd 0 ctl_high fb_high vco_behavioural f0={f0} kvco1={kvco1} kvco2={kvco2} vmid={vmid} n={ratio} tdelay={tdelay}

* pfd flip-flop clock input as the load
xload_low fb_low vdd vdd 0 0 vdd vdd q_low sky130_fd_sc_hd__dfrtp_1
xload_mid fb_mid vdd vdd 0 0 vdd vdd q_mid sky130_fd_sc_hd__dfrtp_1
xload_high fb_high vdd vdd 0 0 vdd vdd q_high sky130_fd_sc_hd__dfrtp_1

* expected fb frequency in MHz, read back as node voltages
vexp_low exp_low 0 {f0*(1 + kvco1*(vlow - vmid) + kvco2*(vlow - vmid)**2)/ratio/1e6}
vexp_mid exp_mid 0 {f0/ratio/1e6}
vexp_high exp_high 0 {f0*(1 + kvco1*(vhigh - vmid) + kvco2*(vhigh - vmid)**2)/ratio/1e6}

.control
set num_threads=1
* trap shortens a rotation by (w h)^2/12, so the step is kept under 1/400 of the fb period
tran 40p 5.6u 0 40p

let level = $VDD/2
let freqs = vector(3)
let drifts = vector(3)
let errors = vector(3)

meas tran first_low when v(fb_low)=$$&level rise=10
meas tran last_low when v(fb_low)=$$&level rise=210
meas tran first_mid when v(fb_mid)=$$&level rise=10
meas tran last_mid when v(fb_mid)=$$&level rise=210
meas tran first_high when v(fb_high)=$$&level rise=10
meas tran last_high when v(fb_high)=$$&level rise=210

let freqs[0] = 200/(last_low - first_low)/1e6
let freqs[1] = 200/(last_mid - first_mid)/1e6
let freqs[2] = 200/(last_high - first_high)/1e6
let expected = vector(3)
let expected[0] = v(exp_low)[0]
let expected[1] = v(exp_mid)[0]
let expected[2] = v(exp_high)[0]

* drift per fb cycle against the ideal period
let errors = 100*(freqs/expected - 1)
let drifts = 1e6*(1/freqs - 1/expected)

let fb_freq_mhz = freqs[1]
let fb_freq_low_mhz = freqs[0]
let fb_freq_high_mhz = freqs[2]
let fb_expected_mhz = expected[1]
let fb_freq_error_pct = vecmax(abs(errors))
let phase_drift_ps = vecmax(abs(drifts))
print fb_freq_mhz fb_expected_mhz fb_freq_low_mhz fb_freq_high_mhz fb_freq_error_pct phase_drift_ps
.endc
.end
