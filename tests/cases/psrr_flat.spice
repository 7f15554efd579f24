* Ideal follower with a supply gain of 0.01 at every frequency
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
ein out m1 inp vss 1
esupply m1 vss vdd vss 0.01
.ends ota
