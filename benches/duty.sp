phase output duty cycle in every band at vmid with its own bias and tuning
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.option method=trap xmu=0.45 klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* enables and band code through kit buffers; en_bias is high from time 0, so that the operating
* point is the hold, and en_ring releases the ring at 1 ns
Venb enbin 0 dc {vdd}
Venr enrin 0 pwl 0 0 1n 0 1.05n {vdd}
xdenb enbin vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdenr enrin vss vss vdd vdd en_ring sky130_fd_sc_hd__buf_2
xdb0 b0in vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xdb1 b1in vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xdb2 b2in vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xdb3 b3in vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xdb4 b4in vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2

* code 31 down to 0, slow to fast, because a step to a slower band pulls the starving gates for tens
* of ns. Band 31 gets 40 ns of settling after the release and a 13 ns window. Each later band gets a
* 2.5 ns lead and a window of at least 3.4 periods of the slow corner (15.5 ns a band for codes 30 to 24, 13 ns for 23 to
* 16, 11 ns for 15 to 8, 8.5 ns for 7 to 0), which holds two whole cycles wherever the window starts.
* b0 toggles at every step and once more at the end, and marks the slots.
vb0 b0in 0 pwl 0 {vdd}
+ 53n {vdd} 53.05n 0  68.5n 0 68.55n {vdd}  84n {vdd} 84.05n 0  99.5n 0 99.55n {vdd}
+ 115n {vdd} 115.05n 0  130.5n 0 130.55n {vdd}  146n {vdd} 146.05n 0  161.5n 0 161.55n {vdd}
+ 174.5n {vdd} 174.55n 0  187.5n 0 187.55n {vdd}  200.5n {vdd} 200.55n 0  213.5n 0 213.55n {vdd}
+ 226.5n {vdd} 226.55n 0  239.5n 0 239.55n {vdd}  252.5n {vdd} 252.55n 0  265.5n 0 265.55n {vdd}
+ 276.5n {vdd} 276.55n 0  287.5n 0 287.55n {vdd}  298.5n {vdd} 298.55n 0  309.5n 0 309.55n {vdd}
+ 320.5n {vdd} 320.55n 0  331.5n 0 331.55n {vdd}  342.5n {vdd} 342.55n 0  353.5n 0 353.55n {vdd}
+ 362n {vdd} 362.05n 0  370.5n 0 370.55n {vdd}  379n {vdd} 379.05n 0  387.5n 0 387.55n {vdd}
+ 396n {vdd} 396.05n 0  404.5n 0 404.55n {vdd}  413n {vdd} 413.05n 0  421.5n 0 421.55n {vdd}
vb1 b1in 0 pwl 0 {vdd}
+ 68.5n {vdd} 68.55n 0  99.5n 0 99.55n {vdd}  130.5n {vdd} 130.55n 0  161.5n 0 161.55n {vdd}
+ 187.5n {vdd} 187.55n 0  213.5n 0 213.55n {vdd}  239.5n {vdd} 239.55n 0  265.5n 0 265.55n {vdd}
+ 287.5n {vdd} 287.55n 0  309.5n 0 309.55n {vdd}  331.5n {vdd} 331.55n 0  353.5n 0 353.55n {vdd}
+ 370.5n {vdd} 370.55n 0  387.5n 0 387.55n {vdd}  404.5n {vdd} 404.55n 0
vb2 b2in 0 pwl 0 {vdd}
+ 99.5n {vdd} 99.55n 0  161.5n 0 161.55n {vdd}  213.5n {vdd} 213.55n 0  265.5n 0 265.55n {vdd}
+ 309.5n {vdd} 309.55n 0  353.5n 0 353.55n {vdd}  387.5n {vdd} 387.55n 0
vb3 b3in 0 pwl 0 {vdd}
+ 161.5n {vdd} 161.55n 0  265.5n 0 265.55n {vdd}  353.5n {vdd} 353.55n 0
vb4 b4in 0 pwl 0 {vdd}
+ 265.5n {vdd} 265.55n 0

* bias with the pump reference input on icp, tuning held at vctrl = vmid
xbias vdd vss en_bias icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en_bias en_ring vmid vmid iring vpg vng vpf vnf vtoi

xring vdd vss en_ring vpg vng vpf vnf b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 n5 n6 n7 ring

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

* 50 steps a cycle up to 1.5 GHz, and more than a band 0 period at ss after the last slot ends at
* 422.25 ns, for the last cycle that each measure needs
.save v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4)
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.tran 5p 425n 0 13p

.control
set num_threads=1
run
let half = mean(v(vdd))/2
let settle = 40n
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
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
