* Noiseless ideal follower
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
ein out vss inp vss 1
.ends ota
