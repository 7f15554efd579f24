* OTA common-mode rejection in a unity-gain follower
.param vdd=1.8
.param cload=100p
.param ibias=5u
.param vinput={vdd/2}
.param vshift=1

* follower at mid-supply with a source between out and inn
xdut vdd 0 inp inn out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 dc {vinput} ac 1
vcm inn out dc 0 ac {vshift}
cl out 0 {cload}

.control
set num_threads=1

* drive both inputs, then inp alone
ac lin 1 1k 1k
let common = v(out)
set first = $curplot
alterparam vshift=0
reset
ac lin 1 1k 1k
let single = v(out)

* separate the differential and common-mode gains
* With out = ad (inp - inn) + acm (inp + inn)/2 and inn = out + vcm, the two
* runs give ad/acm = single/common - 1/2 exactly, with the loop closed.
let common = {$first}.common
if mag(common) le 1e-15
  echo "note: the output does not follow the common-mode input, so no CMRR figure is given"
else
  let cmrr_db = db(single/common - 0.5)
  print cmrr_db
end
.endc

.end
