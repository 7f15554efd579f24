* Template with a bipolar transistor
.param vdd=1.8

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}
q1 out inp 0 npn

.control
op
print v(out)
.endc

.end
