* Follower whose output is one second-order mode of its input
* The output ignores inn, so the follower's step response is the mode's and nothing else.
* The mode is a series R, L and 1 nF from inp, with natural frequency f0 and the damping given.
.subckt ringing_mode vdd vss inp inn out ibias f0=1e6 damping=0.1
.param cmode=1n
.param lmode={1/(cmode*(6.283185307*f0)*(6.283185307*f0))}
.param rmode={2*damping*sqrt(lmode/cmode)}
rbias ibias vss 10k

* mode driven from the input
rmode inp mid {rmode}
lmode mid mode {lmode}
cmode mode vss {cmode}
eout out vss mode vss 1
.ends ringing_mode
