* Ideal follower whose supply gain has a zero at 10 kHz
* out = inp + 1e-3 (vdd + tau d(vdd)/dt) with tau = 1/(2 pi 10 kHz)
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k

* derivative of vdd as the current of a 1 nF capacitor
cz vdd sense 1n
vz sense vss 0

* follower plus the supply terms, 15.915 ohm = 1e-3 tau/1 nF
ein out m1 inp vss 1
esupply m1 m2 vdd vss 1e-3
hzero m2 vss vz 15.91549431
.ends ota
