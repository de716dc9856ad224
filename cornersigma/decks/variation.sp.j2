{% import 'blocks.j2' as blocks %}
* cornersigma {{ purpose }} {{ corner }}{% for b in parts %} {{ b.cell }}/{{ b.label }}{% endfor %}

{% for note in notes %}
* {{ note }}
{% endfor %}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }} method={{ method }}

{% for b in parts if b.kind == "nodes" %}
{{ blocks.nodes_definitions(b) }}
{% endfor %}
{{ blocks.supplies(vdd) }}
{% for b in parts %}
{% if b.kind == "nodes" %}
{{ blocks.nodes_sides(b) }}
{{- blocks.nodes_instances(b) }}
{% elif b.kind == "csm" %}
{{ blocks.csm_instances(b) }}
{% else %}
{{ blocks.edge_instances(b) }}
{% endif %}
{% endfor %}
.control
{% if mode == "listing" %}
* every transistor instance with its own model copy and drawn size; altshow prints whole names
set altshow
show m : l w
{% elif mode == "values" %}
* values as the models are set up: toxp, for one, takes toxe's value only then
op
set numdgt=12
{% for model in models_listed %}
print {% for parameter in parameters %}@{{ model }}[{{ parameter }}] {% endfor %}

{% endfor %}
{% elif mode == "draws" %}
* one draw after another on the loaded circuit; each draw sets every value, so none carries over
{% for draw in draws %}
* draw {{ loop.index0 }}
* {{ draw.note }}
{% for line in draw.altermod %}
{{ line }}
{% endfor %}
{% for b in draw.parts %}
{{ blocks.edge_control(b) }}
{% endfor %}
{% endfor %}
* end of draws
{% else %}
* one parameter a line: altermod drops further name=value pairs without a word
{% for line in altermod %}
{{ line }}
{% endfor %}
{% for b in parts %}
{% if b.kind == "nodes" %}
{{ blocks.nodes_control(b) }}
{% elif b.kind == "csm" %}
{{ blocks.csm_control(b) }}
{% else %}
{{ blocks.edge_control(b) }}
{% endif %}
{% endfor %}
{% endif %}
echo "cornersigma done"
quit
.endc
.end
