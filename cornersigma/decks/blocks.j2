{# Pieces of the characterisation decks. Every net, source and output file of an arc-state carries
   the block's prefix, so that several arc-states can share one deck and one model parse. #}
{% macro supplies(vdd) %}
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{% endmacro %}

{% macro tran(row, max_step) -%}
tran 1p {{ '%.6g' % row.stop }} 0 {{ '%.6g' % (max_step or row.stop) }}
{%- endmacro %}

{% macro csm_instances(b) %}
v{{ b.p }}in {{ b.p }}in_src 0 dc 0 pwl(0 0 1n 0)
v{{ b.p }}mi {{ b.p }}in_src {{ b.p }}in 0
v{{ b.p }}out {{ b.p }}out_src 0 dc 0 pwl(0 0 1n 0)
v{{ b.p }}mo {{ b.p }}out_src {{ b.p }}out 0
{% for name, value in b.side.items() %}
v{{ b.p }}side_{{ name }} {{ b.p }}side_{{ name }} 0 {{ value * b.vdd }}
{% endfor %}
x{{ b.p }}1 {{ b.ports | join(' ') }} {{ b.subckt }}
{% endmacro %}

{% macro csm_control(b) %}
* DC current table, one Vo sweep per Vi row
{% for vi in b.dc_vi %}
alter v{{ b.p }}in dc = {{ '%.6g' % vi }}
dc v{{ b.p }}out {{ '%.6g' % b.dc_vo[0] }} {{ '%.6g' % b.dc_vo[1] }} {{ '%.6g' % b.dc_vo[2] }}
wrdata {{ b.p }}dc_{{ '%03d' % loop.index0 }}.txt i(v{{ b.p }}mo)
destroy all
{% endfor %}

* Co + CM, Vo up and down at fixed Vi
{% for row in b.vo_rows %}
alter @v{{ b.p }}in[pwl] = [ 0 {{ '%.6g' % row.fixed }} 1 {{ '%.6g' % row.fixed }} ]
alter @v{{ b.p }}out[pwl] = [ {{ row.pwl }} ]
{{ tran(row, b.max_step) }}
wrdata {{ row.file }} i(v{{ b.p }}mo)
destroy all
{% endfor %}

* CM and Ci, Vi up and down at fixed Vo
{% for row in b.vi_rows %}
alter @v{{ b.p }}out[pwl] = [ 0 {{ '%.6g' % row.fixed }} 1 {{ '%.6g' % row.fixed }} ]
alter @v{{ b.p }}in[pwl] = [ {{ row.pwl }} ]
{{ tran(row, b.max_step) }}
wrdata {{ row.file }} i(v{{ b.p }}mo) i(v{{ b.p }}mi)
destroy all
{% endfor %}
{% endmacro %}

{% macro nodes_definitions(b) %}
* the kit's subcircuit with the state nodes added to its ports
{{ b.exposed }}
* device groups: the groups of one axis set, with the held nodes they touch as ports
{% for part in b.parts %}
.subckt {{ b.p }}{{ part.name }} {{ part.ports | join(' ') }}
{% for line in part.lines %}
{{ line }}
{% endfor %}
.ends
{% endfor %}
{% endmacro %}

{% macro nodes_sides(b) %}
{% for name, value in b.side.items() %}
v{{ b.p }}side_{{ name }} {{ b.p }}side_{{ name }} 0 {{ value * b.vdd }}
{% endfor %}
{% endmacro %}

{% macro nodes_instances(b) %}
* whole cell, for the rows that the summed tables must meet
{% for net in b.whole %}
v{{ b.p }}{{ net }} {{ b.p }}{{ net }}_src 0 dc 0 pwl(0 0 1n 0)
vm{{ b.p }}{{ net }} {{ b.p }}{{ net }}_src {{ b.p }}{{ net }} 0
{% endfor %}
x{{ b.p }}1 {{ b.ports | join(' ') }} {{ b.subckt }}

* one instance of each part, on sources of its own
{% for part in b.parts %}
{% for net in part.sources %}
v{{ b.p }}{{ net }} {{ b.p }}{{ net }}_src 0 dc 0 pwl(0 0 1n 0)
vm{{ b.p }}{{ net }} {{ b.p }}{{ net }}_src {{ b.p }}{{ net }} 0
{% endfor %}
x{{ b.p }}{{ part.name }} {{ part.nets | join(' ') }} {{ b.p }}{{ part.name }}
{% endfor %}
{% endmacro %}

{% macro nodes_control(b) %}
* DC currents: at most two nested sweeps per row, the other axes held
{% for row in b.dc_rows %}
{% for source, value in row.hold.items() %}
alter {{ source }} dc = {{ '%.6g' % value }}
{% endfor %}
dc {{ row.dc }}
wrdata {{ row.file }} {{ row.traces | join(' ') }}
destroy all
{% endfor %}

* Capacitances: one axis ramped up and down with the others held, gear integration at its own steps
{% for row in b.ramp_rows %}
{% for source, value in row.hold.items() %}
alter @{{ source }}[pwl] = [ 0 {{ '%.6g' % value }} 1 {{ '%.6g' % value }} ]
{% endfor %}
alter @{{ row.source }}[pwl] = [ {{ row.pwl }} ]
{{ tran(row, b.max_step) }}
wrdata {{ row.file }} {{ row.traces | join(' ') }}
destroy all
{% endfor %}
{% endmacro %}

{% macro edge_instances(b) %}
v{{ b.p }}in {{ b.p }}in_src 0 pwl(0 0 1n 0)
v{{ b.p }}mi {{ b.p }}in_src {{ b.p }}in 0
c{{ b.p }}load {{ b.p }}out 0 1f
{% for name, value in b.side.items() %}
v{{ b.p }}side_{{ name }} {{ b.p }}side_{{ name }} 0 {{ value * b.vdd }}
{% endfor %}
x{{ b.p }}1 {{ b.ports | join(' ') }} {{ b.subckt }}
{% if b.get("stop_when") %}
* 1 V once the input has finished its edge and the output is 90% of the way
b{{ b.p }}done {{ b.p }}done 0 v = {{ b.done }}
{% endif %}
{% endmacro %}

{% macro edge_control(b) %}
{% for edge in b.edges %}
alter @v{{ b.p }}in[pwl] = [ {{ edge.pwl }} ]
alter c{{ b.p }}load = {{ '%.6g' % edge.load }}
{% if b.get("stop_when") %}
stop when v({{ b.p }}done) > 0.5
{% endif %}
tran {{ '%.6g' % edge.step }} {{ '%.6g' % edge.stop }} 0 {{ '%.6g' % edge.step }}
wrdata {{ edge.file }} v({{ b.p }}in) v({{ b.p }}out) i(v{{ b.p }}mi)
{% if b.get("stop_when") %}
delete all
{% endif %}
destroy all
{% endfor %}
{% endmacro %}
