{% import 'blocks.j2' as blocks %}
* cornersigma csm {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }} method={{ method }}

{{ blocks.supplies(vdd) }}
{{- blocks.csm_instances(block) }}
.control
{{ blocks.csm_control(block) -}}
echo "cornersigma done"
quit
.endc
.end
