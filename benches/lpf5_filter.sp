* lpf5 filter bench: itune tuned to a 1.00 MHz corner, then shape, supply, noise, the settled tone, a kick at rest and a common-mode step
.include $ROOT/design/vb_range.spice
.include $ROOT/design/xquad_bench.spice
.param itune=20u iref=1u tone=0.1 cmstep=0 kick=0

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

* SEARCH VECTORS
* made in the const plot before the first analysis, so they outlast each one
let lo = 3u
let step = 7u
let hi = lo
let mid = lo
let k = 0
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
* An upward scan finds the first itune past it and bisection refines it. A bisection over the whole
* span could land past the gm peak at high VB. The steps change the source with alter, which needs
* no reset, so each step costs one operating point and the sample keeps its mismatch.
alter itune = $&lo
ac lin 3 10 1meg
let gain = abs(v(outp)-v(outn))
let ratio = gain[2]/gain[0]
if ratio >= reached
  echo error: the corner is above 1.00 MHz already at itune = 3 uA
  * The undefined vector is read on purpose, because signoff voids a run on any ngspice error, so no figure at a wrong itune counts.
  let itune_not_reached = tuning_target_not_reached
end
while k < 11
  let hi = lo+step
  alter itune = $&hi
  ac lin 3 10 1meg
  let gain = abs(v(outp)-v(outn))
  let ratio = gain[2]/gain[0]
  if ratio >= reached
    break
  end
  let lo = hi
  let k = k + 1
end
if k >= 11
  echo error: tuning found no itune up to 80 uA that reaches 1.00 MHz
  let itune_not_reached = tuning_target_not_reached
end
let k = 0
while k < 9
  let mid = (lo+hi)/2
  alter itune = $&mid
  ac lin 3 10 1meg
  let gain = abs(v(outp)-v(outn))
  let ratio = gain[2]/gain[0]
  if ratio < reached
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let mid = (lo+hi)/2
let itune_ua = 1e6*mid
echo itune_ua = $&itune_ua
* The parameter carries the tuned value through the resets of the transients below.
alterparam itune = $&mid
reset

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
noise v(outp,outn) vid dec 10 1k 1meg
let noise_uvrms = 1e6*onoise_total
echo noise_uvrms = $&noise_uvrms

* SETTLED TONE
* one fixed length of four tone periods, judged for settling by the post script on its last two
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
tran 10n 6u
let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2
let cm2 = (v(xdut.n2p)+v(xdut.n2n))/2
let cm3 = (v(xdut.n3p)+v(xdut.n3n))/2
let cm4 = (v(xdut.n4p)+v(xdut.n4n))/2
let cm5 = (v(outp)+v(outn))/2
wrdata lpf5_cm.txt v(vcm) cm1 cm2 cm3 cm4 cm5
.endc
