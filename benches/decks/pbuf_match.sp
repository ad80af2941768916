* pbuf 0 with the divider against pbuf 1 with its dummy, same ring node edge at $FREQ Hz
.include "$HEADER"
.include "$NETLIST"
.include "$STANDARD"

.param freq=$FREQ period={1/freq} edge=150p vhalf={vdd/2}
.param t4={1n+4*period} t8={1n+8*period}

vsupply vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* one ring-like source into two equal source resistors
vring src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xrs0 src ring0 vss sky130_fd_pr__res_high_po_0p35 l=1
xrs1 src ring1 vss sky130_fd_pr__res_high_po_0p35 l=1
vsense0 ring0 in0 0
vsense1 ring1 in1 0

xbuf0 vdd vss in0 out0 aux0 pbuf
xbuf1 vdd vss in1 out1 aux1 pbuf
cout0 out0 vss 100f
cout1 out1 vss 100f
xdiv vdd vss aux0 high vss vss vss fb div
xdummy vdd vss aux1 divdummy
xmon0 vdd vss aux0 monload
xmon1 vdd vss aux1 monload

.option method=trap
.tran {period/200} {t8} 0 {period/200}

.meas tran out0rise when v(out0)=vhalf rise=5
.meas tran out1rise when v(out1)=vhalf rise=5
.meas tran out0fall when v(out0)=vhalf fall=5
.meas tran out1fall when v(out1)=vhalf fall=5
.meas tran aux0rise when v(aux0)=vhalf rise=5
.meas tran aux1rise when v(aux1)=vhalf rise=5
.meas tran aux0fall when v(aux0)=vhalf fall=5
.meas tran aux1fall when v(aux1)=vhalf fall=5
.meas tran in0rise when v(in0)=vhalf rise=5
.meas tran in1rise when v(in1)=vhalf rise=5
.meas tran charge0 integ i(vsense0) from=t4 to='t4+period/2'
.meas tran charge1 integ i(vsense1) from=t4 to='t4+period/2'
.meas tran out_skew_rise_ps param='(out1rise-out0rise)*1e12'
.meas tran out_skew_fall_ps param='(out1fall-out0fall)*1e12'
.meas tran aux_skew_rise_ps param='(aux1rise-aux0rise)*1e12'
.meas tran aux_skew_fall_ps param='(aux1fall-aux0fall)*1e12'
.meas tran ring_skew_ps param='(in1rise-in0rise)*1e12'
.meas tran input_mismatch_pct param='(charge1-charge0)/charge0*100'
.end
