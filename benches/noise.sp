* comparator noise, offset and decision time over the input common mode
.param vhalf={0.85*1.8/128}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.2n 50p 50p 4n 14n)
xdut clk inp inn q qb vdd vss comparator

* INPUT
vcm cm 0 0.9
voffset vd vs 0
vdiff vs 0 dc 0 ac 1 pwl(0 0 0.1n 0 0.15n {vhalf} 16n {vhalf} 16.05n {-vhalf} 30n {-vhalf} 30.05n {vhalf})
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5

* STATIC BIAS OF THE PREAMPLIFIER
* The inductors hold the Di nodes at DC and resonate with them below 100 Hz, so over
* the integrated band the drain noise current is integrated on the node capacitance.
vctl ctl 0 0
sp xdut.dip dp ctl 0 bias_switch
sn xdut.din dn ctl 0 bias_switch
lp dp bp 1e9
ln dn bn 1e9
vbp bp 0 1.2
vbn bn 0 1.2
.model bias_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* SECOND STAGE HOLDS AND PROBES
* A switch conducts only in DC here (ngspice models it open in .ac and .noise), so the
* Di clamp for the second-stage .noise is a resistor that the control block alters.
rdp xdut.dip dq 1e13
rdn xdut.din dq 1e13
vdq dq 0 1.2
so xdut.outp oqp ctlo 0 bias_switch
son xdut.outn oqn ctlo 0 bias_switch
loqp oqp oq 1e9
loqn oqn oq 1e9
voq oq 0 0.2
vctlo ctlo 0 0
iout xdut.outp 0 dc 0 ac 1
ikd xdut.dip xdut.tail dc 0 pwl(0 0 1 0)
iko xdut.outp 0 dc 0 pwl(0 0 1 0)

.control
set noaskquit
set num_threads=1
let vsup = @vdd[dc]
let vhalf_in = 0.85*1.8/128
let vlevel = vsup/2
let olevel = vsup/10
foreach cmv 0.6525 0.725 0.8 0.86 0.9 0.925
  unset vstart shift ta vtrip gain tdec voff gm id states probe_times probe_run probe_x probe_echo pilot tneed xcur pnext
  alter vcm dc = $cmv

  * static offset first, with the Di nodes held near the middle of their swing
  alter voffset dc = 0
  let vmid = 0.75*vsup
  alter vbp dc = $&vmid
  alter vbn dc = $&vmid
  alter vctl dc = 1
  dc vdiff -0.2 0.2 2m
  let idiff = i(vbp) - i(vbn)
  meas dc vstart when idiff=0
  set vstart = $&vstart
  set shift = $&vstart
  alter vctl dc = 0

  * Under mismatch the latch moves the trip point away from the static offset, so
  * the half-LSB steps are moved by half an LSB at a time, up to an LSB either way,
  * until they straddle it. Steps that never straddle, or decisions against the
  * input's sense, count as no decision in the window.
  set straddled = 0
  set tries = 0
  while $straddled = 0
    alter voffset dc = $shift
    tran 10p 42.5n 0 10p
    meas tran tclk1 when v(clk)=vlevel rise=1
    meas tran tclk2 when v(clk)=vlevel rise=2
    meas tran tclk3 when v(clk)=vlevel rise=3

    * Ta: clock edge to the first latch output leaving ground, on the first try, where
    * the first evaluation sees exactly half an LSB beyond the static offset. A latch
    * that does not leave ground within the window integrates for the whole window.
    if $tries = 0
      let outhigh = (v(xdut.outp) + v(xdut.outn))/2 + abs(v(xdut.outp) - v(xdut.outn))/2
      let dicm = (v(xdut.dip) + v(xdut.din))/2
      let displit = v(xdut.din) - v(xdut.dip)
      let tend1 = tclk1 + 9.9n
      let tout = tend1
      meas tran tout when outhigh=olevel rise=1 from=tclk1 to=tend1
      meas tran vtrip find dicm at=tout
      meas tran split find displit at=tout
      let ta = tout - tclk1
      let gain = split/vhalf_in
      set ta = $&ta
      set vtrip = $&vtrip
      set gain = $&gain
    end

    let tend2 = tclk2 + 9.5n
    let tend3 = tclk3 + 9.5n
    meas tran q2 find v(q) at=tend2
    meas tran q3 find v(q) at=tend3
    let state = 2*(q2 gt vlevel) + (q3 gt vlevel)
    let moved = abs($shift - $vstart)/vhalf_in
    if state = 1
      set straddled = 1
    else
      if state = 2 or moved gt 1.5 or $tries gt 3
        set straddled = -1
      end
    end
    if state = 3
      let next = $shift - vhalf_in
      set shift = $&next
    end
    if state = 0
      let next = $shift + vhalf_in
      set shift = $&next
    end
    let count = $tries + 1
    set tries = $&count
  end

  * decision times, Q falls on the lower step and rises on the upper one
  if $straddled = 1
    let tq2to = tclk2 + 10n
    let tq3to = tclk3 + 10n
    meas tran tq2 when v(q)=vlevel fall=1 from=tclk2 to=tq2to
    meas tran tq3 when v(q)=vlevel rise=1 from=tclk3 to=tq3to
    let tdec = tq2 - tclk2
    if tq3 - tclk3 gt tdec
      let tdec = tq3 - tclk3
    end
    set tdec = $&tdec
  else
    set tdec = none
  end

  * SENSITIVITY PROBES
  * Short evaluations from a settled reset: a reference, a 20 uV input step, a charge
  * kick on dip at Ta/2 and charge kicks on outp at Ta/2 and Ta. Every run carries
  * every pulse, at zero where it is not the probe, so that all take the same
  * breakpoints and their differences are clean. The input step comes at the top of
  * the clock edge, before the tail conducts, because runs that differ through the
  * edge itself differ by femtoseconds of timing, worth 0.1 mV of latch split. Two
  * pilot runs at the static offset first move the reference onto the trip point by a
  * secant step, taken where the pilot's latch split reaches 50 mV. By then the latch
  * regenerates, so the step also takes in the latch's own offset, which under mismatch
  * can put the trip point more than half an LSB from the static offset.
  let tzero = 0.3n
  let ts1 = tzero + 0.5*$ta
  let ts2 = tzero + $ta
  let ts3 = tzero + 1.5*$ta
  let ts4 = tzero + 2.5*$ta
  let width = $ta/20
  let tstop = tzero + 3.5*$ta + 0.2n
  let tmax = $ta/30
  if tmax lt 1p
    let tmax = 1p
  end
  let kick = 5e-18
  let step = 20u
  let edge = tzero - 25p
  let tx = tzero + 25p
  let ux = tx + 1p
  let amp = kick/width
  let ramp = width/10
  let e1 = ts1 + ramp
  let f1 = ts1 + width
  let g1 = f1 + ramp
  let e2 = ts2 + ramp
  let f2 = ts2 + width
  let g2 = f2 + ramp
  alter @vclk[pulse] = [ 0 $&vsup $&edge 50p 50p 30n 60n ]
  alter @vdiff[pwl] = [ 0 0 1 0 ]
  set probe_times = ( $&ts1 $&e1 $&f1 $&g1 $&ts2 $&e2 $&f2 $&g2 $&ts3 $&ts4 )
  set probe_run = ( $&tmax $&tstop $&amp $&step $&tx $&ux )
  set probe_echo = "cm $cmv t0 $&tzero w $&width q $&kick dx $&step ts1 $&ts1 ts2 $&ts2 ts3 $&ts3 ts4 $&ts4"
  alter @ikd[pwl] = [ 0 0 $probe_times[1] 0 $probe_times[2] 0 $probe_times[3] 0 $probe_times[4] 0 ]
  alter @iko[pwl] = [ 0 0 $probe_times[1] 0 $probe_times[2] 0 $probe_times[3] 0 $probe_times[4] 0 $probe_times[5] 0 $probe_times[6] 0 $probe_times[7] 0 $probe_times[8] 0 ]

  alter voffset dc = $vstart
  alter @vdiff[pwl] = [ 0 0 $probe_run[5] 0 $probe_run[6] 0 1 0 ]
  tran $probe_run[1] $probe_run[2] 0 $probe_run[1]
  let split = v(xdut.outp) - v(xdut.outn)
  let tpilot = vecmin(time + (abs(split) lt 50m))
  let tlast = $probe_run[2] - 2*$probe_run[1]
  if tpilot gt tlast
    let tpilot = tlast
  end
  meas tran ypilot find split at=tpilot
  set pilot = ( $&tpilot $&ypilot )
  alter @vdiff[pwl] = [ 0 0 $probe_run[5] 0 $probe_run[6] $probe_run[4] 1 $probe_run[4] ]
  tran $probe_run[1] $probe_run[2] 0 $probe_run[1]
  let split = v(xdut.outp) - v(xdut.outn)
  meas tran ystep find split at=$pilot[1]
  let slope = (ystep - $pilot[2])/$probe_run[4]
  let xtrip = $vstart
  if slope ne 0
    let xtrip = $vstart - $pilot[2]/slope
  end
  if abs(xtrip - $vstart) gt 4*vhalf_in
    let xtrip = $vstart
  end
  * Further secant steps, three at most, each with its own slope, until the
  * reference's split stays under 50 mV for 3.5 kick widths past the last kick, which
  * the post needs. A long integration can leave the first step's residue too large.
  let tneed = $probe_times[5] + 3.5*($probe_times[7] - $probe_times[5])
  set tneed = $&tneed
  set xcur = $&xtrip
  repeat 3
    alter voffset dc = $xcur
    alter @vdiff[pwl] = [ 0 0 $probe_run[5] 0 $probe_run[6] 0 1 0 ]
    tran $probe_run[1] $probe_run[2] 0 $probe_run[1]
    let split = v(xdut.outp) - v(xdut.outn)
    let tnext = vecmin(time + (abs(split) lt 50m))
    if tnext ge $tneed
      break
    end
    meas tran ynext find split at=tnext
    set pnext = ( $&tnext $&ynext )
    alter @vdiff[pwl] = [ 0 0 $probe_run[5] 0 $probe_run[6] $probe_run[4] 1 $probe_run[4] ]
    tran $probe_run[1] $probe_run[2] 0 $probe_run[1]
    let split = v(xdut.outp) - v(xdut.outn)
    meas tran ynstep find split at=$pnext[1]
    let slope = (ynstep - $pnext[2])/$probe_run[4]
    let xnext = $xcur
    if slope ne 0
      let xnext = $xcur - $pnext[2]/slope
    end
    if abs(xnext - $vstart) gt 4*vhalf_in
      break
    end
    set xcur = $&xnext
  end
  set probe_x = $xcur

  foreach probe 0 1 2 3 4
    set ad = 0
    set a1 = 0
    set a2 = 0
    set ax = 0
    alter voffset dc = $probe_x
    if $probe = 1
      set ax = $probe_run[4]
    end
    if $probe = 2
      set ad = $probe_run[3]
    end
    if $probe = 3
      set a1 = $probe_run[3]
    end
    if $probe = 4
      set a2 = $probe_run[3]
    end
    alter @vdiff[pwl] = [ 0 0 $probe_run[5] 0 $probe_run[6] $ax 1 $ax ]
    alter @ikd[pwl] = [ 0 0 $probe_times[1] 0 $probe_times[2] $ad $probe_times[3] $ad $probe_times[4] 0 ]
    alter @iko[pwl] = [ 0 0 $probe_times[1] 0 $probe_times[2] $a1 $probe_times[3] $a1 $probe_times[4] 0 $probe_times[5] 0 $probe_times[6] $a2 $probe_times[7] $a2 $probe_times[8] 0 ]
    tran $probe_run[1] $probe_run[2] 0 $probe_run[1]
    if $probe = 0
      let dicm = (v(xdut.dip) + v(xdut.din))/2
      let ocm = (v(xdut.outp) + v(xdut.outn))/2
      meas tran dq1 find dicm at=$probe_times[1]
      meas tran dq2 find dicm at=$probe_times[5]
      meas tran dq3 find dicm at=$probe_times[9]
      meas tran dq4 find dicm at=$probe_times[10]
      meas tran oq1 find ocm at=$probe_times[1]
      meas tran oq2 find ocm at=$probe_times[5]
      meas tran oq3 find ocm at=$probe_times[9]
      meas tran oq4 find ocm at=$probe_times[10]
      set states = ( $&dq1 $&oq1 $&dq2 $&oq2 $&dq3 $&oq3 $&dq4 $&oq4 )
    end
    linearize v(xdut.outp) v(xdut.outn) v(xdut.dip) v(xdut.din)
    wrdata probe_{$cmv}_$probe v(xdut.outp) v(xdut.outn) v(xdut.dip) v(xdut.din)
  end
  alter @ikd[pwl] = [ 0 0 1 0 ]
  alter @iko[pwl] = [ 0 0 1 0 ]
  alter @vclk[pulse] = [ $&vsup 0 0.2n 50p 50p 4n 14n ]
  alter @vdiff[pwl] = [ 0 0 0.1n 0 0.15n $&vhalf_in 16n $&vhalf_in 16.05n -$&vhalf_in 30n -$&vhalf_in 30.05n $&vhalf_in ]

  * preamplifier held at its mid-integration point
  let vmid = (vsup + $vtrip)/2
  alter vbp dc = $&vmid
  alter vbn dc = $&vmid
  alter voffset dc = $vstart
  alter vctl dc = 1
  noise v(xdut.dip,xdut.din) vdiff dec 20 1e4 1e11
  setplot previous
  wrdata noise_$cmv inoise_spectrum

  alter voffset dc = 0
  dc vdiff -0.2 0.2 2m
  let idiff = i(vbp) - i(vbn)
  let gmv = -deriv(idiff)
  let idrain = -(i(vbp) + i(vbn))/2
  meas dc voff when idiff=0
  meas dc gm find gmv at=voff
  meas dc id find idrain at=voff
  set voff = $&voff
  set gm = $&gm
  set id = $&id
  alter vctl dc = 0

  * SECOND STAGE ALONG THE EVALUATION
  * The Di nodes are clamped and the latch outputs held at the states the reference
  * probe passed at Ta/2, Ta, 3Ta/2 and 5Ta/2. Each .noise refers the second stage
  * to a current injected at outp, the node that the kicks probed.
  alter rdp = 1
  alter rdn = 1
  alter vctlo dc = 1
  foreach k 1 2 3 4
    if $k = 1
      alter vdq dc = $states[1]
      alter voq dc = $states[2]
    end
    if $k = 2
      alter vdq dc = $states[3]
      alter voq dc = $states[4]
    end
    if $k = 3
      alter vdq dc = $states[5]
      alter voq dc = $states[6]
    end
    if $k = 4
      alter vdq dc = $states[7]
      alter voq dc = $states[8]
    end
    noise v(xdut.outp,xdut.outn) iout dec 20 1e4 1e11
    setplot previous
    wrdata noise_{$cmv}_s$k inoise_spectrum
  end
  alter rdp = 1e13
  alter rdn = 1e13
  alter vctlo dc = 0

  echo noise_probe $probe_echo d1 $states[1] o1 $states[2] d2 $states[3] o2 $states[4] d3 $states[5] o3 $states[6] d4 $states[7] o4 $states[8]
  echo noise_point cm $cmv vdd $&vsup ta $ta vtrip $vtrip gain $gain offset $voff gm $gm id $id tdec $tdec
  destroy all
end
.endc

.end
