vtoi transfer, stage current against vctrl with four ring stages as the load
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
.option method=trap

* supplies: bias and vtoi on their own rail for the power figure
vcore vddc 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* enable through a kit buffer
ven enin 0 {vdd}
xdrv enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xbias vddc vss en icp iring vmid bias
xvtoi vddc vss en vctrl vmid iring vpg vng vtoi
vctrl vctrl 0 0.85

* pump reference diode on icp
xpump icp icp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* four ring stages, header and footer as in cells/ring.sch, joined through an ammeter
.subckt stage vdd vss vpg vng top bottom
xheader top vpg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=$HEADER_W nf=$HEADER_NF ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xfooter bottom vng vss vss sky130_fd_pr__nfet_01v8 L=1 W=$FOOTER_W nf=$FOOTER_NF ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends
xs0 vdd vss vpg vng t0 b0 stage
vs0 t0 b0 0
xs1 vdd vss vpg vng t1 b1 stage
vs1 t1 b1 0
xs2 vdd vss vpg vng t2 b2 stage
vs2 t2 b2 0
xs3 vdd vss vpg vng t3 b3 stage
vs3 t3 b3 0
cpg vpg vss 30f
cng vng vss 30f

.control
set num_threads=1
op
let vm = v(vmid)
let vmid_v = vm
print vmid_v
set vmidval = "$$&vm"
let core_power_uw = {vdd} * -i(vcore) * 1e6
print core_power_uw

dc vctrl 0.3 1.5 0.005
let istage = i(vs0)
let slope = deriv(istage)
let ratio = slope / istage
meas dc ilow find istage at=0.5
meas dc imid find istage at=$$vmidval
meas dc ihigh find istage at=1.2
meas dc gmid find ratio at=$$vmidval
meas dc gwindow min ratio from=0.5 to=1.2
meas dc slopemin min slope from=0.4 to=1.4
let istage_low_ua = ilow * 1e6
let istage_mid_ua = imid * 1e6
let istage_high_ua = ihigh * 1e6
let tuning_low_pct = 100 * (ilow / imid - 1)
let tuning_high_pct = 100 * (ihigh / imid - 1)
let gm_over_i_per_v = gmid
let gm_over_i_min_per_v = gwindow
let slope_min_ua_per_v = slopemin * 1e6
print istage_low_ua istage_mid_ua istage_high_ua tuning_low_pct tuning_high_pct gm_over_i_per_v gm_over_i_min_per_v slope_min_ua_per_v
set wr_singlescale
set wr_vecnames
wrdata transfer.txt istage slope ratio v(vpg) v(vng) v(xvtoi.fold) v(xvtoi.sa) v(xvtoi.sb) v(xvtoi.xlow)

* i0 over temperature, vctrl held at vmid
set temp = -40
op
alter vctrl dc = v(vmid)
op
let i0_m40_ua = i(vs0) * 1e6
print i0_m40_ua
set temp = 27
op
alter vctrl dc = v(vmid)
op
let i0_27_ua = i(vs0) * 1e6
print i0_27_ua
set temp = 125
op
alter vctrl dc = v(vmid)
op
let i0_125_ua = i(vs0) * 1e6
print i0_125_ua
.endc
.end
