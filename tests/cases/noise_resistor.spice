* OTA of gain 1 whose input noise is a 10 kohm resistor behind a 10 kHz pole
* In the follower out = (inp + v(noise))/2, so the output noise is half the input noise.
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k

* noise source, 10 kohm and 1.5915 nF
rnoise noise vss 10k
cnoise noise vss 1.591549431n

bout out vss v=v(inp) + v(noise) - v(inn)
.ends ota
