* Two-stage amplifier with Miller compensation
* Cc feeds n1 forward to out, so the zero lies at +gm2/Cc.
vin in 0 dc 0 ac 1

* stage 1
g1 n1 0 in 0 1e-4
r1 n1 0 1meg
c1 n1 0 1p

* stage 2
g2 out 0 n1 0 1e-3
r2 out 0 100k
c2 out 0 10p

* compensation
cc n1 out 1p
