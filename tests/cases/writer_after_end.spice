* Template with an element after .end
.param vdd=1.8

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}

.control
op
print v(out)
.endc

.end
vin inp 0 1
