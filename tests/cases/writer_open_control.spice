* Template whose control section is not closed
.param vdd=1.8

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}

.control
op
print v(out)

.end
