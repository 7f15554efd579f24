* OTA of gain 1 whose input noise is a bare 10 kohm resistor
* In the follower out = (inp + v(noise))/2, as in noise_resistor.spice.
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
rnoise noise vss 10k
bout out vss v=v(inp) + v(noise) - v(inn)
.ends ota
