* behavioural ring, vtoi and divider for the loop's settling run

* f = f0 (1 + kvco1 (v - vmid) + kvco2 (v - vmid)^2), clamped to low..high times f0
.subckt vco_behavioural vdd vss vctrl fb f0=700e6 kvco1=0.57 kvco2=0 vmid=0.85 n=14 tdelay=300p
+ cin=50f low=0.25 high=2.5 edge=75p

* tanh gain for a 20-80 % edge near the given one at f0/n
.param sharpness={1.386/(6.283185307179586*f0/n*edge)}

* control input, high impedance
cin vctrl vss {cin}

* ring frequency in GHz (readable as v(xname.freq)) and fb angular frequency in Grad/s
bfreq freq 0 v={1e-9*f0}*min(max(1 + {kvco1}*(v(vctrl,vss) - {vmid}) + {kvco2}*(v(vctrl,vss) - {vmid})^2, {low}), {high})
bomega omega 0 v={6.283185307179586/n}*v(freq)

* quadrature pair at f/n with weak amplitude regulation
* The pull at time 0 sets x = 1 and y = 0 in the operating point, because the pair
* has no other start. With uic the capacitor initial conditions do the same.
cx x 0 1p ic=1
cy y 0 1p ic=0
bx 0 x i=1e-3*v(omega)*(-v(y) + 0.05*(1 - v(x)^2 - v(y)^2)*v(x)) + (time <= 0 ? 1 - v(x) : 0)
by 0 y i=1e-3*v(omega)*(v(x) + 0.05*(1 - v(x)^2 - v(y)^2)*v(y)) + (time <= 0 ? -v(y) : 0)

* divider delay as a phase lag at the present frequency
bphase shifted 0 v=v(x)*cos(1e9*v(omega)*{tdelay}) + v(y)*sin(1e9*v(omega)*{tdelay})

* fb edge, rail to rail
* The 20 ps filter gives the edge a capacitor, so that the time step is cut across it.
bedge edge 0 v=tanh({sharpness}*v(shifted))
redge edge edgef 1k
cedge edgef 0 20f
bout out 0 v=v(vss) + (v(vdd) - v(vss))*(1 + v(edgef))/2
rout out fb 200
.ends vco_behavioural
