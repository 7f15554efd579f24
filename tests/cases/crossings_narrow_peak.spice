* Loop whose narrow peak at 3.35 MHz lifts it above 0 dB past its first crossing
* The peak rises 6 dB over a band of about 1 percent and crosses 0 dB twice within
* 0.6 percent, between two points of a grid of 20 a decade.

* integrator, 1.88 MHz unity-gain frequency
g1 n1 0 inn 0 11.8124u
r1 n1 0 1g
c1 n1 0 1p

* parallel tank at 3.35 MHz with Q = 100, its coil a gyrator of 1 mS on cx
gt tank 0 n1 0 -1m
rt tank 0 1k
ct tank 0 4.7509n
gx1 tank 0 x 0 1m
gx2 x 0 tank 0 -1m
cx x 0 0.47509p
rx x 0 1g

* output sums the integrator and the tank
go1 out 0 n1 0 -1
go2 out 0 tank 0 -1
ro out 0 1
.end
