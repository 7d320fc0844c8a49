* lpf5_bias: bias lines of the filter from ibias, itune and vcm
.subckt lpf5_bias ibias itune vcm vcast vtail vcasn vcasp vdd vss
* REFERENCE CURRENTS
XMIT itune itune vss vss sg13_lv_nmos w=240u l=4u ng=20
XMIB ibias ibias vss vss sg13_lv_nmos w=2u l=8u ng=1
XMIBP pib ibias vss vss sg13_lv_nmos w=2u l=8u ng=1
XMPIB pib pib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
* DELTA-VGS LOOP
XMPR ga pib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XRP1 ga rp1 vss rppd w=0.5u l=24.3u
XRP2 rp1 rp2 vss rppd w=0.5u l=24.3u
XRP3 rp2 rp3 vss rppd w=0.5u l=24.3u
XRP4 rp3 rp4 vss rppd w=0.5u l=24.3u
XRP5 rp4 rp5 vss rppd w=0.5u l=24.3u
XRP6 rp5 rp6 vss rppd w=0.5u l=24.3u
XRP7 rp6 rp7 vss rppd w=0.5u l=24.3u
XRP8 rp7 rp8 vss rppd w=0.5u l=24.3u
XRP9 rp8 rp9 vss rppd w=0.5u l=24.3u
XRP10 rp9 rp10 vss rppd w=0.5u l=24.3u
XRP11 rp10 rp11 vss rppd w=0.5u l=24.3u
XRP12 rp11 rp12 vss rppd w=0.5u l=24.3u
XRP13 rp12 rp13 vss rppd w=0.5u l=24.3u
XRP14 rp13 rp14 vss rppd w=0.5u l=24.3u
XRP15 rp14 rp15 vss rppd w=0.5u l=24.3u
XRP16 rp15 rp16 vss rppd w=0.5u l=24.3u
XRP17 rp16 rp17 vss rppd w=0.5u l=24.3u
XRP18 rp17 gb vss rppd w=0.5u l=24.3u
XMIBS gb ibias vss vss sg13_lv_nmos w=2u l=8u ng=1
XMA pk ga vss vss sg13_lv_nmos w=0.475u l=4u ng=1
XMB gb gb vss vss sg13_lv_nmos w=7.6u l=4u ng=1
XMPK pk pk vdd vdd sg13_lv_pmos w=4u l=8u ng=1
XMPKB gb pk vdd vdd sg13_lv_pmos w=4u l=8u ng=1
* TAIL LINE
XMPKT vtail pk vdd vdd sg13_lv_pmos w=2.72u l=8u ng=1
XMPC vtail pib vdd vdd sg13_lv_pmos w=1.48u l=8u ng=1
XMNB pbt itune vss vss sg13_lv_nmos w=6u l=4u ng=1
XMPBT pbt pbt vdd vdd sg13_lv_pmos w=4u l=8u ng=1
XMPBI vtail pbt vdd vdd sg13_lv_pmos w=1.6u l=8u ng=1
XMTR vtail vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
* SINK CASCODE LINE
XMPBC vcast pbt vdd vdd sg13_lv_pmos w=4u l=8u ng=1
XMSC vcast vcast ysc vss sg13_lv_nmos w=4u l=4u ng=1
XMSS ysc itune vss vss sg13_lv_nmos w=6u l=4u ng=1
XMPY ysc pib vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* 560 um in 20 segments of 28 um, one line each in the layout
{% for n in range(1, 21) %}
XRY{{ n }} {{ "ysc" if n == 1 else "ry" ~ (n - 1) }} {{ "vss" if n == 20 else "ry" ~ n }} vss rppd w=0.5u l=28u
{% endfor %}
* NMOS CASCODE LINE
XMF vdd vcm sf vss sg13_lv_nmos w=2u l=2u ng=1
XMFD xf xf sf vss sg13_lv_nmos w=2u l=2u ng=1
XMFS sf ibias vss vss sg13_lv_nmos w=2u l=8u ng=1
XMPX xf pib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
* 720 um in 30 segments of 24 um, one line each in the layout
{% for n in range(1, 31) %}
XRN{{ n }} {{ "xf" if n == 1 else "rn" ~ (n - 1) }} {{ "qn" if n == 30 else "rn" ~ n }} vss rppd w=0.5u l=24u
{% endfor %}
XMQS qn ibias vss vss sg13_lv_nmos w=1u l=8u ng=1
XMQT qn vtail qt vss sg13_lv_nmos w=4u l=1u ng=1
XMQT2 qt vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMTL ptl vtail tl vss sg13_lv_nmos w=4u l=1u ng=1
XMTL2 tl vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMPTL ptl ptl vdd vdd sg13_lv_pmos w=4u l=8u ng=1
XMPTA vcasn ptl vdd vdd sg13_lv_pmos w=4u l=8u ng=1
XMCR vcasn vcasn qn vss sg13_lv_nmos w=8u l=3u ng=1
* PMOS CASCODE LINE
* 200 um in 10 segments of 20 um, one line each in the layout
{% for n in range(1, 11) %}
XRPP{{ n }} {{ "vdd" if n == 1 else "rpp" ~ (n - 1) }} {{ "zp" if n == 10 else "rpp" ~ n }} vss rppd w=0.5u l=20u
{% endfor %}
XMPCR vcasp vcasp zp vdd sg13_lv_pmos w=16u l=2u ng=2
XMNT1 vcasp vtail nt1 vss sg13_lv_nmos w=4u l=1u ng=1
XMNT1B nt1 vtail vss vss sg13_lv_nmos w=4u l=1u ng=1
XMNT2 vcasp itune vss vss sg13_lv_nmos w=6u l=4u ng=1
.ends lpf5_bias
