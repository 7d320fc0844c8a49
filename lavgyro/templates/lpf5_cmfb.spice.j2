* lpf5_cmfb: common-mode feedback of one node pair
.subckt lpf5_cmfb inp inn vcm vcmfb vload vtail vtune vdd vss
* SENSING PAIRS
XMSP vdd inp ta vss sg13_lv_nmos w=3u l=4u ng=1
XMRP vcmfb vcm ta vss sg13_lv_nmos w=3u l=4u ng=1
XMSN vdd inn tb vss sg13_lv_nmos w=3u l=4u ng=1
XMRN vcmfb vcm tb vss sg13_lv_nmos w=3u l=4u ng=1
* TAILS
XMTA ta vtail tas vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS tas vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTA2 ta vtail tas2 vss sg13_lv_nmos w=4u l=1u ng=1
XMTAS2 tas2 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMBA ta vtune vss vss sg13_lv_nmos w=12u l=4u ng=1
XMTB tb vtail tbs vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS tbs vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTB2 tb vtail tbs2 vss sg13_lv_nmos w=4u l=1u ng=1
XMTBS2 tbs2 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMBB tb vtune vss vss sg13_lv_nmos w=12u l=4u ng=1
* LINE DIODE
* The diode is shorter than the controlled loads it mirrors, to keep its gate off the line's pole. The
* integrating path sets each node's common mode, so the mirror ratio only sets the controlled share.
XMD vcmfb vcmfb vdd vdd sg13_lv_pmos w=24u l=1u ng=4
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
