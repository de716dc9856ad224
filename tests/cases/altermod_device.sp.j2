{# Three phases of one ngspice session in pipe mode: the deck, then commands sent once the
   listing and then the nominal values have been read back. #}
{% if phase == "deck" %}
* inv_8 nfet and pfet copies under altermod, drawn size and delvto
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
* current changes are about 1% of the current, so the op point is solved well past the defaults
.option reltol=1e-8 abstol=1e-15 vntol=1e-12

vgate_n gate_n 0 {{ vdd }}
vgate_p gate_p 0 0
vsupply supply 0 {{ vdd }}
{% for copy in copies %}
{% if copy.kind == "nfet" %}
vd_{{ copy.name }} d_{{ copy.name }} 0 {{ vdd }}
x{{ copy.name }} d_{{ copy.name }} gate_n 0 0 {{ copy.subckt }} w={{ '%.9g' % copy.w }} l={{ '%.9g' % copy.l }}
{% else %}
vd_{{ copy.name }} d_{{ copy.name }} 0 0
x{{ copy.name }} d_{{ copy.name }} gate_p supply supply {{ copy.subckt }} w={{ '%.9g' % copy.w }} l={{ '%.9g' % copy.l }}
{% endif %}
{% endfor %}

.control
set altshow
show m : l w
op
set numdgt=12
{% for copy in copies %}
print i(vd_{{ copy.name }})
{% endfor %}
echo "cornersigma listed"
.endc
.end
{% elif phase == "values" %}
{% for model in models %}
print {% for parameter in parameters %}@{{ model }}[{{ parameter }}] {% endfor %}

{% endfor %}
{% for instance in instances %}
print {% for parameter in extras %}@{{ instance }}[{{ parameter }}] {% endfor %}

{% endfor %}
echo "cornersigma valued"
{% else %}
{% for line in commands %}
{{ line }}
{% endfor %}
op
{% for copy in copies %}
print i(vd_{{ copy.name }})
{% endfor %}
echo "cornersigma done"
quit
{% endif %}
