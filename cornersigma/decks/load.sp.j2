* cornersigma load {{ cell }} {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vin in 0 0
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}
x1 {{ ports | join(' ') }} {{ subckt }}

.control
op
echo "cornersigma done"
quit
.endc
.end
