* separate check of inv_8 A's written capacitance: buf_1 drives four inv_8 with open outputs, four inv_8
* that each drive two inv_8, and the written rise and fall capacitances of four pins as capacitors.
* Delays by ngspice's own measure, from the source's 50% point to each buf_1 output's 50% point.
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
.meas tran open_rise trig v(src) val={half} rise=1 targ v(open) val={half} rise=1
.meas tran two_rise trig v(src) val={half} rise=1 targ v(two) val={half} rise=1
.meas tran cap_rise trig v(src) val={half} rise=1 targ v(crise) val={half} rise=1
.meas tran open_fall trig v(src) val={half} fall=1 targ v(open) val={half} fall=1
.meas tran two_fall trig v(src) val={half} fall=1 targ v(two) val={half} fall=1
.meas tran cap_fall trig v(src) val={half} fall=1 targ v(cfall) val={half} fall=1
.control
run
print open_rise two_rise cap_rise open_fall two_fall cap_fall
echo "cornersigma done"
quit
.endc
.end
