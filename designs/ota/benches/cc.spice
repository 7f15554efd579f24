* Capacitance of the OTA compensation capacitor
.param vdd=1.8
.param vinput={vdd/2}

* drive the top plate at mid-supply, bottom plate grounded
xcc top 0 ota_cc
vtop top 0 dc {vinput} ac 1

.control
set num_threads=1

* read the capacitance from the plate current at 1 MHz
ac lin 1 1meg 1meg
let cap_pf = imag(-i(vtop))/(2*pi*real(frequency))*1e12
print cap_pf
.endc

.end
