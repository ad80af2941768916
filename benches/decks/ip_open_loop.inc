* whole ip with the pump idle and vctrl forced, for the open-loop oscillator decks
* parameters: band0..band4 (0 or 1), vforce (V), release (s, when en_ring rises; 0 holds it high)

vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vctrl vctrl 0 {vforce}

* enables through kit buffers
venb enb_in 0 pwl 0 {vdd}
venr enr_in 0 pwl 0 {release > 0 ? 0 : vdd} {max(release, 1p)} {release > 0 ? 0 : vdd} {max(release, 1p) + 50p} {vdd}
xdrv_enb enb_in 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__buf_2
xdrv_enr enr_in 0 0 vdrv vdrv en_ring sky130_fd_sc_hd__buf_2

* static control bits through a source resistance
rb0 b0 b0_in 1k
rb1 b1 b1_in 1k
rb2 b2 b2_in 1k
rb3 b3 b3_in 1k
rb4 b4 b4_in 1k
vb0 b0_in 0 {band0 * vdd}
vb1 b1_in 0 {band1 * vdd}
vb2 b2_in 0 {band2 * vdd}
vb3 b3_in 0 {band3 * vdd}
vb4 b4_in 0 {band4 * vdd}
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
