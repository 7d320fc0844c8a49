* lpf5_cmfb: common-mode feedback of one node pair
.subckt lpf5_cmfb inp inn vcm vcmfb vload vtail vtune vdd vss
* SENSING PAIRS
XMSP vdd inp ta vss sg13_lv_nmos w=6u l=4u ng=2
XMRP vcmfb vcm ta vss sg13_lv_nmos w=6u l=4u ng=2
XMSN vdd inn tb vss sg13_lv_nmos w=6u l=4u ng=2
XMRN vcmfb vcm tb vss sg13_lv_nmos w=6u l=4u ng=2
* TAILS
XMTA ta vtail tas vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS tas vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTA2 ta vtail tas2 vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS2 tas2 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTA3 ta vtail tas3 vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS3 tas3 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTA4 ta vtail tas4 vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS4 tas4 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMBA ta vtune vss vss sg13_lv_nmos w=24u l=4u ng=2
XMTB tb vtail tbs vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS tbs vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTB2 tb vtail tbs2 vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS2 tbs2 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTB3 tb vtail tbs3 vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS3 tbs3 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTB4 tb vtail tbs4 vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS4 tbs4 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMBB tb vtune vss vss sg13_lv_nmos w=24u l=4u ng=2
* LINE DIODE
* The diode carries one load's current at the length of the controlled devices and four times their
* width, so each controlled device carries a quarter of its load's current. That share sets the
* node's common-mode conductance, which must outweigh the 1.6 gc of negative conductance that the
* cells' tails give the alternating pattern of the five nodes. The diode's gm grows with its current,
* which keeps the line's pole above the loop's crossover.
XMD vcmfb vcmfb vdd vdd sg13_lv_pmos w=48u l=2u ng=8
* INTEGRATING PATH ON THE FIXED LOADS
* A small current into the gates of the node's fixed loads integrates the common-mode error, so the
* node settles at vcm whatever the cells' tails carry at the corner.
XMIP oa inp oc vss sg13_lv_nmos w=1u l=4u ng=1
XMIR vload vcm oc vss sg13_lv_nmos w=1u l=4u ng=1
XMIN oa inn od vss sg13_lv_nmos w=1u l=4u ng=1
XMIRN vload vcm od vss sg13_lv_nmos w=1u l=4u ng=1
XMOC oc vtune vss vss sg13_lv_nmos w=1u l=16u ng=1
XMOD od vtune vss vss sg13_lv_nmos w=1u l=16u ng=1
XMOA oa oa vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XMOB vload oa vdd vdd sg13_lv_pmos w=1u l=4u ng=1
.ends lpf5_cmfb
