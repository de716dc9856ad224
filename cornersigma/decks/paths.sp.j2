* cornersigma paths {{ corner }}: {{ chains | length }} chains, rising input then falling at {{ '%.6g' % half }} s
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{% for chain in chains %}

* {{ chain.name }}: {{ chain.title }}
v{{ chain.name }} {{ chain.source }} 0 pwl({{ chain.pwl }})
{% for stage in chain.stages %}
x{{ stage.instance }} {{ stage.ports | join(' ') }} {{ stage.subckt }}
{% endfor %}
{% for net, value in chain.caps %}
c{{ net }} {{ net }} 0 {{ value }}
{% endfor %}
{% endfor %}

.control
tran {{ '%.6g' % step }} {{ '%.6g' % stop }} 0 {{ '%.6g' % step }}
wrdata {{ file }}{% for net in nets %} v({{ net }}){% endfor %}

echo "cornersigma done"
quit
.endc
.end
