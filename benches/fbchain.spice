* behavioural oscillator and feedback dividers for the settling run, fitted at each corner

* The feedback phase is kept as a unit vector (x, y) turning at the fitted feedback frequency,
* so no node grows with time and the solver's relative tolerance never eats the phase.
* fb rises where y crosses zero upwards. The 1 nF nodes keep the currents near 1 A.
.subckt fbchain vtune fb vdd vss f0=240e6 v0=0.6 k1=9e6 k2=0 hold=1e8 i0=0 i1=0 cvt=1f
cx x vss 1n
cy y vss 1n
bx vss x i=1n*(-6.283185307*(f0+k1*(v(vtune,vss)-v0)+k2*(v(vtune,vss)-v0)**2)*v(y,vss)
+ + hold*(1-v(x,vss)**2-v(y,vss)**2)*v(x,vss))
by vss y i=1n*(6.283185307*(f0+k1*(v(vtune,vss)-v0)+k2*(v(vtune,vss)-v0)**2)*v(x,vss)
+ + hold*(1-v(x,vss)**2-v(y,vss)**2)*v(y,vss))

* the oscillator's own load on vtune, measured in oscillation at the same corner
bvt vtune vss i=i0+i1*(v(vtune,vss)-v0)
cvt vtune vss {cvt}

* 20 mV of y is about 13 ps of edge at 240 MHz
bfb drive vss v=v(vdd,vss)*(0.5+0.5*tanh(v(y,vss)/0.02))
rfb drive fb 200
.ends fbchain
