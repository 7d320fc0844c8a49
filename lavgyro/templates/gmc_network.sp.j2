gm-C network with ideal transconductors, {{ nodes }} nodes
Vin in 0 dc 0 ac 1

* NODES
{% for node in node_list %}
C{{ node.number }} n{{ node.number }} 0 {{ node.capacitance|num }}
{% if node.resistance %}
R{{ node.number }} n{{ node.number }} 0 {{ node.resistance|num }}
{% endif %}
{% endfor %}

* CELLS
{% for cell in cells %}
G{{ loop.index }} 0 n{{ cell.node }} {{ cell.source }} 0 {{ cell.gm|num }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {{ per_decade }} {{ start|num }} {{ stop|num }}
let magnitude = abs(v(n{{ nodes }}))
wrdata {{ output }} magnitude
quit
.endc
.end
