* cornersigma csm_nodes {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }} states {{ nodes | join(' ') }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }}

* the kit's subcircuit with the state nodes added to its ports
{{ exposed }}
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vin in_src 0 dc 0 pwl(0 0 1n 0)
vmi in_src in 0
vout out_src 0 dc 0 pwl(0 0 1n 0)
vmo out_src out 0
{% for node in sources %}
v{{ node }} {{ node }}_src 0 dc 0 pwl(0 0 1n 0)
vm{{ node }} {{ node }}_src {{ node }} 0
{% endfor %}
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}
x1 {{ ports | join(' ') }} {{ subckt }}

.control
* DC currents, one 2-D sweep of Vo and the first state node per row of the other axes
{% for row in dc_rows %}
{% for source, value in row.hold.items() %}
alter {{ source }} dc = {{ '%.6g' % value }}
{% endfor %}
dc vout {{ '%.6g' % dc_vo[0] }} {{ '%.6g' % dc_vo[1] }} {{ '%.6g' % dc_vo[2] }} v{{ sources[0] }} {{ '%.6g' % dc_x[0] }} {{ '%.6g' % dc_x[1] }} {{ '%.6g' % dc_x[2] }}
wrdata {{ row.file }} i(vmo){% for node in sources %} i(vm{{ node }}){% endfor %}

destroy all
{% endfor %}

* Capacitances, one node ramped up and down with the others held
{% for row in ramp_rows %}
{% for source, value in row.hold.items() %}
alter @{{ source }}[pwl] = [ 0 {{ '%.6g' % value }} 1 {{ '%.6g' % value }} ]
{% endfor %}
alter @{{ row.source }}[pwl] = [ {{ row.pwl }} ]
tran {{ step }} {{ '%.6g' % row.stop }} 0 {{ step }}
wrdata {{ row.file }} i(vmo){% for node in sources %} i(vm{{ node }}){% endfor %} i(vmi)

destroy all
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
