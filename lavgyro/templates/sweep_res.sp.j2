{{ device }} resistance sweep, W={{ w|num }} L={{ l|num }}, {{ corner }} at {{ temp|num }} C
{% for file, section in libraries %}
.lib {{ file }} {{ section }}
{% endfor %}
.param wr={{ w|num }} lr={{ l|num }}
.temp {{ temp|num }}

V1 a 0 dc 0
XR1 a 0 0 {{ device }} w={wr} l={lr}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc V1 {{ v_start|num }} {{ v_stop|num }} {{ v_step|num }}
let current = -i(V1)
wrdata {{ output }} current
quit
.endc
.end
