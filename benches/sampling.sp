* bootstrapped sampling switches, 64 coherent samples of a near-Nyquist sine at 5 and 6.25 MS/s
.param tclk=20n
.param tstart=20n
.param amp=0.5
.param fin={31/(64*10*tclk)}
.param vpos={vcm}
.param vneg={vcm}
.param iprobe=0
.param jump=0

vdd vdd 0 {vdd}
vss vss 0 0
vcmr cmr 0 {vcm}

* TRACK CONTROL
* high from the start of cycle 0 to the falling edge of cycle 1, edges of 0.2 ns
vtrk trk 0 pulse(0 {vdd} {tstart - 0.1n} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})

* INPUT
* amp is the differential peak. For the on-resistance and leakage run vpos
* and vneg hold the two sides at the extremes, and jump swaps them once the
* switches are open.
vinp inps 0 dc 0 sin({vpos} {amp/2} {fin} {tstart}) ac 0
vinn inns 0 dc 0 sin({vneg} {-amp/2} {fin} {tstart}) ac 0 180
vjp inp inps pwl(0 0 {tstart + 1.5*tclk + 5n} 0 {tstart + 1.5*tclk + 5.2n} {jump})
vjn inn inns pwl(0 0 {tstart + 1.5*tclk + 5n} 0 {tstart + 1.5*tclk + 5.2n} {-jump})
iprp vss outp pulse(0 {iprobe} {tstart} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})
iprn vss outn pulse(0 {iprobe} {tstart} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})

* SWITCHES
xp inp outp trk vdd vss bootstrap
xn inn outn trk vdd vss bootstrap

* LOAD
* The bottom plates stay at their sampling levels, the two leading bits at
* VCM and the others at VREF. Only B0 carries the probe of the gain run, so
* the top plate answers with its weight, and 64 times that is the full-scale
* gain.
vrefb refb 0 {vref}
vb0 refb0 0 dc {vref} ac 1
vcmb cmb 0 {vcm}
xdacp outp cmb cmb refb refb refb refb0 vss cdac7
xdacn outn cmb cmb refb refb refb refb0 vss cdac7
* comparator held in reset
xcmp vss outp outn q qb vdd vss comparator

* The bridge node and the series nodes of the bridge have no DC path, so
* every node gets 1e15 ohm to ground for the operating point. Its leakage
* moves a held top plate by about a microvolt over the hold.
.option rshunt=1e15

.control
set noaskquit
set num_threads=1
let vsup = @vdd[dc]
let vrefv = @vrefb[dc]
let vcmv = @vcmr[dc]

* GAIN
* switches open, 1 MHz from B0 to the top plate
ac lin 1 1e6 1e6
let gain = 64*abs(v(outp))
let gainn = 64*abs(v(outn))
let ampv = 10^(-1/20)*vrefv*gain
echo sampling_setup vdd $&vsup vref $&vrefv vcm $&vcmv gain $&gain gainn $&gainn amp $&ampv
let vposv = vcmv + ampv/2
let vnegv = vcmv - ampv/2
let jumpv = vnegv - vposv
set ampset = $&ampv
set posset = $&vposv
set negset = $&vnegv
set jumpset = $&jumpv
destroy all

* FEED-THROUGH
* switches open, from the differential input to the held difference at
* 100 MHz, where the open switches' capacitance outweighs their leakage,
* which the leakage run measures apart
alter @vb0[acmag] = 0
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 1e8 1e8
let through = abs(v(outp) - v(outn))/2
echo sampling_through $&through
alter @vb0[acmag] = 1
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
destroy all

* NETS
* every net of each switch, the p side's first; stress is read from each
* pair's largest difference
set inner = ( gate top bot pgate well hold1 track2 hold3 track4 hold5 track6 hold7 )
set nets = ( inp outp trk vdd vss )
foreach net $inner
  set nets = ( $nets xp.$net )
end
set nets = ( $nets inn outn trk vdd vss )
foreach net $inner
  set nets = ( $nets xn.$net )
end
set sides = ( p n )

foreach period 20n 16n
  alterparam tclk = $period
  alterparam amp = $ampset
  reset
  let tcycle = $period
  let tstop = 20n + 640*tcycle
  tran 20p $&tstop 0 1n

  * SAMPLES
  * held value 1 ns after TRK falls, once the gate, the bottom plate and the
  * well have settled; the hold runs to the end of cycle 8
  let vd = v(outp) - v(outn)
  let boost = v(xp.gate) - v(inp)
  let k = 0
  while k lt 64
    let tconv = 20n + k*10*tcycle
    let tsample = tconv + 1.5*tcycle + 1n
    let tend = tconv + 9*tcycle
    let tboost1 = tconv + 1.2*tcycle
    let tboost2 = tconv + 1.45*tcycle
    meas tran held find vd at=$&tsample
    meas tran high max vd from=$&tsample to=$&tend
    meas tran low min vd from=$&tsample to=$&tend
    meas tran gs avg boost from=$&tboost1 to=$&tboost2
    echo sampling_sample $period $&k $&held $&high $&low $&gs
    let k = k + 1
  end

  * STRESS
  let side = 1
  while side le 2
    let offset = 17*(side - 1)
    let i = 1
    while i lt 17
      let j = i + 1
      while j le 17
        let ia = i + offset
        let ja = j + offset
        set a = $nets[$&ia]
        set b = $nets[$&ja]
        let across = abs(v($a) - v($b))
        meas tran most max across
        echo sampling_stress $period $sides[$&side] $a $b $&most
        let j = j + 1
      end
      let i = i + 1
    end
    let side = side + 1
  end
  destroy all
end

* ON-RESISTANCE AND LEAKAGE
* Each side tracks one extreme of the sine with 10 uA pushed through its
* switch late in the track window. Once the switches are open the two
* inputs swap, and the held voltages drift only by leakage from 10 ns on.
alterparam tclk = 20n
alterparam amp = 0
alterparam vpos = $posset
alterparam vneg = $negset
alterparam iprobe = 10u
alterparam jump = $jumpset
reset
tran 20p 190n 0 0.5n
let dropp = v(outp) - v(inp)
let dropn = v(outn) - v(inn)
meas tran vdropp find dropp at=47n
meas tran vdropn find dropn at=47n
let ronp = vdropp/10u
let ronn = vdropn/10u
echo sampling_ron high $posset $&ronp
echo sampling_ron low $negset $&ronn
meas tran leakp1 find v(outp) at=65n
meas tran leakp2 find v(outp) at=185n
meas tran leakn1 find v(outn) at=65n
meas tran leakn2 find v(outn) at=185n
let slopep = (leakp2 - leakp1)/120n
let slopen = (leakn2 - leakn1)/120n
echo sampling_leak high $&slopep
echo sampling_leak low $&slopen
.endc

.end
