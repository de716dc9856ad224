* stack-node swings of one edge, second measurement with ngspice's .measure
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vin in_src 0 pwl({{ pwl }})
vmi in_src in 0
cload out 0 {{ '%.6g' % load }}
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}
x1 {{ ports }} {{ subckt }}

.control
tran {{ '%.6g' % step }} {{ '%.6g' % stop }} 0 {{ '%.6g' % step }}
meas tran cross when v(out)={{ '%.6g' % level }} {{ direction }}=1
{% for node in nodes %}
meas tran high{{ loop.index0 }} max v(x1.{{ node }}) from=0 to=$&cross
meas tran low{{ loop.index0 }} min v(x1.{{ node }}) from=0 to=$&cross
meas tran last{{ loop.index0 }} find v(x1.{{ node }}) at=$&cross
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
