* Ideal follower whose supply gain has a zero at 10 kHz and a pole at 99 kHz
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k

* derivative of vdd as the current of a 1 nF capacitor
cz vdd sense 1n
vz sense vss 0

* supply terms as in psrr_zero.spice
esupply m2 m3 vdd vss 1e-3
hzero m3 vss vz 15.91549431

* pole of 1 kohm and 1.607625688e-9 F, then the follower
rpole m2 m4 1k
cpole m4 vss 1.607625688e-9
ein out m5 inp vss 1
eshelf m5 vss m4 vss 1
.ends ota
