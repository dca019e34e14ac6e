* comparator decision time by hand, latch small-signal figures and one timed step
.param vhalf={0.85*1.8/128}
.param cm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.2n 50p 50p 4n 14n)
xdut clk inp inn q qb vdd vss comparator

* INPUT
* The first evaluation leaves Q high, the second takes it low on half an LSB.
vcmi cmi 0 {cm}
vdiff vd 0 pwl(0 0 0.1n 0 0.15n {vhalf} 16n {vhalf} 16.05n {-vhalf})
einp inp cmi vd 0 0.5
einn inn cmi vd 0 -0.5

* LATCH HOLD
* For the small-signal run the Di nodes are pulled to ground, which releases the
* pulldowns, and the latch outputs are tied at DC only, which holds the latch at its
* metastable point. The ties are resistors switched by alter, since a switch element
* keeps its transient state in an ac analysis.
rdp xdut.dip 0 1e13
rdn xdut.din 0 1e13
rtie xdut.outp tie 1e13
ltie tie xdut.outn 1e9
iprobe xdut.outn xdut.outp dc 0 ac 0

.control
set noaskquit
set num_threads=1
let vsup = @vdd[dc]
let vlevel = vsup/2
let olevel = vsup/10

* TIMED STEP
tran 2p 30n 0 2p
meas tran tclk when v(clk)=vlevel rise=2
let tend = tclk + 9.5n
let outhigh = (v(xdut.outp) + v(xdut.outn))/2 + abs(v(xdut.outp) - v(xdut.outn))/2
let dicm = (v(xdut.dip) + v(xdut.din))/2
let displit = v(xdut.dip) - v(xdut.din)
let outsplit = v(xdut.outn) - v(xdut.outp)
meas tran tout when outhigh=olevel rise=1 from=tclk to=tend
meas tran tmid when v(xdut.outn)=vlevel rise=1 from=tclk to=tend
meas tran tq when v(q)=vlevel fall=1 from=tclk to=tend
meas tran vtrip find dicm at=tout
meas tran split find displit at=tout
meas tran imbalance find outsplit at=tout
let ta = tout - tclk
let latch_half = tmid - tclk
let chain = tq - tmid
let decision = tq - tclk
echo decision_step vdd $&vsup ta $&ta vtrip $&vtrip split $&split imbalance $&imbalance latch_half $&latch_half chain $&chain decision $&decision

* LATCH SMALL SIGNAL
* A differential current into the held latch sees 1/(gm - j w C), so the
* magnitude falls to 1/sqrt(2) of its low-frequency value at w = gm/C = 1/tau.
alter rdp = 1
alter rdn = 1
alter rtie = 1
alter iprobe acmag = 1
op
let vout = v(xdut.outp)
set vmeta = $&vout
ac dec 40 1e6 1e12
let z = abs(v(xdut.outp) - v(xdut.outn))
meas ac z0 find z at=1e6
let zcut = z0/sqrt(2)
meas ac fcut when z=zcut fall=1
echo decision_latch resistance $&z0 fcut $&fcut vmeta $vmeta
.endc

.end
