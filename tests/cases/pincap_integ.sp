* separate charge measurement of one input pin, by ngspice's own integral
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in_src 0 pwl({pwl})
vmi in_src in 0
x1 {ports} {subckt}

.tran {step} {stop} 0 {step}
.meas tran charge integ i(vmi) from=0 to={stop}
.control
run
print charge
echo "cornersigma done"
quit
.endc
.end
