* behavioural ring, vtoi and divider for the loop's settling run

* f = f0 (1 + kvco1 (v - vmid) + kvco2 (v - vmid)^2), clamped to low..high times f0
.subckt vco_behavioural vdd vss vctrl fb f0=700e6 kvco1=0.57 kvco2=0 vmid=0.85 n=14
+ cin=50f low=0.25 high=2.5 edge=75p

* tanh gain for a 20-80 % edge near the given one at f0/n
.param sharpness={1.386/(6.283185307179586*f0/n*edge)}

* control input, high impedance
cin vctrl vss {cin}

* ring frequency in GHz, readable as v(xname.freq)
bfreq freq 0 v={1e-9*f0}*min(max(1 + {kvco1}*(v(vctrl,vss) - {vmid}) + {kvco2}*(v(vctrl,vss) - {vmid})^2, {low}), {high})

* fb phase in cycles, integrated on 1 pF: one volt a cycle
* A phase integrator keeps the frequency exact at any step; the first model's quadrature pair
* lost (wh)^2/12 of its rotation to trap integration and needed its own amplitude loop.
* The integrator is idle in the operating point, so that the phase starts at zero.
bphase 0 phase i={1e-3/n}*v(freq)*(time > 0 ? 1 : 0)
cphase phase 0 1p
rphase phase 0 1e12

* fb edge, rail to rail, rising at every whole cycle
* The 20 fF filter gives the edge a capacitor, so that the time step is cut across it.
bedge edge 0 v=tanh({sharpness}*sin(6.283185307179586*v(phase)))
redge edge edgef 1k
cedge edgef 0 20f
bout out 0 v=v(vss) + (v(vdd) - v(vss))*(1 + v(edgef))/2
rout out fb 200
.ends vco_behavioural
