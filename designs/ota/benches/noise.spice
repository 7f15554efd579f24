* OTA input noise in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}

* follower at mid-supply
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 dc {vinput} ac 1
cl out 0 {cload}

.control
set num_threads=1

* refer the output noise to the input through the follower's gain
* ngspice divides by the gain from vin to out, which is 1 in band and falls above the GBW.
noise v(out) vin lin 1 1k 1k
let vn_nv = inoise_spectrum*1e9
if vn_nv gt 0
  print vn_nv
else
  echo "note: the input noise at 1 kHz is not above zero, so vn_nv is not given"
end

* integrate it from 0.1 Hz to 1 MHz
noise v(out) vin dec 100 0.1 1meg
let vn_uv = inoise_total*1e6
if vn_uv gt 0
  print vn_uv
else
  echo "note: the integrated input noise is not above zero, so vn_uv is not given"
end
.endc

.end
