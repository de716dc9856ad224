* cornersigma csm_nodes {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }} states {{ nodes | join(' ') }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }} method=gear

* the kit's subcircuit with the state nodes added to its ports
{{ exposed }}
* device groups: the groups of one axis set, with the held nodes they touch as ports
{% for part in parts %}
.subckt {{ part.name }} {{ part.ports | join(' ') }}
{% for line in part.lines %}
{{ line }}
{% endfor %}
.ends
{% endfor %}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}

* whole cell, for the rows that the summed tables must meet
{% for net in whole %}
v{{ net }} {{ net }}_src 0 dc 0 pwl(0 0 1n 0)
vm{{ net }} {{ net }}_src {{ net }} 0
{% endfor %}
x1 {{ ports | join(' ') }} {{ subckt }}

* one instance of each part, on sources of its own
{% for part in parts %}
{% for net in part.sources %}
v{{ net }} {{ net }}_src 0 dc 0 pwl(0 0 1n 0)
vm{{ net }} {{ net }}_src {{ net }} 0
{% endfor %}
x{{ part.name }} {{ part.nets | join(' ') }} {{ part.name }}
{% endfor %}

.control
* DC currents: at most two nested sweeps per row, the other axes held
{% for row in dc_rows %}
{% for source, value in row.hold.items() %}
alter {{ source }} dc = {{ '%.6g' % value }}
{% endfor %}
dc {{ row.dc }}
wrdata {{ row.file }} {{ row.traces | join(' ') }}
destroy all
{% endfor %}

* Capacitances: one axis ramped up and down with the others held, gear integration at its own steps
{% for row in ramp_rows %}
{% for source, value in row.hold.items() %}
alter @{{ source }}[pwl] = [ 0 {{ '%.6g' % value }} 1 {{ '%.6g' % value }} ]
{% endfor %}
alter @{{ row.source }}[pwl] = [ {{ row.pwl }} ]
tran 1p {{ '%.6g' % row.stop }} 0 {{ '%.6g' % row.stop }}
wrdata {{ row.file }} {{ row.traces | join(' ') }}
destroy all
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
