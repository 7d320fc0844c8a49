lpf5 common-mode loop broken at vcmfb{{ node }}, {{ mode }} injection, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.temp {{ temp|num }}
.param vdd={{ vdd|num }} vinj={{ 1 if mode == "voltage" else 0 }} iinj={{ 1 if mode == "current" else 0 }}
.include {{ netlist }}
.include {{ broken }}
.option rshunt=1e15

Vdd vdd 0 {vdd}
Vcm vcm 0 {{ vcm|num }}
Iib vdd ibias {{ ibias|num }}
Iit vdd itune {{ itune|num }}
XF vcm vcm outp outn ibias itune vcm vdd 0 {{ name }}_cmloop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% if mode == "op" %}
dc Vcm {{ vcm|num }} {{ vcm|num }} 1
let line_conductance = @n.xf.xcm{{ node }}.xmd.nsg13_lv_pmos[gm]
let sense = @n.xf.xcm{{ node }}.xmrp.nsg13_lv_nmos[gm]
let line_own = @n.xf.xcm{{ node }}.xmd.nsg13_lv_pmos[cgg]
let amplifier_input = @n.xf.xcm{{ node }}.xmsp.nsg13_lv_nmos[cgg]+@n.xf.xcm{{ node }}.xmip.nsg13_lv_nmos[cgg]
let path_conductance = @n.xf.{{ cell }}.xmpfca.nsg13_lv_pmos[gm]
let path = @n.xf.{{ cell }}.xmpfca.nsg13_lv_pmos[cgg]+@n.xf.{{ cell }}.xmpfa.nsg13_lv_pmos[cjd]
wrdata {{ output }} line_conductance sense line_own amplifier_input path_conductance path
{% else %}
ac dec 20 10k 1g
{% if mode == "voltage" %}
let ratio = -v(xf.vcmfb{{ node }})/v(xf.vcmfb{{ node }}i)
{% else %}
let ratio = -v.xf.vinj#branch/(1+v.xf.vinj#branch)
{% endif %}
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata {{ output }} ratio_re ratio_im
{% endif %}
.endc
.end
