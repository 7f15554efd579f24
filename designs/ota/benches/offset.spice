* OTA input offset in a unity-gain follower
.param vdd=1.8
.param ibias=5u
.param vinput={vdd/2}

* follower at mid-supply
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 {vinput}

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc

.end
