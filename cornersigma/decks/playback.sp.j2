* cornersigma playback {{ cell }} {{ state }} {{ corner }} input {{ input_edge }}
* {{ model_file }} sha256 {{ model_sha }}
.include "{{ model_file }}"
.temp {{ temp }}

vin in_src 0 pwl(0 0 1n 0)
vmi in_src in 0
cload out 0 1f
x1 in out {{ subckt }}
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
wrdata {{ edge.file }} v(in) v(out) i(vmi)
{% if done %}
delete all
{% endif %}
destroy all
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
