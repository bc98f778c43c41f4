* behavioural oscillator and feedback dividers for the settling run, fitted at each corner

* The feedback phase is f0 t plus the integral of the fitted frequency change, in radians on ph.
* The clock term comes from the simulator's time itself, so it carries no integration error and
* needs no small steps; ph stays within a few radians, so the relative tolerance never eats it.
* fb rises where the phase passes a whole turn, half a feedback period after t0.
.subckt fbchain vtune fb vdd vss f0=240e6 v0=0.6 k1=9e6 k2=0 i0=0 i1=0 cvt=1f t0=0
cph ph vss 1n
bph vss ph i=1n*6.283185307*(k1*(v(vtune,vss)-v0)+k2*(v(vtune,vss)-v0)**2)

* the oscillator's own load on vtune, measured in oscillation at the same corner
bvt vtune vss i=i0+i1*(v(vtune,vss)-v0)
cvt vtune vss {cvt}

* 20 mV of the sine is about 13 ps of edge at 240 MHz
bfb drive vss v=v(vdd,vss)*(0.5+0.5*tanh(sin(6.283185307*f0*(time-t0)+3.141592654+v(ph,vss))/0.02))
rfb drive fb 200
.ends fbchain
