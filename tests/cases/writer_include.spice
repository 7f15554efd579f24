* Template that loads its own models
.param vdd=1.8
.include "models.spice"

xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
vin inp 0 {vdd/2}

.control
op
print v(out)
.endc

.end
