* OTA loop gain in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}
.param vac=1
.param iac=0

* follower with a Tian probe at the output
xdut vdd 0 inp fbk out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 {vinput}
cl out 0 {cload}
vprobe out fbk dc 0 ac {vac}
iinj 0 fbk dc 0 ac {iac}

.control
set num_threads=1

* drive the probe's voltage, then its current
ac dec 100 0.01 10g
let i1 = i(vprobe)
let v1 = v(fbk)
set first = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 100 0.01 10g
let i2 = i(vprobe)
let v2 = v(fbk)

* combine both runs into the loop gain
let i1 = {$first}.i1
let v1 = {$first}.v1
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let tdb = db(loop)
let tph = cph(loop)*180/pi
let logf = log10(real(frequency))
let n = length(tdb)
let gain_db = tdb[0]
print gain_db

* count the 0 dB crossings and keep the first
let crossings = 0
let kc = -1
let k = 1
while k lt n
  if (tdb[k-1] ge 0) ne (tdb[k] ge 0)
    let crossings = crossings + 1
    if kc lt 0
      let kc = k
    end
  end
  let k = k + 1
end
print crossings

* interpolate the first crossing in log frequency
if kc gt 0
  let a = tdb[kc-1]/(tdb[kc-1] - tdb[kc])
  let xc = logf[kc-1] + a*(logf[kc] - logf[kc-1])
  let phc = tph[kc-1] + a*(tph[kc] - tph[kc-1])
  let gbw_mhz = 10^xc/1e6
  let pm_deg = 180 + phc
  print gbw_mhz
  print pm_deg
end

* find where the phase first reaches -180 degrees above the crossing
* A phase already past -180 at the crossing puts that point on the crossing itself.
let found = 0
let k = 0
let prevph = tph[0]
let prevdb = tdb[0]
if kc gt 0
  let k = kc
  let prevph = phc
  let prevdb = 0
end
if prevph le -180
  let found = 1
  let gm_db = -prevdb
end
while (k lt n) and (found eq 0)
  if tph[k] le -180
    let b = (prevph + 180)/(prevph - tph[k])
    let gm_db = -(prevdb + b*(tdb[k] - prevdb))
    let found = 1
  end
  let prevph = tph[k]
  let prevdb = tdb[k]
  let k = k + 1
end
if found eq 0
  let gm_db = -tdb[n-1]
  echo "note: the loop phase stays above -180 degrees up to 10 GHz, so gm_db is the distance below 0 dB at 10 GHz"
end
print gm_db
.endc

.end
