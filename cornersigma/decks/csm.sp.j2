* cornersigma csm {{ cell }} {{ pin }}{% for name, value in side.items() %} {{ name }}={{ value }}{% endfor %} {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} abstol={{ abstol }} chgtol={{ chgtol }} method=gear

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vin in_src 0 dc 0 pwl(0 0 1n 0)
vmi in_src in 0
vout out_src 0 dc 0 pwl(0 0 1n 0)
vmo out_src out 0
{% for name, value in side.items() %}
vside_{{ name }} side_{{ name }} 0 {{ value * vdd }}
{% endfor %}
x1 {{ ports | join(' ') }} {{ subckt }}

.control
* DC current table, one Vo sweep per Vi row
{% for vi in dc_vi %}
alter vin dc = {{ '%.6g' % vi }}
dc vout {{ '%.6g' % dc_vo[0] }} {{ '%.6g' % dc_vo[1] }} {{ '%.6g' % dc_vo[2] }}
wrdata dc_{{ '%03d' % loop.index0 }}.txt i(vmo)
destroy all
{% endfor %}

* Co + CM, Vo up and down at fixed Vi
{% for row in vo_rows %}
alter @vin[pwl] = [ 0 {{ '%.6g' % row.fixed }} 1 {{ '%.6g' % row.fixed }} ]
alter @vout[pwl] = [ {{ row.pwl }} ]
tran 1p {{ '%.6g' % row.stop }} 0 {{ '%.6g' % row.stop }}
wrdata {{ row.file }} i(vmo)
destroy all
{% endfor %}

* CM and Ci, Vi up and down at fixed Vo
{% for row in vi_rows %}
alter @vout[pwl] = [ 0 {{ '%.6g' % row.fixed }} 1 {{ '%.6g' % row.fixed }} ]
alter @vin[pwl] = [ {{ row.pwl }} ]
tran 1p {{ '%.6g' % row.stop }} 0 {{ '%.6g' % row.stop }}
wrdata {{ row.file }} i(vmo) i(vmi)
destroy all
{% endfor %}
echo "cornersigma done"
quit
.endc
.end
