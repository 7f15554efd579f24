* Local Miller loop macromodel with a transistor of no known model
.subckt ota vdd vss inp inn out ibias

* bias pin load
rbias ibias vss 10k

* first stage, inverting into n1
g1 n1 vss inp inn 10u
r1 n1 vss 10meg
c1 n1 vss 0.1p

* second stage, inverting, 20 MHz
m2 n2 n1 vss vss no_such_nfet w=1 l=1
r2 n2 vss 100k
c2 n2 vss 79.57747155f

* unity-gain stage, 40 MHz
g3 vss n3 n2 vss 1m
r3 n3 vss 1k
c3 n3 vss 3.978873577p

* output transconductance
go vss out n3 vss 70u
ro out vss 100k

* compensation
xcc n1 out ota_cc
.ends ota

* Miller capacitor
.subckt ota_cc top bot
cc top bot 1p
.ends ota_cc
