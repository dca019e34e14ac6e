.subckt comparator_noise clk vdd dip din tail outp outn lt vss
+ gm_m1=0 gm_m2=0 gm_m9=0 gm_m10=0 gm_m11=0 gm_m12=0 gm_m13=0 gm_m14=0
+ gamma=1.3 temp=27 ts=10p threshold=0.4 softness=0.05
.param density = {4*1.380649e-23*(temp + 273.15)*gamma}

* SOURCES
* A Gaussian held for ts with sigma s has the one-sided density 2 s^2 ts below 1/(2 ts).
* The steps start ts/3 late so that none falls on a clock edge of the benches, where
* ngspice fails with a timestep too small.
vm1 n1 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m1/(2*ts))} 0)
vm2 n2 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m2/(2*ts))} 0)
vm9 n9 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m9/(2*ts))} 0)
vm10 n10 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m10/(2*ts))} 0)
vm11 n11 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m11/(2*ts))} 0)
vm12 n12 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m12/(2*ts))} 0)
vm13 n13 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m13/(2*ts))} 0)
vm14 n14 0 dc 0 trrandom(2 {ts} {ts/3} {sqrt(density*gm_m14/(2*ts))} 0)

* GATES
* Each source runs only while its device conducts. A source left on would keep pushing
* noise into the latch after a pulldown has let go, while the latch still amplifies it.
* input pair, while the clock holds the tail on
b1 dip tail i = v(n1)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))
b2 din tail i = v(n2)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))
* latch p, while the latch tail feeds lt and the gate sits below it
b9 outp lt i = v(n9)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))*0.5*(1 + tanh((v(lt) - v(outn) - threshold)/softness))
b10 outn lt i = v(n10)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))*0.5*(1 + tanh((v(lt) - v(outp) - threshold)/softness))
* latch n, once the opposite output has risen
b11 outp vss i = v(n11)*0.5*(1 + tanh((v(outn) - v(vss) - threshold)/softness))
b12 outn vss i = v(n12)*0.5*(1 + tanh((v(outp) - v(vss) - threshold)/softness))
* pulldowns, in evaluation while their Di gate is still high
b13 outp vss i = v(n13)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))*0.5*(1 + tanh((v(dip) - v(vss) - threshold)/softness))
b14 outn vss i = v(n14)*0.5*(1 + tanh((v(clk) - v(vdd)/2)/softness))*0.5*(1 + tanh((v(din) - v(vss) - threshold)/softness))
.ends comparator_noise
