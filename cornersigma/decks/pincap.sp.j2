* cornersigma pincap_delay {{ cell }} {{ corner }}: {{ driver }} drives {{ copies }} copies of each input, each copy
* loaded by {{ loads | join(", ") }} in {{ conditions }} mixes, and a ladder of capacitors; rising input, then falling
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vsrc src 0 pwl({{ pwl }})
{% for line in lines %}
{{ line }}
{% endfor %}

.control
tran {{ '%.6g' % step }} {{ '%.6g' % stop }} 0 {{ '%.6g' % step }}
wrdata {{ file }}{% for net in traced %} v({{ net }}){% endfor %}

echo "cornersigma done"
quit
.endc
.end
