* Loop whose resonance at 30 MHz lifts it above 0 dB past its first crossing
* integrator, 5 MHz unity-gain frequency
g1 n1 0 inn 0 31.4159u
r1 n1 0 1g
c1 n1 0 1p

* parallel tank at 30 MHz with Q = 10, its coil a gyrator of 1 mS on cx
gt tank 0 n1 0 -1m
rt tank 0 1k
ct tank 0 53.05p
gx1 tank 0 x 0 1m
gx2 x 0 tank 0 -1m
cx x 0 0.5305p
rx x 0 1g

* output sums the integrator and 20 times the tank, with a pole at 1 GHz
go1 out 0 n1 0 -1
go2 out 0 tank 0 -20
ro out 0 1
co out 0 159.15p
.end
