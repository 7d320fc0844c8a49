* xquad cell bench: unit integrator tuned to 1.00 MHz
.include $ROOT/design/vb_range.spice
.include $ROOT/design/xquad_bench.spice
.param ib=3u rhold=1e12 vov0=0.225 nk=1 ic=2.4 nb=0.4 dq=0.17 dp=0.17 ds=0.22

* SUPPLIES AND INPUT
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vid vid 0 dc 0 ac 1 sin(0 0.1 100k)
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5

* DEVICE UNDER TEST
XDUT inp inn outp outn vcmfb vtail vcasn vcasp vtune vcast vdd vss xquad

* UNIT INTEGRATOR AND HOLD
Vcs outp cp 0
XCU cp outn cap_cmim w={cu_w} l={cu_l}
Rhp outp hp {rhold}
Rhn outn hn {rhold}
Vhp hp vcm 0
Vhn hn vcm 0

* NEXT-CELL INPUT ON EACH OUTPUT
XRLP outp lp vss rhigh w=0.5u l=17u
XRLN outn ln vss rhigh w=0.5u l=17u
XMLCP lp vcast lsp vss sg13_lv_nmos w=4u l=2u ng=1
XMLCN ln vcast lsn vss sg13_lv_nmos w=4u l=2u ng=1
XMLP lsp vtune vss vss sg13_lv_nmos w=4u l=4u ng=1
XMLN lsn vtune vss vss sg13_lv_nmos w=4u l=4u ng=1

* DESIGN VALUES READ BACK AFTER OP
Vvbmin nvbmin 0 {vb_min}
Vvbmax nvbmax 0 {vb_max}

* TAIL REFERENCE
Vbias vbias 0 2
XMRA nra nra vss vss sg13_lv_nmos w=0.7u l=2u ng=1
XMRB nrb nrb vss vss sg13_lv_nmos w=11.2u l=2u ng=1
Bra vbias nra i=max(v(nir),0)*1e-6
Brb vbias nrb i=max(v(nir),0)*1e-6
Bir 0 nir i=1e-4*({vov0}-v(nra)+v(nrb))
Rir nir 0 1e7
Cir nir 0 1n
Bit 0 nit i=1e-6*({nk}*max(v(nir),0)+{ic}+{nb}*{ib}*1e6)
Rit nit 0 1e6

* BIAS LINES
Btail vbias vtail i=v(nit)*1e-6
XMTR vtail vtail vss vss sg13_lv_nmos w=16u l=1u ng=4
Btune vbias vtune i={ib}
XMSR vtune vtune vss vss sg13_lv_nmos w=4u l=4u ng=1
Vds nsd 0 {ds}
Bcast vbias vcast i={ib}
XMSCR vcast vcast nsd vss sg13_lv_nmos w=4u l=2u ng=1
Vdq nq vcm {-dq}
Bcasn vbias vcasn i=v(nit)*0.5e-6
XMCR vcasn vcasn nq vss sg13_lv_nmos w=8u l=2u ng=2
Vdp np vdd {-dp}
Bcasp vcasp 0 i=v(nit)*0.5e-6+{ib}
XMPR vcasp vcasp np vdd sg13_lv_pmos w=16u l=1u ng=4

* COMMON-MODE LOOP
Bcm 0 ncmi i=1e-4*((v(outp)+v(outn))/2-v(vcm))
Rcm ncmi ncm 1e6
Vcmr ncm 0 {vdd-0.55}
Ccm ncmi 0 10p
Bcmfb vcmfb 0 v=max(min(v(ncmi),{vdd}),0)

.control
set num_threads=1

* TUNING
let lo = 0.2u
let hi = 12u
let k = 0
while k < 18
  let mid = (lo+hi)/2
  alterparam ib = $&mid
  reset
  ac lin 1 1meg 1meg
  let mag = abs(v(outp)-v(outn))
  if mag < 1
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

* OPERATING POINT
op
let vb = v(inp)-v(xdut.shp)
let low = vb-v(nvbmin)
let high = v(nvbmax)-vb
let margin = 1000*low
if high < low
  let margin = 1000*high
end
let idd = -1e6*i(vdd)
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
