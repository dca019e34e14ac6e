* bootstrapped sampling switches, 64 coherent samples of a near-Nyquist sine at 5 and 6.25 MS/s
.param tclk=20n
.param tstart=20n
.param amp=0.5
.param fin={31/(64*10*tclk)}
.param vpos={vcm}
.param vneg={vcm}
.param iprobe=0

vdd vdd 0 {vdd}
vss vss 0 0
vcmr cmr 0 {vcm}

* TRACK CONTROL
* high from the start of cycle 0 to the falling edge of cycle 1, edges of 0.2 ns
vtrk trk 0 pulse(0 {vdd} {tstart - 0.1n} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})

* INPUT
* amp is the differential peak; vpos and vneg move the two sides apart for the on-resistance run
vinp inp 0 sin({vpos} {amp/2} {fin} {tstart})
vinn inn 0 sin({vneg} {-amp/2} {fin} {tstart})
iprp vss outp pulse(0 {iprobe} {tstart} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})
iprn vss outn pulse(0 {iprobe} {tstart} 0.2n 0.2n {1.5*tclk - 0.2n} {10*tclk})

* SWITCHES
xp inp outp trk vdd vss bootstrap
xn inn outn trk vdd vss bootstrap

* LOAD
* Bottom plates stay at their sampling levels. Both references carry the
* probe of the gain run, so the top plate answers with the array's gain.
vrefb refb 0 dc {vref} ac 1
ctp outp refb 137.4f
ctn outn refb 137.4f
cwp outp vss 2f
cwn outn vss 2f
* comparator held in reset
xcmp vss outp outn q qb vdd vss comparator

.control
set noaskquit
set num_threads=1
let vsup = @vdd[dc]
let vrefv = @vrefb[dc]
let vcmv = @vcmr[dc]

* GAIN
* switches open, 1 MHz from the bottom plates to the top plate
ac lin 1 1e6 1e6
let gain = abs(v(outp))
let gainn = abs(v(outn))
echo sampling_setup vdd $&vsup vref $&vrefv vcm $&vcmv gain $&gain gainn $&gainn
let ampv = 10^(-1/20)*vrefv*gain
let vposv = vcmv + ampv/2
let vnegv = vcmv - ampv/2
set ampset = $&ampv
set posset = $&vposv
set negset = $&vnegv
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
  tran 20p $&tstop 0 0.5n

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

* ON-RESISTANCE
* each side held at one extreme of the sine, 10 uA pushed through the switch late in the track window
alterparam tclk = 20n
alterparam amp = 0
alterparam vpos = $posset
alterparam vneg = $negset
alterparam iprobe = 10u
reset
tran 20p 50n 0 0.2n
let dropp = v(outp) - v(inp)
let dropn = v(outn) - v(inn)
meas tran vdropp find dropp at=47n
meas tran vdropn find dropn at=47n
let ronp = vdropp/10u
let ronn = vdropn/10u
echo sampling_ron high $posset $&ronp
echo sampling_ron low $negset $&ronn
.endc

.end
