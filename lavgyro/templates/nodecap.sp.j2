{{ name }} node admittance, {{ kind }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.temp {{ temp|num }}
{% if kind == "block" %}
.include {{ netlist }}
.option rshunt=1e15

Vdd vdd 0 {{ vdd|num }}
Vcm vcm 0 {{ vcm|num }}
Iib vdd ibias {{ ibias|num }}
Iit vdd itune {{ itune|num }}
XDUT vcm vcm outp outn ibias itune vcm vdd 0 {{ name }}
{% elif kind == "mim" %}
* The MIM devices alone hold no DC path, so every net gets the shunt.
.option rshunt=1e15

* NODE CAPACITORS OF THE NETLIST
{% for line in mims %}
{{ line }}
{% endfor %}
{% else %}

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
Vin in 0 dc 0

* CONTROL NETS
* as gmc_network.sp.j2 draws them: 1 A/V into 1 ohm and 1/zero H gives the lead, into 1 ohm and 1/pole F the lag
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
{% endif %}

* INJECTION
* One ampere into the first net of a pair and out of the second, one pair at a time, so the pair
* voltages of each run are a column of the impedance matrix.
{% for pair in pairs %}
Iinj{{ pair.node }} {{ pair.minus }} {{ pair.plus }} dc 0 ac 0
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for pair in pairs %}
alter @iinj{{ pair.node }}[acmag] = 1
ac dec 1 {{ low|num }} {{ high|num }}
{% for each in pairs %}
let z{{ each.node }} = {{ each.voltage }}
let z{{ each.node }}_re = real(z{{ each.node }})
let z{{ each.node }}_im = imag(z{{ each.node }})
{% endfor %}
wrdata {{ output }} {% for each in pairs %}z{{ each.node }}_re z{{ each.node }}_im {% endfor %}

alter @iinj{{ pair.node }}[acmag] = 0
{% if loop.first %}
set appendwrite
unset wr_vecnames
{% endif %}
{% endfor %}
quit
.endc
.end
