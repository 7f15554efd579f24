* Template without a control section
.param vdd=1.8

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}

.end
