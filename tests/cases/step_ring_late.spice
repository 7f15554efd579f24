* Follower ringing at 7.0 MHz with damping 0.1
.include step_ringing.spice
.subckt ota vdd vss inp inn out ibias
xmode vdd vss inp inn out ibias ringing_mode f0=7.0e6 damping=0.1
.ends ota
