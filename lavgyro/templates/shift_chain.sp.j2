{{ device }} chain of {{ segments }}, W={{ w|num }} L={{ l|num }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.param wr={{ w|num }} lr={{ l|num }}
.temp {{ temp|num }}

V1 n0 0 dc {{ vdc|num }} ac 1
{% for index in range(segments) %}
XR{{ index + 1 }} n{{ index }} n{{ index + 1 }} 0 {{ device }} w={wr} l={lr}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {{ frequency|num }} {{ frequency|num }}
let capacitance = abs(imag(i(V1)))/(2*pi*{{ frequency|num }})
wrdata {{ output }} capacitance
quit
.endc
.end
