* xquad cell bench: unit integrator tuned to 1.00 MHz
.include $ROOT/design/vb_range.spice
.include $ROOT/design/xquad_bench.spice
.param ib=3u rhold=1 link=0 drive_in=1 drive_out=0 drive_cm=0

* The shunt of 1e15 ohm on every node lets op converge at every step of the tuning on the
* extracted netlist; it is six decades above the highest node impedance.
.option rshunt=1e15

* SUPPLIES AND INPUT
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vid vid 0 dc 0 ac {drive_in} sin(0 0.1 100k)
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5

* DEVICE UNDER TEST
* The cell has a supply source of its own, so idd holds none of the bias replicas.
Vddc vddc vdd 0
XDUT inp inn outp outn vcmfb vload vtail vcasn vcasp vtune vcast vddc vss xquad

* UNIT INTEGRATOR AND HOLD
* Rhp and Rhn hold the outputs at the common mode while rhold is 1 ohm. A second unit, driven
* alone, gives the capacitor's value at the corner.
Vcs outp cp 0
XCU cp outn cap_cmim w={cu_w} l={cu_l}
Vcr cr 0 dc 0 ac 1
XCR cr 0 cap_cmim w={cu_w} l={cu_l}
Rhp outp hp {rhold}
Rhn outn hn {rhold}
Vhp hp vcm dc 0 ac {drive_out}
Vhn hn vcm dc 0 ac {-drive_out}

* NEXT-CELL INPUT ON EACH OUTPUT
* The tuned IB leaves each output as it does in the filter. With link = 0 it leaves through an ideal
* sink, so gain_db holds the cell's own output resistance. With link = 1 it leaves through the next
* cell's whole input chain and cascoded sink, and node_gain_db adds their conductance.
Bsp outp 0 i={ib*(1-link)}
Bsn outn 0 i={ib*(1-link)}
Rlp outp rp {1/(link+1e-12)}
Rln outn rn {1/(link+1e-12)}
Rvp rp vcm {1/(1-link+1e-12)}
Rvn rn vcm {1/(1-link+1e-12)}
XRLP rp lp vss input_chain
XRLN rn ln vss input_chain
XMLCP lp vcast lsp vss sg13_lv_nmos w={sinkcas_w} l={sinkcas_l} ng={sinkcas_ng}
XMLCN ln vcast lsn vss sg13_lv_nmos w={sinkcas_w} l={sinkcas_l} ng={sinkcas_ng}
XMLP lsp vtune vss vss sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}
XMLN lsn vtune vss vss sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}

* DESIGN VALUES READ BACK AFTER OP
Vvbmin nvbmin 0 {vb_min}
Vvbmax nvbmax 0 {vb_max}

* TAIL REFERENCE
* The tail follows 2K*v3^2 + 4gm*v3 + 2gm*VB, which holds the overdrive of M3 and M4 near v3
* at every corner and VB. The K term comes from a delta-VGS loop on two quad replicas, the VB term
* from a shift-resistor replica carrying IB.
Vbias vbias 0 2
XMRA nra nra vss vss sg13_lv_nmos w={quad_w} l={quad_l} ng={quad_ng}
XMRB nrb nrb vss vss sg13_lv_nmos w={16*quad_w} l={quad_l} ng={quad_ng}
Bra vbias nra i=max(v(nir),0)*1e-6
Brb vbias nrb i=max(v(nir),0)*1e-6
Bir 0 nir i=1e-4*({vov0}-v(nra)+v(nrb))
Rir nir 0 1e7
Cir nir 0 1n
Brr vbias nrr i={ib}
XRR nrr vss vss shift_resistor
Bit 0 nit i=1e-6*({nk}*max(v(nir),0)+{ic}+{nv}*v(nrr))
Rit nit 0 1e6

* BIAS LINES
Btail vbias vtail i=v(nit)*1e-6
XMTR vtail vtail vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
Btune vbias vtune i={ib}
XMSR vtune vtune vss vss sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}
Vds nsd 0 {ds}
Bcast vbias vcast i={ib}
XMSCR vcast vcast nsd vss sg13_lv_nmos w={sinkcas_w} l={sinkcas_l} ng={sinkcas_ng}
Vdq nq vcm {-dq}
Bcasn vbias vcasn i=v(nit)*0.5e-6
XMCR vcasn vcasn nq vss sg13_lv_nmos w={ncas_w} l={ncas_l} ng={ncas_ng}
Vdp np vdd {-dp}
Bcasp vcasp 0 i=v(nit)*0.5e-6+{ib}
XMPR vcasp vcasp np vdd sg13_lv_pmos w={pcas_w} l={pcas_l} ng={pcas_ng}

* FIXED PART OF THE LOADS
* A replica of the main load under its cascode carries its share of half the cell's own tail plus
* IB. The tail is read from a copy of the sink held at the cell's tail voltage, because the tail
* reference above does not follow the cell's tail where the sink leaves saturation (slow_hot), and the
* controlled part would have to absorb the difference.
Btv ntv 0 v=v(xdut.tail)
Vtv ntv ntd 0
XMTV ntd vtail vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XMLR nlr vload vdd vdd sg13_lv_pmos w={load_w} l={load_l} ng={load_ng}
XMLCR vload vcasp nlr vdd sg13_lv_pmos w={pcas_w} l={pcas_l} ng={pcas_ng}
Bload vload 0 i=(0.5*i(vtv)+{ib})*{share}

* COMMON-MODE LOOP
Bcm 0 ncmi i=1e-4*((v(outp)+v(outn))/2-v(vcm))
Rcm ncmi ncm 1e6
* The loop rests on a replica of the controlled part carrying the rest of the same current, so
* the controlled part sits at its share while the outputs are held and the open-output op starts
* near its solution. The share is set by the filter's CMFB diode, not by the widths.
XMFR nfr vctl vdd vdd sg13_lv_pmos w={ctl_w} l={ctl_l} ng={ctl_ng}
XMFCR vctl vcasp nfr vdd sg13_lv_pmos w={ctlcas_w} l={ctlcas_l} ng={ctlcas_ng}
Bctl vctl 0 i=(0.5*i(vtv)+{ib})*(1-{share})
Ecmr ncm 0 vctl 0 1
Ccm ncmi 0 10p
Bcmfb ncmfb 0 v=max(min(v(ncmi),{vdd}),0)
Vcmd vcmfb ncmfb dc 0 ac {drive_cm}

.control
set num_threads=1

* UNIT CAPACITOR
* search vectors live in the const plot, made before the first analysis, so they outlast each one
let target = 0
let lo = 0.2u
let step = 0.4u
let hi = lo
let mid = lo
let k = 0
ac lin 1 1meg 1meg
let target = abs(i(vcr))
let cu = 1e15*target/(2*pi*1e6)
echo cu_ff = $&cu

* TUNING
* The held outputs' current per volt of input is set to 2 pi 1 MHz times the unit. An upward scan
* finds the first IB that reaches it, then bisection refines it. A bisection over the whole span
* could land past the gm peak, where M3 and M4 cut off.
while k < 30
  let hi = lo+step
  alterparam ib = $&hi
  reset
  ac lin 1 1meg 1meg
  let held = abs(i(vhp)-i(vhn))/2
  if held >= target
    break
  end
  let lo = hi
  let k = k + 1
end
if k >= 30
  echo error: tuning found no IB up to 12.2 uA that reaches 1.00 MHz
  * The undefined vector is read on purpose, because signoff voids a run on any ngspice error, so no figure at a wrong IB counts.
  let ib_not_reached = tuning_target_not_reached
end
let k = 0
while k < 12
  let mid = (lo+hi)/2
  alterparam ib = $&mid
  reset
  ac lin 1 1meg 1meg
  let held = abs(i(vhp)-i(vhn))/2
  if held < target
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let ibt = (lo+hi)/2
let ibu = 1e6*ibt
echo ib_ua = $&ibu
alterparam ib = $&ibt
reset

* PHASE OF GM AT 1 MHZ
* the held current's phase against the input, folded to the nearest multiple of pi
ac lin 1 1meg 1meg
let turn = ph(i(vhp)-i(vhn))
let lead = 1000*(turn-pi*floor(turn/pi+0.5))
echo gm_phase_mrad = $&lead
let cin = 1e15*abs(imag(i(ep)))/(2*pi*1e6*abs(v(inp)-v(vcm)))
echo cin_ff = $&cin

* OUTPUT CAPACITANCE
* The outputs are driven in antiphase through their hold sources, which leaves the common-mode
* loop still. The unit's current, read in its sense source, is taken from the total.
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 1 1meg 1meg
let cout = 1e15*(abs(imag(i(vhp)))-abs(imag(i(vcs))))/(2*pi*1e6)
echo cout_ff = $&cout

* COMMON-MODE CONTROL
* vcmfb is driven alone with the outputs held, for the filter's common-mode loop.
alterparam drive_out = 0
alterparam drive_cm = 1
reset
ac lin 1 1meg 1meg
let cmfb_gm = 1e6*abs(i(vhp)+i(vhn))/2
let cmfb_cap = 1e15*abs(imag(i(vcmd)))/(2*pi*1e6)
echo cmfb_gm_ua_v = $&cmfb_gm
echo cmfb_cap_ff = $&cmfb_cap
alterparam drive_cm = 0
alterparam drive_in = 1
alterparam rhold = 1e12
reset

* OPERATING POINT
op
let vb = v(xdut.gp)-v(xdut.shp)
let low = vb-v(nvbmin)
let high = v(nvbmax)-vb
let margin = 1000*low
if high < low
  let margin = 1000*high
end
let idd = -1e6*i(vddc)
echo vb_v = $&vb
echo vb_margin_mv = $&margin
echo idd_ua = $&idd
echo tail_v = $&v(xdut.tail)
echo da_v = $&v(xdut.da)
echo outp_v = $&v(outp)

* OPEN-CIRCUIT GAIN
ac lin 1 10 10
let gain = db(abs(v(outp)-v(outn))/2)
echo gain_db = $&gain

* INPUT-REFERRED NOISE
noise v(outp,outn) vid lin 1 100k 100k
let density = 1e9*inoise_spectrum
echo noise_nv_rthz = $&density

* GAIN WITH THE NEXT CELL'S INPUT
alterparam link = 1
reset
ac lin 1 10 10
let node_gain = db(abs(v(outp)-v(outn))/2)
echo node_gain_db = $&node_gain
alterparam link = 0

* TRANSCONDUCTANCE AND HD3, OUTPUTS HELD
alterparam rhold = 1
reset
ac lin 1 100k 100k
let gm = 1e6*abs(i(vhp)-i(vhn))/2
echo gm_ua_v = $&gm
tran 20n 40u
let idiff = i(vhp)-i(vhn)
fourier 100k idiff > hd3_fourier.txt
.endc
