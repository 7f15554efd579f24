* Template with a parameter that the writer does not know
.param vdd=1.8
.param ib=5u

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}

.control
op
print v(out)
.endc

.end
