{% import 'blocks.j2' as blocks %}
* cornersigma csm_nodes {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }} states {{ nodes | join(' ') }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }} method={{ method }}

{{ blocks.nodes_definitions(block) }}
{{ blocks.supplies(vdd) }}
{{- blocks.nodes_sides(block) }}
{{ blocks.nodes_instances(block) }}
.control
{{ blocks.nodes_control(block) -}}
echo "cornersigma done"
quit
.endc
.end
