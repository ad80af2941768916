loop filter impedance and fitted element values
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

* the filter alone, driven by an ac voltage at vctrl
vin vctrl 0 dc 0.85 ac 1
xlpf vctrl 0 lpf

.control
set num_threads=1
op
ac lin 1 100 100
let ylo = -vin#branch
ac lin 1 2e7 2e7
let yhi = -vin#branch
ac lin 1 1e6 1e6
let ymid = -vin#branch

* r and c2 from the high point, c1 from the low point with c2 removed
let wlo = 2*pi*100
let whi = 2*pi*2e7
let wmid = 2*pi*1e6
let r = 1/real(ac2.yhi)
let c2 = imag(ac2.yhi)/whi
let c1 = imag(ac1.ylo)/wlo - c2

* one correction for the branch current left in each point
let c2 = (imag(ac2.yhi) - 1/(whi*r*r*c1))/whi
let c1 = imag(ac1.ylo)/wlo*(1 + (wlo*r*c1)^2) - c2*(1 + (wlo*r*c1)^2)
let r = 1/real(ac2.yhi)*(1 - 1/(whi*r*c1)^2)

* impedance at 1 mhz against the fitted model, as a check of the fit
let zmid = mag(1/ac3.ymid)
let zfit = mag(1/(j(wmid)*c2 + 1/(r + 1/(j(wmid)*c1))))

let lpf_r_kohm = r/1e3
let lpf_c1_pf = c1*1e12
let lpf_c2_pf = c2*1e12
let lpf_zmid_kohm = zmid/1e3
let lpf_fit_error_pct = 100*(zfit - zmid)/zmid
print lpf_r_kohm lpf_c1_pf lpf_c2_pf lpf_zmid_kohm lpf_fit_error_pct
.endc
.end
