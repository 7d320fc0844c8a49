* lpf5 filter bench: itune tuned to a 1.00 MHz corner, then shape, supply, noise, the settled tone, a kick at rest and a common-mode step
.include $ROOT/design/vb_range.spice
.include $ROOT/design/xquad_bench.spice
.param itune=20.77u iref=1u tone=0.1 cmstep=0 kick=0

* The 1e15 ohm shunt on every node is kept from the cell bench, where op needed it at some tuning
* steps on the extracted cell. It lies far above any node impedance of the filter.
.option rshunt=1e15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Itune vdd itune {itune}
Vcm vcm 0 dc {vcm} pulse({vcm} {vcm+cmstep} 1u 10n 10n 1 2)

* INPUT
Vid vid 0 dc 0 ac 1 sin(0 {tone} 100k)
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5

* STATED VB RANGE, READ BACK AFTER OP
Vvbmin nvbmin 0 {vb_min}
Vvbmax nvbmax 0 {vb_max}

* DEVICE UNDER TEST
* The block has a supply source of its own, so idd holds none of the bench's references.
Vddc vdd_pin vdd 0
XDUT inp inn outp outn ibias itune vcm vdd_pin vss lpf5

* NODE 3 KICK
* 10 uA for 1 ns into each net of node 3 at once, 10 fC a net. The post script reads the ring
* from the kick's start at 0.5 us.
Ikick3p 0 xdut.n3p pulse(0 {kick} 0.5u 0.1n 0.1n 0.9n 1 1)
Ikick3n 0 xdut.n3n pulse(0 {kick} 0.5u 0.1n 0.1n 0.9n 1 1)

.control
set num_threads=1

* SOLVER
* KLU takes each operating point in about half the time of the default sparse solver on the
* schematic. On the extracted block, whose matrix carries thousands of wiring capacitors, the
* first 4 us of the tone at slow_hot take 2.1 s of transient on KLU against 13.5 s on sparse,
* nearly all of it in factoring, and a whole run at tt 52 s. Every figure stays the same to its
* printed digits there and at slow_hot, but those at the numerical floor: the ring ratio at tt
* reads 0.00035 against 0.00037 and the swing's growth 0.004 % against 0.003 %. A reset reloads
* the circuit with sparse, so KLU is set again after every reset. The noise alone runs on
* sparse, as ngspice has no noise analysis under KLU.
option klu

* SEARCH VECTORS
* made in the const plot before the first analysis, so they outlast each one
let now = @itune[dc]
let before = now
let next = now
let lo = 0
let hi = 0
let xlo = 0
let xnow = 0
let xbefore = 0
let spread = 0
let k = 0
let tuned = 0
let ratio = 0
let reached = 0.70710678
let dc = 0
let fc = 0
let vb = 0
let upper = 0
let lower = 0
let previous = 0

* TUNING
* The gain at 1.00 MHz over the gain at 10 Hz reaches 1/sqrt(2) once the corner reaches 1.00 MHz.
* The search starts at the itune that the tool predicts for the corner (design/lpf5_itune.toml)
* and reads the corner from each ratio with the Butterworth magnitude, x = fc/1MHz =
* (1/ratio^2-1)^(-1/10). The first step scales itune by 1/x, as fc roughly follows itune, and the
* next ones are secants on x(itune), bisecting whenever a secant leaves the bracket of points either
* side of x = 1. The search stops within 1e-4 of the ratio, 0.006 % of fc, and is given 20 steps:
* the extracted filter takes 3 to 9 at the corners and in the samples, and a misshapen one more.
* With the cut C3 of the planted fault at fast_cold the ratio stays near 0.79 from 11.5 to 14 uA,
* and the search, replayed on a scan of that run in 0.5 uA steps, needed 11.
* Past the gm peak at high VB a point reads as below the corner, so a step up with no point above
* the corner yet goes at most a quarter above itune. At slow_hot the schematic's corner peaks at
* 1.09 MHz near 43.5 uA and is back below 1.00 MHz at 50 uA, a third above the tuned 37.5 uA; the
* extracted block's peaks at 1.012 MHz, also near 43.5 uA.
* The steps change the source with alter, which needs no reset, so each step costs one operating
* point and the sample keeps its mismatch.
while k < 20
  alter itune = $&now
  ac lin 3 10 1meg
  let gain = abs(v(outp)-v(outn))
  let ratio = gain[2]/gain[0]
  let k = k + 1
  if abs(ratio-reached) < 1e-4
    let tuned = 1
    break
  end
  let spread = 1/ratio^2-1
  if spread < 1e-6
    let spread = 1e-6
  end
  let xnow = spread^(-0.1)

  * bracket
  if xnow < 1
    if (hi = 0) & (lo > 0) & (xnow < xlo)
      echo error: the corner falls as itune rises to $&now A beyond the gm peak
      let tuned = -1
      break
    end
    if now > 79.999u
      echo error: tuning found no itune up to 80 uA that reaches 1.00 MHz
      let tuned = -1
      break
    end
    let lo = now
    let xlo = xnow
  else
    if now < 3.001u
      echo error: the corner is above 1.00 MHz already at itune = 3 uA
      let tuned = -1
      break
    end
    let hi = now
  end

  * next step
  let next = now/xnow
  if (k > 1) & (xnow <> xbefore)
    let next = now+(1-xnow)*(now-before)/(xnow-xbefore)
  end
  if (lo > 0) & (hi > 0)
    if (next <= lo) | (next >= hi)
      let next = (lo+hi)/2
    end
  end
  if hi = 0
    if (next <= now) | (next > 1.25*now)
      let next = 1.25*now
    end
    if next > 80u
      let next = 80u
    end
  end
  if lo = 0
    if next >= now
      let next = now/1.25
    end
    if next < 3u
      let next = 3u
    end
  end
  let before = now
  let xbefore = xnow
  let now = next
end
if tuned = 0
  echo error: tuning did not reach 1.00 MHz within 1e-4 of the ratio in 20 steps
end
* A run that cannot be tuned stops here with its error line, which the bench reports, so no figure
* at a wrong itune is printed and no time goes on the analyses below.
if tuned < 1
  quit
end
echo tuned in $&k steps
let itune_ua = 1e6*now
echo itune_ua = $&itune_ua
* The parameter carries the tuned value through the resets of the transients below.
alterparam itune = $&now
reset
option klu

* OPERATING POINT
* VB of each cell between its two taps, for the post script's margin
op
let idd = -1e6*i(vddc)
echo idd_ua = $&idd
echo vb_min $&v(nvbmin) > lpf5_vb.txt
echo vb_max $&v(nvbmax) >> lpf5_vb.txt
* The braces keep the dot out of the variable's name.
foreach cell xin xs x21 x12 x32 x23 x43 x34 x54 x45 xl
  let vb = v(xdut.{$cell}.gp)-v(xdut.{$cell}.shp)
  echo $cell $&vb >> lpf5_vb.txt
end

* DC GAIN AND SMALL-SIGNAL GAIN AT THE TONE
ac dec 1 10 100k
let gain = abs(v(outp)-v(outn))
let dc = gain[0]
let tone_gain = gain[4]
echo dc_gain = $&dc
echo gain_100k = $&tone_gain

* CORNER
* first 1 kHz step whose gain falls below 1/sqrt(2) of DC, then linear between the two steps
ac lin 201 0.9meg 1.1meg
let gain = abs(v(outp)-v(outn))/dc
let k = 0
while k < 201
  if gain[k] < reached
    break
  end
  let k = k + 1
end
if k < 1
  echo error: the corner lies below 0.9 MHz after tuning
  let corner_not_found = corner_outside_window
end
if k >= 201
  echo error: the corner lies above 1.1 MHz after tuning
  let corner_not_found = corner_outside_window
end
let upper = gain[k-1]
let lower = gain[k]
let previous = frequency[k-1]
let fc = previous + 1e3*(upper-reached)/(upper-lower)
let fc_mhz = real(fc)/1e6
echo fc_mhz = $&fc_mhz

* STOP BAND
let upper = 2*real(fc)
ac lin 1 $&upper $&upper
let atten = -db(abs(v(outp)-v(outn))/dc)
echo atten_2fc_db = $&atten

* PASS BAND
let upper = real(fc)/2
ac lin 101 10 $&upper
let ripple = vecmax(abs(db(abs(v(outp)-v(outn))/dc)))
echo ripple_db = $&ripple

* NOISE
option sparse
noise v(outp,outn) vid dec 10 1k 1meg
let noise_uvrms = 1e6*onoise_total
echo noise_uvrms = $&noise_uvrms

* SETTLED TONE
* one fixed length of four tone periods, judged for settling by the post script on its last two
option klu
tran 20n 40u
let vout = v(outp)-v(outn)
let vin = v(vid)
let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2
let cm2 = (v(xdut.n2p)+v(xdut.n2n))/2
let cm3 = (v(xdut.n3p)+v(xdut.n3n))/2
let cm4 = (v(xdut.n4p)+v(xdut.n4n))/2
let cm5 = (v(outp)+v(outn))/2
linearize vin vout cm1 cm2 cm3 cm4 cm5
set wr_singlescale
set wr_vecnames
wrdata lpf5_tone.txt vin vout cm1 cm2 cm3 cm4 cm5

* KICK AT REST
* tone off and vcm held, node 3 kicked at 0.5 us. The ring is written on the simulator's own time
* points, because a linearized copy at 10 ns misses the peak in the first nanoseconds after the kick
* (35 mV against 50 mV at slow_hot).
alterparam tone = 0
alterparam kick = 10u
reset
option klu
tran 10n 4.5u
let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2
let cm2 = (v(xdut.n2p)+v(xdut.n2n))/2
let cm3 = (v(xdut.n3p)+v(xdut.n3n))/2
let cm4 = (v(xdut.n4p)+v(xdut.n4n))/2
let cm5 = (v(outp)+v(outn))/2
wrdata lpf5_kick.txt cm1 cm2 cm3 cm4 cm5

* COMMON-MODE STEP
* vcm steps by 10 mV at 1 us with the inputs riding on it and the tone off
alterparam kick = 0
alterparam cmstep = 10m
reset
option klu
tran 10n 6u
let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2
let cm2 = (v(xdut.n2p)+v(xdut.n2n))/2
let cm3 = (v(xdut.n3p)+v(xdut.n3n))/2
let cm4 = (v(xdut.n4p)+v(xdut.n4n))/2
let cm5 = (v(outp)+v(outn))/2
wrdata lpf5_cm.txt v(vcm) cm1 cm2 cm3 cm4 cm5
.endc
