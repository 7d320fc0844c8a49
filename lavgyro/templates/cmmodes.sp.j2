lpf5 common modes of the five nodes, {{ mode }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.temp {{ temp|num }}
.param vdd={{ vdd|num }}
.include {{ netlist }}
.option rshunt=1e15

Vdd vdd 0 {vdd}
Vcm vcm 0 {{ vcm|num }}
Iib vdd ibias {{ ibias|num }}
Iit vdd itune {{ itune|num }}
XF vcm vcm outp outn ibias itune vcm vdd 0 {{ name }}
{% if mode == "kick" %}

* KICK
Ikp 0 {{ kicked[0] }} pulse(0 {{ kick|num }} {{ kick_at|num }} 0.1n 0.1n 0.9n 1 1)
Ikn 0 {{ kicked[1] }} pulse(0 {{ kick|num }} {{ kick_at|num }} 0.1n 0.1n 0.9n 1 1)
{% elif mode == "admittance" %}

* COMMON-MODE INJECTION
* One ampere split over the node's two nets, so the node voltages are a column of its impedance.
Iip 0 {{ kicked[0] }} dc 0 ac 0.5
Iin 0 {{ kicked[1] }} dc 0 ac 0.5
{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% if mode == "op" %}
dc Vcm {{ vcm|num }} {{ vcm|num }} 1

* CELLS
* The tail node follows the inputs' common mode through the quad, and the tail sink's gds turns
* that into output current, so gc is the cell's common-mode transconductance into both outputs.
{% for cell in cells %}
{% set p = "@n.xf." ~ cell %}
let {{ cell }}_gm = {{ p }}.xm1.nsg13_lv_nmos[gm]+{{ p }}.xm2.nsg13_lv_nmos[gm]+{{ p }}.xm3.nsg13_lv_nmos[gm]+{{ p }}.xm4.nsg13_lv_nmos[gm]
let {{ cell }}_gmb = {{ p }}.xm1.nsg13_lv_nmos[gmb]+{{ p }}.xm2.nsg13_lv_nmos[gmb]+{{ p }}.xm3.nsg13_lv_nmos[gmb]+{{ p }}.xm4.nsg13_lv_nmos[gmb]
let {{ cell }}_follow = {{ cell }}_gm/({{ cell }}_gm+{{ cell }}_gmb+{{ p }}.xmt.nsg13_lv_nmos[gds])
let {{ cell }}_gc = {{ p }}.xmt.nsg13_lv_nmos[gds]*{{ cell }}_follow
let {{ cell }}_cin = ({{ p }}.xm1.nsg13_lv_nmos[cgs]+{{ p }}.xm1.nsg13_lv_nmos[cgsol])*(1-{{ cell }}_follow)+{{ p }}.xm1.nsg13_lv_nmos[cgd]+{{ p }}.xm1.nsg13_lv_nmos[cgdol]+{{ p }}.xm1.nsg13_lv_nmos[cgb]+({{ p }}.xm3.nsg13_lv_nmos[cgs]+{{ p }}.xm3.nsg13_lv_nmos[cgsol])*(1-{{ cell }}_follow)+{{ p }}.xm3.nsg13_lv_nmos[cgd]+{{ p }}.xm3.nsg13_lv_nmos[cgdol]+{{ p }}.xm3.nsg13_lv_nmos[cgb]+{{ p }}.xmsca.nsg13_lv_nmos[cdd]+{{ p }}.xmsca.nsg13_lv_nmos[cgdol]+{{ p }}.xmsca.nsg13_lv_nmos[cjd]
let {{ cell }}_cout = {{ p }}.xmca.nsg13_lv_nmos[cdd]+{{ p }}.xmca.nsg13_lv_nmos[cgdol]+{{ p }}.xmca.nsg13_lv_nmos[cjd]+{{ p }}.xmpca.nsg13_lv_pmos[cdd]+{{ p }}.xmpca.nsg13_lv_pmos[cgdol]+{{ p }}.xmpca.nsg13_lv_pmos[cjd]+{{ p }}.xmpfca.nsg13_lv_pmos[cdd]+{{ p }}.xmpfca.nsg13_lv_pmos[cgdol]+{{ p }}.xmpfca.nsg13_lv_pmos[cjd]
let {{ cell }}_ctlgm = {{ p }}.xmpfa.nsg13_lv_pmos[gm]
let {{ cell }}_ctlcap = {{ p }}.xmpfa.nsg13_lv_pmos[cgg]+{{ p }}.xmpfa.nsg13_lv_pmos[cgsol]+{{ p }}.xmpfa.nsg13_lv_pmos[cgdol]
let {{ cell }}_loadgm = {{ p }}.xmpla.nsg13_lv_pmos[gm]
let {{ cell }}_loadcap = {{ p }}.xmpla.nsg13_lv_pmos[cgg]+{{ p }}.xmpla.nsg13_lv_pmos[cgsol]+{{ p }}.xmpla.nsg13_lv_pmos[cgdol]
let {{ cell }}_pathg = {{ p }}.xmpfca.nsg13_lv_pmos[gm]
let {{ cell }}_pathc = {{ p }}.xmpfca.nsg13_lv_pmos[cgg]+{{ p }}.xmpfa.nsg13_lv_pmos[cjd]
{% endfor %}

* AMPLIFIERS
* Each sensing pair's tail node follows its net by the sense side's share of the pair's gm, which
* bootstraps that share of the sensing gate's capacitance.
{% for amplifier in amplifiers %}
{% set p = "@n.xf." ~ amplifier %}
let {{ amplifier }}_gain = 2*{{ p }}.xmsp.nsg13_lv_nmos[gm]*{{ p }}.xmrp.nsg13_lv_nmos[gm]/({{ p }}.xmsp.nsg13_lv_nmos[gm]+{{ p }}.xmrp.nsg13_lv_nmos[gm]+{{ p }}.xmsp.nsg13_lv_nmos[gmb]+{{ p }}.xmrp.nsg13_lv_nmos[gmb])/{{ p }}.xmd.nsg13_lv_pmos[gm]
let {{ amplifier }}_lineg = {{ p }}.xmd.nsg13_lv_pmos[gm]
let {{ amplifier }}_lineown = {{ p }}.xmd.nsg13_lv_pmos[cgg]+{{ p }}.xmd.nsg13_lv_pmos[cgsol]+{{ p }}.xmd.nsg13_lv_pmos[cgdol]+{{ p }}.xmd.nsg13_lv_pmos[cjd]+{{ p }}.xmrp.nsg13_lv_nmos[cjd]+{{ p }}.xmrp.nsg13_lv_nmos[cgdol]+{{ p }}.xmrn.nsg13_lv_nmos[cjd]+{{ p }}.xmrn.nsg13_lv_nmos[cgdol]
let {{ amplifier }}_otag = {{ p }}.xmip.nsg13_lv_nmos[gm]
let {{ amplifier }}_sfollow = {{ p }}.xmsp.nsg13_lv_nmos[gm]/({{ p }}.xmsp.nsg13_lv_nmos[gm]+{{ p }}.xmrp.nsg13_lv_nmos[gm]+{{ p }}.xmsp.nsg13_lv_nmos[gmb]+{{ p }}.xmrp.nsg13_lv_nmos[gmb])
let {{ amplifier }}_ofollow = {{ p }}.xmip.nsg13_lv_nmos[gm]/({{ p }}.xmip.nsg13_lv_nmos[gm]+{{ p }}.xmir.nsg13_lv_nmos[gm]+{{ p }}.xmip.nsg13_lv_nmos[gmb]+{{ p }}.xmir.nsg13_lv_nmos[gmb])
let {{ amplifier }}_ampcap = ({{ p }}.xmsp.nsg13_lv_nmos[cgs]+{{ p }}.xmsp.nsg13_lv_nmos[cgsol])*(1-{{ amplifier }}_sfollow)+{{ p }}.xmsp.nsg13_lv_nmos[cgd]+{{ p }}.xmsp.nsg13_lv_nmos[cgdol]+{{ p }}.xmsp.nsg13_lv_nmos[cgb]+({{ p }}.xmip.nsg13_lv_nmos[cgs]+{{ p }}.xmip.nsg13_lv_nmos[cgsol])*(1-{{ amplifier }}_ofollow)+{{ p }}.xmip.nsg13_lv_nmos[cgd]+{{ p }}.xmip.nsg13_lv_nmos[cgdol]+{{ p }}.xmip.nsg13_lv_nmos[cgb]
{% endfor %}
wrdata {{ output }} {{ columns|join(" ") }}
{% elif mode == "admittance" %}
ac dec {{ points }} {{ start|num }} {{ stop|num }}
{% for node, (plus, minus) in nets %}
let cm{{ node }} = (v({{ plus }})+v({{ minus }}))/2
let cm{{ node }}_re = real(cm{{ node }})
let cm{{ node }}_im = imag(cm{{ node }})
{% endfor %}
wrdata {{ output }} {% for node, _ in nets %}cm{{ node }}_re cm{{ node }}_im {% endfor %}

{% else %}
tran {{ step|num }} {{ stop|num }} 0 {{ step|num }}
linearize
{% for node, (plus, minus) in nets %}
let cm{{ node }} = (v({{ plus }})+v({{ minus }}))/2
{% endfor %}
wrdata {{ output }} {% for node, _ in nets %}cm{{ node }} {% endfor %}

{% endif %}
.endc
.end
