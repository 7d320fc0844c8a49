gm-C network with shaped transconductors, {{ nodes }} nodes
Vin in 0 dc 0 ac 1

* NODES
{% for node in node_list %}
C{{ node.number }} n{{ node.number }} 0 {{ node.capacitance }}
{% if node.output_resistance %}
Rout{{ node.number }} n{{ node.number }} 0 {{ node.output_resistance }}
{% endif %}
{% if node.input_resistance %}
Rin{{ node.number }} n{{ node.number }} 0 {{ node.input_resistance }}
{% endif %}
{% endfor %}

* CONTROL NETS
* G drives its current from the first node through itself into the second
* 1 A/V into 1 ohm and 1/zero H gives the lead, into 1 ohm and 1/pole F the lag
{% for control in controls %}
Glead_{{ control.name }} 0 lead_{{ control.name }} {{ control.net }} 0 1
{% if control.inductance %}
Rlead_{{ control.name }} lead_{{ control.name }} zero_{{ control.name }} 1
Llead_{{ control.name }} zero_{{ control.name }} 0 {{ control.inductance }}
{% else %}
Rlead_{{ control.name }} lead_{{ control.name }} 0 1
{% endif %}
Glag_{{ control.name }} 0 ctrl_{{ control.name }} lead_{{ control.name }} 0 1
Rlag_{{ control.name }} ctrl_{{ control.name }} 0 1
{% if control.capacitance %}
Clag_{{ control.name }} ctrl_{{ control.name }} 0 {{ control.capacitance }}
{% endif %}
{% endfor %}

* CELLS
{% for cell in cells %}
G{{ loop.index }} 0 n{{ cell.node }} {{ cell.control }} 0 {{ cell.gm }}
{% endfor %}

* SWEEPS
* the band and the 2 fc point are appended to the log sweep's table without a header
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {{ per_decade }} {{ start }} {{ stop }}
let magnitude = abs(v(n{{ nodes }}))
wrdata {{ output }} magnitude
set appendwrite
unset wr_vecnames
ac lin {{ points }} 0 {{ band }}
let magnitude = abs(v(n{{ nodes }}))
wrdata {{ output }} magnitude
ac lin 1 {{ far }} {{ far }}
let magnitude = abs(v(n{{ nodes }}))
wrdata {{ output }} magnitude
quit
.endc
.end
