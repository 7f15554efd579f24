* Three inverting stages with a capacitor from in to out
* ngspice 45 finds the three poles, then gives up on the three zeros at its iteration
* limit. Rounding the values to two digits lets it find them all.
vin in 0 dc 0 ac 1
r1 n1 0 604k
c1 n1 0 7.1p
g1 n1 0 in 0 1.97e-5
r2 n2 0 106k
c2 n2 0 1.39p
g2 n2 0 n1 0 1.99e-5
r3 out 0 439k
c3 out 0 4.26p
g3 out 0 n2 0 -2.91e-5
cf in out 0.87p
