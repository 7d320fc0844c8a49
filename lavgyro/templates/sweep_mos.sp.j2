{{ device }} transfer sweep, W={{ w|num }} L={{ l|num }}, {{ corner }} at {{ temp|num }} C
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
XM1 d g s {{ "b" if pmos else "0" }} {{ device }} w={wq} l={lq} ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vgs {{ vgs_start|num }} {{ vgs_stop|num }} {{ vgs_step|num }}
* drain current leaves Vds at its positive terminal, so i(Vds) is its negative
let id = -i(Vds)
wrdata {{ output }} id
quit
.endc
.end
