{{ device }} output sweep at {{ current|num }} A, W/L={{ w_over_l|num }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.temp {{ temp|num }}

* SUPPLY
Vb b 0 dc {{ vdd|num }}
{% if pmos %}
Vds b d dc 0
{% else %}
Vds d 0 dc 0
{% endif %}

* GATE BIAS
* Each copy has its drain held at vds, and a CCCS feeds its drain current back against Iset,
* so the gate settles where the copy carries the set current. The loop has a second solution
* with the gate at megavolts, which the nodeset keeps Newton away from.

{% for w, l in sizes %}
* L = {{ l|num }}
{% if pmos %}
Vhold{{ loop.index0 }} b h{{ loop.index0 }} dc {{ vds|num }}
Vcopy{{ loop.index0 }} r{{ loop.index0 }} h{{ loop.index0 }} dc 0
Iset{{ loop.index0 }} g{{ loop.index0 }} b dc {{ current|num }}
Fset{{ loop.index0 }} b g{{ loop.index0 }} Vcopy{{ loop.index0 }} 1
Rg{{ loop.index0 }} g{{ loop.index0 }} b 1e12
.nodeset v(g{{ loop.index0 }})={{ (vdd - 0.5)|num }}
XC{{ loop.index0 }} r{{ loop.index0 }} g{{ loop.index0 }} b b {{ device }} w={{ w|num }} l={{ l|num }} ng=1
Vm{{ loop.index0 }} d{{ loop.index0 }} d dc 0
XM{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} b b {{ device }} w={{ w|num }} l={{ l|num }} ng=1
{% else %}
Vhold{{ loop.index0 }} h{{ loop.index0 }} 0 dc {{ vds|num }}
Vcopy{{ loop.index0 }} h{{ loop.index0 }} r{{ loop.index0 }} dc 0
Iset{{ loop.index0 }} 0 g{{ loop.index0 }} dc {{ current|num }}
Fset{{ loop.index0 }} g{{ loop.index0 }} 0 Vcopy{{ loop.index0 }} 1
Rg{{ loop.index0 }} g{{ loop.index0 }} 0 1e12
.nodeset v(g{{ loop.index0 }})=0.5
XC{{ loop.index0 }} r{{ loop.index0 }} g{{ loop.index0 }} 0 0 {{ device }} w={{ w|num }} l={{ l|num }} ng=1
Vm{{ loop.index0 }} d d{{ loop.index0 }} dc 0
XM{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 0 {{ device }} w={{ w|num }} l={{ l|num }} ng=1
{% endif %}

{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save{% for w, l in sizes %} i(Vm{{ loop.index0 }}) @n.xm{{ loop.index0 }}.n{{ device }}[vdss]{% endfor %}

dc Vds {{ vds_start|num }} {{ vds_stop|num }} {{ vds_step|num }}
{% for w, l in sizes %}
let id{{ loop.index0 }} = i(Vm{{ loop.index0 }})
let vdsat{{ loop.index0 }} = abs(@n.xm{{ loop.index0 }}.n{{ device }}[vdss])
{% endfor %}
wrdata {{ output }}{% for w, l in sizes %} id{{ loop.index0 }}{% endfor %}{% for w, l in sizes %} vdsat{{ loop.index0 }}{% endfor %}

quit
.endc
.end
