* Follower with 4.75 mV of ripple throughout
.include slew_ringing.spice
.subckt ota vdd vss inp inn out ibias
xfollow vdd vss inp inn out ibias ringing_follower pp=4.75m from=0 to=1
.ends ota
