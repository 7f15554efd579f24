* OTA supply rejection in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}

* follower at mid-supply with the ac source on the supply
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 dc {vdd} ac 1
ib vdd ibias {ibias}
vin inp 0 {vinput}
cl out 0 {cload}

.control
set num_threads=1
ac dec 100 1k 10g

* take the rejection from vdd to out
* The follower's closed-loop gain is 1, so the rejection referred to the input
* is the inverse of the gain from vdd to out.
let supply_gain = mag(v(out)/v(vdd))
let n = length(supply_gain)
if vecmin(supply_gain) le 1e-15
  echo "note: the output does not follow vdd at some frequency, so no PSRR figure is given"
else
  let rejection = -db(supply_gain)
  let logf = log10(real(frequency))
  let psrr_db = rejection[0]
  print psrr_db

  * find the first point 20 dB below the value at 1 kHz
  let limit = psrr_db - 20
  let k = 1
  let kc = -1
  while (k lt n) and (kc lt 0)
    if rejection[k] le limit
      let kc = k
    end
    let k = k + 1
  end

  * interpolate it in log frequency
  if kc gt 0
    let a = (rejection[kc-1] - limit)/(rejection[kc-1] - rejection[kc])
    let psrr_f3_hz = 10^(logf[kc-1] + a*(logf[kc] - logf[kc-1]))
    print psrr_f3_hz
  else
    echo "note: the PSRR stays within 20 dB of its 1 kHz value up to 10 GHz, so psrr_f3_hz is not given"
  end
end
.endc

.end
