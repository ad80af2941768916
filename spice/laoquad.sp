* laoquad analog ip: loop, ring and phase buffers
* band b0..b4 (code 0 fastest), ratio r0..r2 (n = 12 + code), preset and enables come from the control logic
* en_bias powers the references, vtoi and the pump, en_ring releases the ring; preset holds vctrl at vmid with the pump off

.subckt laoquad vdd vss ref en_bias en_ring rstn preset b0 b1 b2 b3 b4 r0 r1 r2 p0 p1 p2 p3 p4 p5 p6 p7 wide vctrl

* references
xbias vdd vss en_bias icp iring vmid bias

* phase detector, pump and filter
xpfd vdd vss ref fb rstn up upb dn dnb wide pfd
xcp vdd vss en_bias up upb dn dnb icp vctrl vmid preset cp
xlpf vctrl vss lpf

* oscillator
xvtoi vdd vss en_bias en_ring vctrl vmid iring vpg vng vpf vnf vtoi
xring vdd vss en_ring vpg vng vpf vnf b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 n5 n6 n7 ring

* phase buffers, each aux output with the same load
xbuf0 vdd vss n0 p0 a0 pbuf
xbuf1 vdd vss n1 p1 a1 pbuf
xbuf2 vdd vss n2 p2 a2 pbuf
xbuf3 vdd vss n3 p3 a3 pbuf
xbuf4 vdd vss n4 p4 a4 pbuf
xbuf5 vdd vss n5 p5 a5 pbuf
xbuf6 vdd vss n6 p6 a6 pbuf
xbuf7 vdd vss n7 p7 a7 pbuf
xdiv vdd vss a0 rstn r0 r1 r2 fb div
xdummy1 vdd vss a1 divdummy
xdummy2 vdd vss a2 divdummy
xdummy3 vdd vss a3 divdummy
xdummy4 vdd vss a4 divdummy
xdummy5 vdd vss a5 divdummy
xdummy6 vdd vss a6 divdummy
xdummy7 vdd vss a7 divdummy

* the monitor's input load, until the monitor exists
xmon0 vdd vss a0 monload
xmon1 vdd vss a1 monload
xmon2 vdd vss a2 monload
xmon3 vdd vss a3 monload
xmon4 vdd vss a4 monload
xmon5 vdd vss a5 monload
xmon6 vdd vss a6 monload
xmon7 vdd vss a7 monload
.ends laoquad
