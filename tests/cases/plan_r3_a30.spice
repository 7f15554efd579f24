* Macromodel of the plan with A2 = A3 = 30 (review finding R3)
* gm2 = gm3 = 100 uS, C2 = C3 = 60 fF, gf = 1 mS, CL = 100 pF, Cc = 1.5 pF
g1 n1 0 inn 0 -60u
r1 n1 0 2meg
c1 n1 0 50f
g2 n2 0 n1 0 100u
r2 n2 0 300k
c2 n2 0 60f
g3 n3 0 n2 0 100u
r3 n3 0 300k
c3 n3 0 60f
gf2 out 0 n2 0 -1m
gf3 out 0 n3 0 1m
rf out 0 500k
cl out 0 100p
cc n1 out 1.5p
.end
