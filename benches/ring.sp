ring phase spacing at the mid band with its own bias and tuning
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.option method=trap xmu=0.45 klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* enables and band code 11, near 700 MHz at tt, through kit buffers; en_bias is high from time 0,
* so that the operating point is the hold, and en_ring releases the ring at 1 ns
Venb enbin 0 dc {vdd}
Venr enrin 0 pwl 0 0 1n 0 1.05n {vdd}
xdenb enbin vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdenr enrin vss vss vdd vdd en_ring sky130_fd_sc_hd__buf_2
xdb0 vdd vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xdb1 vdd vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xdb2 vss vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xdb3 vdd vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xdb4 vss vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2

* bias with the pump reference input on icp, tuning held at vctrl = vmid
xbias vdd vss en_bias icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xvtoi vdd vss en_bias en_ring vmid vmid iring vpg vng vpf vnf vtoi

xring vdd vss en_ring vpg vng vpf vnf b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 n5 n6 n7 ring_fingers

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

* 50 steps a cycle up to 1 GHz, and 58 ns so that twelve cycles fit at ss; the spacings are taken from 27 ns, once the ring is within 1 % of its
* frequency at ss, because the rest of the drift of the common starving bias moves every spacing
* alike and cancels against the mean period
.tran 5p 58n 0 16p

.control
set num_threads=1
run
let half = mean(v(vdd))/2

* twelve cycles of phase 0 from 27 ns, each phase taken at its first rise after that cycle's phase 0 edge
let cycles = 12
meas tran tstart when v(p0)=$&half rise=1 td=27n

let spacing = vector(8)*0
let period = 0
let cycle = 0
let tfrom = tstart
dowhile cycle < cycles
  meas tran tzero when v(p0)=$&half rise=1 td=$&tfrom
  let edges = vector(9)*0
  let edges[0] = tzero
  let index = 1
  foreach node p1 p2 p3 p4 p5 p6 p7
    meas tran tedge when v($node)=$&half rise=1 td=$&tzero
    let edges[index] = tedge
    let index = index + 1
  end
  let tfrom = edges[4]
  meas tran tnext when v(p0)=$&half rise=1 td=$&tfrom
  let edges[8] = tnext
  let spacing = spacing + edges[1,8] - edges[0,7]
  let period = period + tnext - tzero
  let tfrom = edges[4]
  let cycle = cycle + 1
end
let spacing = spacing/cycles
let period = period/cycles

* the same at the ring nodes, to tell the ring from the buffers
let ringspacing = vector(8)*0
let cycle = 0
let tfrom = tstart
dowhile cycle < cycles
  meas tran tzero when v(n0)=$&half rise=1 td=$&tfrom
  let edges = vector(9)*0
  let edges[0] = tzero
  let index = 1
  foreach node n1 n2 n3 n4 n5 n6 n7
    meas tran tedge when v($node)=$&half rise=1 td=$&tzero
    let edges[index] = tedge
    let index = index + 1
  end
  let tfrom = edges[4]
  meas tran tnext when v(n0)=$&half rise=1 td=$&tfrom
  let edges[8] = tnext
  let ringspacing = ringspacing + edges[1,8] - edges[0,7]
  let cycle = cycle + 1
end
let ringspacing = ringspacing/cycles

let freq_mhz = 1e-6/period
let spacing_ps = spacing*1e12
let spacing_error_ps = vecmax(abs(spacing - period/8))*1e12
let ring_spacing_error_ps = vecmax(abs(ringspacing - period/8))*1e12
print spacing_ps
print freq_mhz spacing_error_ps ring_spacing_error_ps
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
