* Follower that oscillates at 1.125 MHz without decay
* The output is an L and C from inp with no resistance, so the step starts a ring that never
* dies down. The output ignores inn.
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k

* lossless tank, 1 nF and 20.014 uH
ltank inp tank 20.01406e-6
ctank tank vss 1n
eout out vss tank vss 1
.ends ota
