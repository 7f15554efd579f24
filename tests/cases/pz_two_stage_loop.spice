* Two-stage amplifier with Miller compensation, loop broken at inn
* T = -v(out)/v(inn) is +1e4 at DC, with its zero at +gm2/Cc = +1e9 rad/s.

* stage 1
g1 0 n1 inn 0 1e-4
r1 n1 0 1meg
c1 n1 0 1p

* stage 2
g2 out 0 n1 0 1e-3
r2 out 0 100k
c2 out 0 10p

* compensation
cc n1 out 1p
.end
