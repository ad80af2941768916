* laoquad with the behavioural oscillator and divider in place of the ring, phase buffers and div
* for the settling run at corners where the whole transistor deck is too slow; vtoi stays, so
* the model adds no input capacitance of its own

.subckt laoquad_split vdd vss ref en_bias rstn preset wide vctrl fb f0=700e6 kvco1=0.57 kvco2=0 vcenter=0.85 n=12
xbias vdd vss en_bias icp iring vmid bias
xpfd vdd vss ref fb rstn up upb dn dnb wide pfd
xcp vdd vss en_bias up upb dn dnb icp vctrl vmid preset cp
xlpf vctrl vss lpf
xvtoi vdd vss en_bias en_bias vctrl vmid iring vpg vng vpf vnf vtoi
xvco vdd vss vctrl fbraw vco_behavioural f0={f0} kvco1={kvco1} kvco2={kvco2} vmid={vcenter} n={n} cin=1f
xgate fbraw rstn vss vss vdd vdd fb sky130_fd_sc_hd__and2_1
.ends laoquad_split
