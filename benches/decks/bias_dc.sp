bias and vtoi dc solution from both rails and from a supply ramp
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"
* xmu below 0.5 damps the ringing of the kit's body-resistor nodes under trap
.option method=trap xmu=0.45

* bias and vtoi with vctrl at vmid, the pump's reference diode on icp
.subckt refs vdd vss en
xbias vdd vss en icp iring vmid bias
xvtoi vdd vss en en vctrl vmid iring vpg vng vpf vnf vtoi
rctrl vctrl vmid 10k
vicp icpd icp 0
xpump icpd icpd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cpg vpg vss 3.7p
cng vng vss 1p
.ends

* three copies solved together: free, nodes started at vss, nodes started at vdd
vsupply vdd 0 {vdd}
vground vss 0 0
xdrv vdd vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xfree vdd vss en refs
xlow vdd vss en refs
xhigh vdd vss en refs
.nodeset v(xlow.xbias.vg)=0 v(xlow.xbias.nd)=0 v(xlow.xbias.od)=0 v(xlow.xbias.tail)=0 v(xlow.xbias.vr)=0 v(xlow.xbias.vr1)=0
+ v(xlow.xbias.vr2)=0 v(xlow.xbias.st)=0 v(xlow.xbias.vref)=0 v(xlow.xbias.dtop)=0 v(xlow.xvtoi.pgate)=0 v(xlow.xvtoi.ntail)=0
+ v(xlow.xvtoi.ngate)=0 v(xlow.xvtoi.sa)=0 v(xlow.xvtoi.sb)=0 v(xlow.xvtoi.xs)=0 v(xlow.xvtoi.fold)=0 v(xlow.xvtoi.xlow)=0
+ v(xlow.icp)=0 v(xlow.icpd)=0 v(xlow.iring)=0 v(xlow.vmid)=0 v(xlow.vpg)=0 v(xlow.vng)=0
.nodeset v(xhigh.xbias.vg)={vdd} v(xhigh.xbias.nd)={vdd} v(xhigh.xbias.od)={vdd} v(xhigh.xbias.tail)={vdd} v(xhigh.xbias.vr)={vdd} v(xhigh.xbias.vr1)={vdd}
+ v(xhigh.xbias.vr2)={vdd} v(xhigh.xbias.st)={vdd} v(xhigh.xbias.vref)={vdd} v(xhigh.xbias.dtop)={vdd} v(xhigh.xvtoi.pgate)={vdd} v(xhigh.xvtoi.ntail)={vdd}
+ v(xhigh.xvtoi.ngate)={vdd} v(xhigh.xvtoi.sa)={vdd} v(xhigh.xvtoi.sb)={vdd} v(xhigh.xvtoi.xs)={vdd} v(xhigh.xvtoi.fold)={vdd} v(xhigh.xvtoi.xlow)={vdd}
+ v(xhigh.icp)={vdd} v(xhigh.icpd)={vdd} v(xhigh.iring)={vdd} v(xhigh.vmid)={vdd} v(xhigh.vpg)={vdd} v(xhigh.vng)={vdd}

* a fourth copy powered up from zero during the transient. The vtoi mirror filters are bypassed for about 2.5 us
* from the ramp, so the copy is compared at 8 us.
vramp vramp 0 pwl(0 0 100n {vdd})
xdrvramp vramp vss vss vramp vramp enramp sky130_fd_sc_hd__buf_2
xramp vramp vss enramp refs

.control
set num_threads=1
set worstpct = 0
set worstmv = 0
foreach t -40 27 125
  set temp = $$t
  op
  let icp_ua = i(v.xfree.vicp) * 1e6
  let spread_pct = 100 * max(abs(i(v.xlow.vicp) / i(v.xfree.vicp) - 1), abs(i(v.xhigh.vicp) / i(v.xfree.vicp) - 1))
  let spread_mv = 1000 * max(max(abs(v(xlow.vpg) - v(xfree.vpg)), abs(v(xhigh.vpg) - v(xfree.vpg))), max(abs(v(xlow.vng) - v(xfree.vng)), abs(v(xhigh.vng) - v(xfree.vng))))
  let spread_mv = max(spread_mv, 1000 * max(abs(v(xlow.vmid) - v(xfree.vmid)), abs(v(xhigh.vmid) - v(xfree.vmid))))
  let icpfree = i(v.xfree.vicp)
  let vpgfree = v(xfree.vpg)
  let vngfree = v(xfree.vng)
  set icpfree = "$$&icpfree"
  set vpgfree = "$$&vpgfree"
  set vngfree = "$$&vngfree"
  set spreadpct = "$$&spread_pct"
  set spreadmv = "$$&spread_mv"
  set icpua = "$$&icp_ua"
  tran 2n 8u 0 5n
  meas tran icpramp avg i(v.xramp.vicp) from=7.8u to=8u
  meas tran vpgramp avg v(xramp.vpg) from=7.8u to=8u
  meas tran vngramp avg v(xramp.vng) from=7.8u to=8u
  let ramp_pct = 100 * abs(icpramp / ($$icpfree) - 1)
  let ramp_mv = 1000 * max(abs(vpgramp - ($$vpgfree)), abs(vngramp - ($$vngfree)))
  let worst_pct = max(max($$worstpct, $$spreadpct), ramp_pct)
  let worst_mv = max(max($$worstmv, $$spreadmv), ramp_mv)
  set worstpct = "$$&worst_pct"
  set worstmv = "$$&worst_mv"
  echo "temp $$t: icp $$icpua ua, nodeset spread $$spreadpct % $$spreadmv mv, ramp $$&ramp_pct % $$&ramp_mv mv"
end
let dc_spread_pct = $$worstpct
let dc_spread_mv = $$worstmv
print dc_spread_pct dc_spread_mv
if dc_spread_pct > 0.1
  echo "error: icp differs between initial states"
end
if dc_spread_mv > 1
  echo "error: vpg, vng or vmid differs between initial states"
end
.endc
.end
