* separate check of inv_8 A's written capacitance: buf_1 drives four inv_8 whose outputs carry the first
* load of inv_8's table, four inv_8 whose outputs carry its last load, and the written rise and fall
* capacitances of four pins as capacitors. Delays by ngspice's own measure, from the source's 50% point to
* each buf_1 output's 50% point.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vsrc src 0 pwl({pwl})
{instances}
crise crise 0 {rise_load}
cfall cfall 0 {fall_load}

.tran {step} {stop} 0 {step}
.meas tran light_rise trig v(src) val={half} rise=1 targ v(light) val={half} rise=1
.meas tran heavy_rise trig v(src) val={half} rise=1 targ v(heavy) val={half} rise=1
.meas tran cap_rise trig v(src) val={half} rise=1 targ v(crise) val={half} rise=1
.meas tran light_fall trig v(src) val={half} fall=1 targ v(light) val={half} fall=1
.meas tran heavy_fall trig v(src) val={half} fall=1 targ v(heavy) val={half} fall=1
.meas tran cap_fall trig v(src) val={half} fall=1 targ v(cfall) val={half} fall=1
.control
run
print light_rise heavy_rise cap_rise light_fall heavy_fall cap_fall
echo "cornersigma done"
quit
.endc
.end
