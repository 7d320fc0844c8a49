* lpf5 bias bench: every bias line of the block against the cell bench's ideal sources, at itune 15 and 35 uA
.include $ROOT/design/xquad_bench.spice
.param itune=15u iref=1u
.param ib={itune/10}

* The 1e15 ohm shunt on every node is kept from the other benches, so op meets the same circuit.
.option rshunt=1e15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Itune vdd itune {itune}
Vcm vcm 0 {vcm}

* DEVICE UNDER TEST
Vip inp vcm 0
Vin inn vcm 0
Vddc vdd_pin vdd 0
XDUT inp inn outp outn ibias itune vcm vdd_pin vss lpf5

* TAIL REFERENCE
* The tail follows 2K*v3^2 + 4gm*v3 + 2gm*VB, from a delta-VGS loop on two quad replicas and a
* shift-resistor replica carrying IB, as on the cell bench.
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
* Each replica carries its share of half a tail plus the IB that one output of the node passes on to
* the inputs it feeds. Node 1 has three cell outputs and two cell inputs, so its ideal is
* share*(tail/2 + 2*IB/3). Node 2 stands for the balanced nodes, with two of each and share*(tail/2 + IB).
* As on the cell bench, the tail is read from a copy of the sink on the ideal vtail, held at the tail
* voltage of one cell whose outputs sit on the node (xin on node 1, x12 on node 2).
Btv1 ntv1 0 v=v(xdut.xin.tail)
Vtv1 ntv1 ntd1 0
XMTV1 ntd1 vtail vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XMLR1 nlr1 vload1 vdd vdd sg13_lv_pmos w={load_w} l={load_l} ng={load_ng}
XMLCR1 vload1 vcasp nlr1 vdd sg13_lv_pmos w={pcas_w} l={pcas_l} ng={pcas_ng}
Bload1 vload1 0 i=(0.5*i(vtv1)+{2*ib/3})*{share}

Btv2 ntv2 0 v=v(xdut.x12.tail)
Vtv2 ntv2 ntd2 0
XMTV2 ntd2 vtail vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XMLR2 nlr2 vload2 vdd vdd sg13_lv_pmos w={load_w} l={load_l} ng={load_ng}
XMLCR2 vload2 vcasp nlr2 vdd sg13_lv_pmos w={pcas_w} l={pcas_l} ng={pcas_ng}
Bload2 vload2 0 i=(0.5*i(vtv2)+{ib})*{share}

* TAIL CURRENT ON THE BLOCK'S LINE
* A copy of the cell's tail sink takes its gate from the block's vtail and its drain from the ideal
* diode, where the ideal sink carries exactly the law's current.
Bbg nbg 0 v=v(xdut.vtail)
Bbd nbd 0 v=v(vtail)
Vbd nbd nbs 0
XMTB nbs nbg vss vss sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}

.control
set num_threads=1

foreach current 15 35
  let drive = $current*1e-6
  alterparam itune = $&drive
  reset
  op

  * TUNING SINKS
  * the block's sinks have their gates on the itune net
  let value = v(itune)
  let diff = 1000*(v(itune)-v(vtune))
  echo vtune_v_$current = $&value
  echo vtune_diff_mv_$current = $&diff

  * BIAS CELL AND FIXED LOAD LINES
  foreach line vcast vtail vcasn vcasp vload1 vload2
    let value = v(xdut.{$line})
    let diff = 1000*(v(xdut.{$line})-v({$line}))
    echo {$line}_v_$current = $&value
    echo {$line}_diff_mv_$current = $&diff
  end

  * TAIL CURRENT
  let block = 1e6*i(vbd)
  let law = v(nit)
  echo tail_ua_$current = $&block
  echo tail_law_ua_$current = $&law
end
.endc
