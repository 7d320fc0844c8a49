{{ device }} operating points, W={{ w|num }} L={{ l|num }} ng={{ ng }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.param wq={{ w|num }} lq={{ l|num }}
.temp {{ temp|num }}

{% if pmos %}
* SOURCE AND BULK AT THE SUPPLY
Vb b 0 dc {{ vdd|num }}
Vsb b s dc {{ vsb|num }}
Vgs s g dc 0
Vds s d dc {{ vds|num }}
{% else %}
* BULK AT GROUND
Vsb s 0 dc {{ vsb|num }}
Vgs g s dc 0
Vds d s dc {{ vds|num }}
{% endif %}
XM1 d g s {{ "b" if pmos else "0" }} {{ device }} w={wq} l={lq} ng={{ ng }}
{% for name in quantities %}
.save @n.xm1.{{ inner }}[{{ name }}]
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vgs {{ vgs_start|num }} {{ vgs_stop|num }} {{ vgs_step|num }}
{% for name in quantities %}
let {{ name }} = abs(@n.xm1.{{ inner }}[{{ name }}])
{% endfor %}
wrdata {{ output }} {{ quantities|join(" ") }}
quit
.endc
.end
