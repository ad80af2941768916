* band sweep: whole ip with the pump idle and vctrl forced, the band code stepped from 0 to 31
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$ROOT/spice/laoquad.sp"
.option method=trap xmu=0.45 klu
.temp $TEMP
.param lead=36n dwell=12n

vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vctrl vctrl 0 $VCTRL

* enables through kit buffers, the ring released at time 0
venb en_in 0 {vdd}
xdrv_enb en_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr en_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2

* band bits as a binary count, one code a dwell, through a source resistance
rb0 b0 b0_in 1k
rb1 b1 b1_in 1k
rb2 b2 b2_in 1k
rb3 b3 b3_in 1k
rb4 b4 b4_in 1k
vb0 b0_in 0 pulse(0 {vdd} {lead+dwell} 50p 50p {dwell-50p} {2*dwell})
vb1 b1_in 0 pulse(0 {vdd} {lead+2*dwell} 50p 50p {2*dwell-50p} {4*dwell})
vb2 b2_in 0 pulse(0 {vdd} {lead+4*dwell} 50p 50p {4*dwell-50p} {8*dwell})
vb3 b3_in 0 pulse(0 {vdd} {lead+8*dwell} 50p 50p {8*dwell-50p} {16*dwell})
vb4 b4_in 0 pulse(0 {vdd} {lead+16*dwell} 50p 50p {16*dwell-50p} {32*dwell})
rr0 r0 0 1k
rr1 r1 0 1k
rr2 r2 0 1k
rrst rstn 0 1k
rpre preset 0 1k
rref ref 0 1k

xip vdd 0 ref en_bias en_ring rstn preset b0 b1 b2 b3 b4 r0 r1 r2 p0 p1 p2 p3 p4 p5 p6 p7 wide vctrl laoquad
cp0 p0 0 100f
cp1 p1 0 100f
cp2 p2 0 100f
cp3 p3 0 100f
cp4 p4 0 100f
cp5 p5 0 100f
cp6 p6 0 100f
cp7 p7 0 100f

.ic v(xip.n0)=0 v(xip.n1)=0 v(xip.n2)=0 v(xip.n3)=0 v(xip.n4)=$VDD v(xip.n5)=$VDD v(xip.n6)=$VDD v(xip.n7)=$VDD

.control
set num_threads=1
save v(p0)
tran 16p 420n

* one period of p0 in each dwell, from 5 ns after the code changed
let code = 0
dowhile code < 32
  let tfrom = 36n + code*12n + 5n
  meas tran ta when v(p0)=$HALF rise=1 td=$$&tfrom
  meas tran tb when v(p0)=$HALF rise=2 td=$$&tfrom
  let dwell_end = tfrom + 7n
  if tb > dwell_end
    echo "error: band $$&code measured past its dwell"
  end
  let f = 1/(tb-ta)/1e6
  echo band{$$&code}_mhz = $$&f
  let code = code + 1
end
rusage trantime
.endc
.end
