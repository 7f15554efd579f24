* OTA small-step response in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}
.param vstep=10m
.param tstop=11u
.param hold=3u
.csparam vstep={vstep}
.csparam tstop={tstop}
.csparam hold={hold}

* follower with a small step at 1 us
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 pulse({vinput} {vinput+vstep} 1u 1n 1n 1 2)
cl out 0 {cload}

.control
set num_threads=1
tran 0.5n $&tstop 0 0.5n

* take the levels before the step and at the end
meas tran vstart find v(out) at=0.99u
let n = length(time)
let vend = v(out)[n-1]
let vpeak = vecmax(v(out))
let swing = vend - vstart

* judge only an output that followed the step
if abs(swing - vstep) gt 0.1*vstep
  echo "note: the output moved by $&swing V for a step of $&vstep V, so no figure is given"
else
  let overshoot_pct = 100*(vpeak - vend)/swing
  print overshoot_pct

  * find the last sample outside the 1 percent band
  let sample = vector(n)
  let deviation = abs(v(out) - vend)
  let outside = (deviation gt 0.01*swing) and (time ge 1u)
  let last = vecmax(outside*sample)

  * interpolate the entry into the band
  * A response still outside the band in the last hold seconds is taken as unsettled, because vend would not be its final value.
  if time[last] gt tstop - hold
    echo "note: the output is still outside the 1 percent band in the last hold of the run, so settle_ns is not given"
  else
    let a = (deviation[last] - 0.01*swing)/(deviation[last] - deviation[last+1])
    let settle_ns = (time[last] + a*(time[last+1] - time[last]) - 1u)*1e9
    print settle_ns
  end
end
.endc

.end
