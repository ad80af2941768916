* ring, vtoi and bias noise at one of the cycle's bias points, ring nodes and rails held
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.include "$RING"
.temp $TEMP
* klu gives wrong .noise results, so the default solver is pinned here in case a header selects klu
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0

* enable through a kit buffer, band bits through 1 kohm
ven enin 0 dc {vdd}
xden enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
$BANDS

* bias with the pump reference on icp; vctrl held quiet at vmid, since the filter's and pump's
* noise are counted apart
xbias vdd vss en icp iring vmid bias
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
vctrl vctrl 0 dc $VCTRL ac 1
xvtoi vdd vss en en vctrl vmid iring vpg vng vpf vnf vtoi
xring vdd vss en vpg vng vpf vnf $BAND_NODES n0 n1 n2 n3 n4 n5 n6 n7 $RAILS ring_rails

* every ring node and rail held at its value at the bias point; the output is the sum of the
* currents injected into them, each weighted by its node's ISF in rad/fC
$HOLDS
bout out 0 v=$WEIGHTED

.control
set filetype=ascii
$POINTS
.endc
.end
