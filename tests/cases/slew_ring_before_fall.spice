* Follower with 5.25 mV of ripple before the falling edge
.include slew_ringing.spice
.subckt ota vdd vss inp inn out ibias
xfollow vdd vss inp inn out ibias ringing_follower pp=5.25m from=10u to=12u
.ends ota
