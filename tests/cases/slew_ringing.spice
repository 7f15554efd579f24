* Follower with a current-limited output and a ripple added to it
* The output follows inp through its own loop, so the ripple is not fought by the bench's
* feedback. The ripple is a 1 MHz sine of pp volts peak to peak between the times from and to.
.subckt ringing_follower vdd vss inp inn out ibias pp=0 from=0 to=1
rbias ibias vss 10k

* 10 mS into 100 pF, limited to 200 uA sourced and 100 uA sunk
bfollow vss follow i=max(min(1e-2*(v(inp)-v(follow)), 200e-6), -100e-6)
cfollow follow vss 100p
rup follow vdd 2e9
rdown follow vss 2e9

* ripple on the output
bout out vss v=v(follow) + pp/2*sin(2*pi*1e6*time)*u(time-from)*u(to-time)
.ends ringing_follower
