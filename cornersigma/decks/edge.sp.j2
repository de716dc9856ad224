* cornersigma {{ purpose }} {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vin in_src 0 pwl(0 0 1n 0)
vmi in_src in 0
cload out 0 1f
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}
x1 {{ ports | join(' ') }} {{ subckt }}
{% if done %}
* 1 V once the input has finished its edge and the output is 90% of the way
bdone done 0 v = {{ done }}
{% endif %}

.control
{% for edge in edges %}
alter @vin[pwl] = [ {{ edge.pwl }} ]
alter cload = {{ '%.6g' % edge.load }}
{% if done %}
stop when v(done) > 0.5
{% endif %}
tran {{ '%.6g' % edge.step }} {{ '%.6g' % edge.stop }} 0 {{ '%.6g' % edge.step }}
wrdata {{ edge.file }} v(in) v(out) i(vmi){% for node in probes | default([]) %} v(x1.{{ node }}){% endfor %}

{% if done %}
delete all
{% endif %}
destroy all
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
