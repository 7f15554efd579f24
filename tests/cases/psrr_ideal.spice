* Ideal follower with no path from vdd to out
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
ein out vss inp vss 1
.ends ota
