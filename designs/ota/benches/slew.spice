* OTA slew rate in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}
.param vslew=0.5
.csparam vslew={vslew}

* follower with a large step up at 2 us and down at 12 us
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 pulse({vinput-vslew/2} {vinput+vslew/2} 2u 1n 1n 10u 40u)
cl out 0 {cload}

.control
set num_threads=1
tran 1n 22u 0 1n

* take the settled levels before each edge
meas tran vlow find v(out) at=1.99u
meas tran vhigh find v(out) at=11.99u
meas tran vback find v(out) at=21.99u
let n = length(time)
let sample = vector(n)
let vout = v(out)

* take the ripple over the last 2 us before each edge and before the end
meas tran ripple_low pp v(out) from=0 to=1.99u
meas tran ripple_high pp v(out) from=10u to=11.99u
meas tran ripple_back pp v(out) from=20u to=21.99u

* judge only an output that settled before each edge
* A ripple of 5 mV is 1 percent of the step, so the levels that the 10 and 90 percent
* points are taken from hold to about 1 percent. The schematic of the sized OTA moves by
* less than 0.1 uV there at every sign-off corner, and without Cc it oscillates and
* swings by more than 100 mV.
let settled = (ripple_low le 5m) and (ripple_high le 5m) and (ripple_back le 5m)
if not settled
  echo "note: the output moved by more than 5 mV before an edge, so no slew figure is given"
end

* judge only an output that followed both edges
let followed = (abs(vhigh - vlow - vslew) le 0.1*vslew) and (abs(vhigh - vback - vslew) le 0.1*vslew)
if not followed
  echo "note: the output did not follow the steps, so no slew figure is given"
end

if settled and followed
  * find the first samples past 10 and 90 percent of the rising edge
  let level10 = vlow + 0.1*(vhigh - vlow)
  let level90 = vlow + 0.9*(vhigh - vlow)
  let past = (vout ge level10) and (time ge 2u) and (time lt 12u)
  let k10 = vecmin(past*sample + (1 - past)*n)
  let past = (vout ge level90) and (time ge 2u) and (time lt 12u)
  let k90 = vecmin(past*sample + (1 - past)*n)

  * interpolate both crossings
  if (k10 lt n) and (k90 lt n)
    let t10 = time[k10-1] + (level10 - vout[k10-1])/(vout[k10] - vout[k10-1])*(time[k10] - time[k10-1])
    let t90 = time[k90-1] + (level90 - vout[k90-1])/(vout[k90] - vout[k90-1])*(time[k90] - time[k90-1])
    let rise_vus = (level90 - level10)/(t90 - t10)/1e6
    print rise_vus
  end

  * repeat on the falling edge
  let level90 = vhigh - 0.1*(vhigh - vback)
  let level10 = vhigh - 0.9*(vhigh - vback)
  let past = (vout le level90) and (time ge 12u)
  let k90 = vecmin(past*sample + (1 - past)*n)
  let past = (vout le level10) and (time ge 12u)
  let k10 = vecmin(past*sample + (1 - past)*n)
  if (k10 lt n) and (k90 lt n)
    let t90 = time[k90-1] + (level90 - vout[k90-1])/(vout[k90] - vout[k90-1])*(time[k90] - time[k90-1])
    let t10 = time[k10-1] + (level10 - vout[k10-1])/(vout[k10] - vout[k10-1])*(time[k10] - time[k10-1])
    let fall_vus = (level90 - level10)/(t10 - t90)/1e6
    print fall_vus
  end
end
.endc

.end
