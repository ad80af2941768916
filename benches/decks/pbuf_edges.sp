* pbuf edges and input capacitance, ring-like input at $FREQ Hz with swing $SWING of vdd
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param freq=$FREQ period={1/freq} swing=$SWING
.param low={vdd*(1-swing)/2} high={vdd*(1+swing)/2} edge=150p

vsupply vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vss vss 0 0

* ring node, slow edges through a kit poly resistor
vring src 0 pulse({low} {high} 1n {edge} {edge} {period/2-edge} {period})
xrs src ring vss sky130_fd_pr__res_high_po_0p35 l=1
vsense ring in 0

xbuf vddbuf vss in out aux pbuf
cout out vss 100f
xdummy vdd vss aux divdummy
xmon vdd vss aux monload

.option method=trap
.tran {period/200} {1n+8*period} 0 {period/200}
.param t4={1n+4*period} t6={1n+6*period} t8={1n+8*period} vlow={0.2*vdd} vhigh={0.8*vdd} vhalf={vdd/2}

.meas tran rise trig v(out) val=vlow rise=5 targ v(out) val=vhigh rise=5
.meas tran fall trig v(out) val=vhigh fall=5 targ v(out) val=vlow fall=5
.meas tran aux_rise trig v(aux) val=vlow rise=5 targ v(aux) val=vhigh rise=5
.meas tran aux_fall trig v(aux) val=vhigh fall=5 targ v(aux) val=vlow fall=5
.meas tran delay_rise trig v(in) val=vhalf rise=5 targ v(out) val=vhalf rise=5
.meas tran delay_fall trig v(in) val=vhalf fall=5 targ v(out) val=vhalf fall=5
.meas tran in_high max v(in) from=t4 to=t6
.meas tran in_low min v(in) from=t4 to=t6
.meas tran charge integ i(vsense) from=t4 to='t4+period/2'
.meas tran supply avg i(vbuf) from=t4 to=t8
.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran aux_rise_ps param='aux_rise*1e12'
.meas tran aux_fall_ps param='aux_fall*1e12'
.meas tran delay_rise_ps param='delay_rise*1e12'
.meas tran delay_fall_ps param='delay_fall*1e12'
.meas tran input_ff param='charge/(in_high-in_low)*1e15'
.meas tran power_uw param='-supply*vdd*1e6'

.end
