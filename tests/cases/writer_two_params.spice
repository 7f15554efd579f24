* Template with two parameters on a line
.param vdd=1.8 cload=100p

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}

.control
op
print v(out)
.endc

.end
