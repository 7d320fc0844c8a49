cross quad gm against VB, W={{ w|num }} L={{ l|num }} ng={{ ng }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.temp {{ temp|num }}
* gm is a difference of two operating points {{ (step * 1000)|num }} mV apart, so the tolerances are tightened as a
* guard against the solver's noise. At tt the default tolerances move it by less than 1e-4.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SHIFT AND OUTPUTS
Vvb vb 0 dc {{ vb_start|num }}
Vout out 0 dc {{ vcm|num }}

{% for side, sign in (("p", 1), ("m", -1)) %}
* QUAD, INPUT {{ "+" if sign > 0 else "-" }}{{ (step / 2)|num }} V EACH SIDE
Vinp{{ side }} inp{{ side }} 0 dc {{ (vcm + sign * step / 2)|num }}
Vinn{{ side }} inn{{ side }} 0 dc {{ (vcm - sign * step / 2)|num }}
Eshp{{ side }} shp{{ side }} 0 inp{{ side }} vb 1
Eshn{{ side }} shn{{ side }} 0 inn{{ side }} vb 1
Vleft{{ side }} out da{{ side }} dc 0
Vright{{ side }} out db{{ side }} dc 0
XM1{{ side }} da{{ side }} inp{{ side }} tail{{ side }} 0 sg13_lv_nmos w={{ w|num }} l={{ l|num }} ng={{ ng }}
XM2{{ side }} db{{ side }} inn{{ side }} tail{{ side }} 0 sg13_lv_nmos w={{ w|num }} l={{ l|num }} ng={{ ng }}
XM3{{ side }} db{{ side }} shp{{ side }} tail{{ side }} 0 sg13_lv_nmos w={{ w|num }} l={{ l|num }} ng={{ ng }}
XM4{{ side }} da{{ side }} shn{{ side }} tail{{ side }} 0 sg13_lv_nmos w={{ w|num }} l={{ l|num }} ng={{ ng }}
Itail{{ side }} tail{{ side }} 0 dc {{ tail_fixed|num }}
Gtail{{ side }} tail{{ side }} 0 vb 0 {{ tail_slope|num }}

{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vvb {{ vb_start|num }} {{ vb_stop|num }} {{ vb_step|num }}
* each output's share of the differential current, per volt of differential input
let gm = ((i(Vleftp) - i(Vrightp)) - (i(Vleftm) - i(Vrightm))) / (4 * {{ step|num }})
let vtail = v(tailp)
wrdata {{ output }} gm vtail
quit
.endc
.end
