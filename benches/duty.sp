phase output duty cycle in every band at vmid with its own bias and tuning
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.option method=trap xmu=0.45 klu
.ic v(n0)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(n4)={vdd} v(n5)={vdd} v(n6)={vdd} v(n7)={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* enable and band code through kit buffers; the ring is released at time 0 from its start snapshot
Ven enin 0 dc {vdd}
xden enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xdb0 b0in vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xdb1 b1in vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xdb2 b2in vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xdb3 b3in vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xdb4 b4in vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2

* code 31 down to 0, slow to fast, because a step to a slower band pulls the starving gates for tens
* of ns. Band 31 gets 30 ns of settling and a 13 ns window. Each later band gets a 2.5 ns lead and a
* window of at least 3.4 periods of the slow corner (15.5 ns a band for codes 30 to 24, 13 ns for 23 to
* 16, 11 ns for 15 to 8, 8.5 ns for 7 to 0), which holds two whole cycles wherever the window starts.
* b0 toggles at every step and once more at the end, and marks the slots.
vb0 b0in 0 pwl 0 {vdd}
+ 43n {vdd} 43.05n 0  58.5n 0 58.55n {vdd}  74n {vdd} 74.05n 0  89.5n 0 89.55n {vdd}
+ 105n {vdd} 105.05n 0  120.5n 0 120.55n {vdd}  136n {vdd} 136.05n 0  151.5n 0 151.55n {vdd}
+ 164.5n {vdd} 164.55n 0  177.5n 0 177.55n {vdd}  190.5n {vdd} 190.55n 0  203.5n 0 203.55n {vdd}
+ 216.5n {vdd} 216.55n 0  229.5n 0 229.55n {vdd}  242.5n {vdd} 242.55n 0  255.5n 0 255.55n {vdd}
+ 266.5n {vdd} 266.55n 0  277.5n 0 277.55n {vdd}  288.5n {vdd} 288.55n 0  299.5n 0 299.55n {vdd}
+ 310.5n {vdd} 310.55n 0  321.5n 0 321.55n {vdd}  332.5n {vdd} 332.55n 0  343.5n 0 343.55n {vdd}
+ 352n {vdd} 352.05n 0  360.5n 0 360.55n {vdd}  369n {vdd} 369.05n 0  377.5n 0 377.55n {vdd}
+ 386n {vdd} 386.05n 0  394.5n 0 394.55n {vdd}  403n {vdd} 403.05n 0  411.5n 0 411.55n {vdd}
vb1 b1in 0 pwl 0 {vdd}
+ 58.5n {vdd} 58.55n 0  89.5n 0 89.55n {vdd}  120.5n {vdd} 120.55n 0  151.5n 0 151.55n {vdd}
+ 177.5n {vdd} 177.55n 0  203.5n 0 203.55n {vdd}  229.5n {vdd} 229.55n 0  255.5n 0 255.55n {vdd}
+ 277.5n {vdd} 277.55n 0  299.5n 0 299.55n {vdd}  321.5n {vdd} 321.55n 0  343.5n 0 343.55n {vdd}
+ 360.5n {vdd} 360.55n 0  377.5n 0 377.55n {vdd}  394.5n {vdd} 394.55n 0
vb2 b2in 0 pwl 0 {vdd}
+ 89.5n {vdd} 89.55n 0  151.5n 0 151.55n {vdd}  203.5n {vdd} 203.55n 0  255.5n 0 255.55n {vdd}
+ 299.5n {vdd} 299.55n 0  343.5n 0 343.55n {vdd}  377.5n {vdd} 377.55n 0
vb3 b3in 0 pwl 0 {vdd}
+ 151.5n {vdd} 151.55n 0  255.5n 0 255.55n {vdd}  343.5n {vdd} 343.55n 0
vb4 b4in 0 pwl 0 {vdd}
+ 255.5n {vdd} 255.55n 0

* bias with the pump reference input on icp, tuning held at vctrl = vmid
xbias vdd vss en icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en en vmid vmid iring vpg vng vtoi

xring vdd vss en vpg vng b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers, each main output into 100 fF and each aux into a divider dummy and a monitor load
xpb0 vdd vss n0 p0 a0 pbuf
xpb1 vdd vss n1 p1 a1 pbuf
xpb2 vdd vss n2 p2 a2 pbuf
xpb3 vdd vss n3 p3 a3 pbuf
xpb4 vdd vss n4 p4 a4 pbuf
xpb5 vdd vss n5 p5 a5 pbuf
xpb6 vdd vss n6 p6 a6 pbuf
xpb7 vdd vss n7 p7 a7 pbuf
Cp0 p0 vss 100f
Cp1 p1 vss 100f
Cp2 p2 vss 100f
Cp3 p3 vss 100f
Cp4 p4 vss 100f
Cp5 p5 vss 100f
Cp6 p6 vss 100f
Cp7 p7 vss 100f
xdd0 vdd vss a0 divdummy
xdd1 vdd vss a1 divdummy
xdd2 vdd vss a2 divdummy
xdd3 vdd vss a3 divdummy
xdd4 vdd vss a4 divdummy
xdd5 vdd vss a5 divdummy
xdd6 vdd vss a6 divdummy
xdd7 vdd vss a7 divdummy
xml0 vdd vss a0 monload
xml1 vdd vss a1 monload
xml2 vdd vss a2 monload
xml3 vdd vss a3 monload
xml4 vdd vss a4 monload
xml5 vdd vss a5 monload
xml6 vdd vss a6 monload
xml7 vdd vss a7 monload

* 50 steps a cycle up to 1.5 GHz
.save v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4)
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.tran 5p 413.5n 0 13p

.control
set num_threads=1
run
let half = mean(v(vdd))/2
let settle = 30n
let lead = 2.5n
let bands = 32

* a failed meas keeps the value its vector held, so each vector is set to -1 first and a result
* still below zero counts as a failure
let failures = 0
let duty_low = vector(bands)*0 + 100
let duty_high = vector(bands)*0
let ring_low = 100
let ring_high = 0
let cycles_min = 1000
let period = vector(bands)*0

let slot = 0
let window_start = settle
dowhile slot < bands
  let code = bands - 1 - slot

  * the slot ends where b0 next crosses
  let tslot = -1
  meas tran tslot when v(b0)=$&half cross=1 td=$&window_start
  if tslot < 0
    let failures = failures + 1
    echo no band step after $&window_start
    break
  end
  let window_end = tslot

  * the code actually applied, read in the middle of the window
  let middle = (window_start + window_end)/2
  let applied = 0
  let weight = 1
  foreach bit b0 b1 b2 b3 b4
    meas tran level find v($bit) at=$&middle
    if level > half
      let applied = applied + weight
    end
    let weight = weight*2
  end
  if applied <> code
    let failures = failures + 1
    echo band code $&applied where $&code was expected
  end

  * duty over the whole cycles between the first and the last rise in the window, outputs first
  let index = 0
  let band_cycles = 1000
  foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
    let trise = -1
    meas tran trise when v($node)=$&half rise=1 td=$&window_start
    if trise < 0
      let failures = failures + 1
      echo no rise of $node after $&window_start
    end
    let first = trise
    let high = 0
    let cycles = 0
    let going = 1
    dowhile going
      let tfall = -1
      meas tran tfall when v($node)=$&half fall=1 td=$&trise
      let tagain = -1
      meas tran tagain when v($node)=$&half rise=1 td=$&tfall
      if tfall < 0 | tagain < 0
        let failures = failures + 1
        echo no edge of $node after $&trise
        let going = 0
      else
        if tagain > window_end
          let going = 0
        else
          let high = high + tfall - trise
          let cycles = cycles + 1
          let trise = tagain
        end
      end
    end
    if cycles < 2
      let failures = failures + 1
      echo $&cycles whole cycles of $node in band $&code
    end
    if cycles < band_cycles
      let band_cycles = cycles
    end
    let duty = 0
    let cycle_time = 0
    if cycles > 0
      let duty = 100*high/(trise - first)
      let cycle_time = (trise - first)/cycles
    end
    if index < 8
      if duty < duty_low[code]
        let duty_low[code] = duty
      end
      if duty > duty_high[code]
        let duty_high[code] = duty
      end
    else
      if index = 8
        let period[code] = cycle_time
      end
      if duty < ring_low
        let ring_low = duty
      end
      if duty > ring_high
        let ring_high = duty
      end
    end
    let index = index + 1
  end
  if band_cycles < cycles_min
    let cycles_min = band_cycles
  end
  let mhz = floor(1e-4/period[code] + 0.5)/100
  let shown_low = floor(100*duty_low[code] + 0.5)/100
  let shown_high = floor(100*duty_high[code] + 0.5)/100
  echo band $&code at $&mhz MHz: outputs from $&shown_low to $&shown_high % over $&band_cycles or more cycles

  let window_start = window_end + lead
  let slot = slot + 1
end

* worst distance from 50 %, outputs and ring nodes apart
let duty_min_pct = vecmin(duty_low)
let duty_max_pct = vecmax(duty_high)
let duty_error_pct = duty_max_pct - 50
if 50 - duty_min_pct > duty_error_pct
  let duty_error_pct = 50 - duty_min_pct
end
let ring_duty_error_pct = ring_high - 50
if 50 - ring_low > ring_duty_error_pct
  let ring_duty_error_pct = 50 - ring_low
end
let band_mhz = 1e-6/period
let band0_mhz = band_mhz[0]
let band31_mhz = band_mhz[31]

if failures = 0
  print cycles_min band0_mhz band31_mhz ring_duty_error_pct
  print duty_min_pct duty_max_pct duty_error_pct
else
  echo $&failures duty measures failed and no figures were printed
end
.endc
.end
