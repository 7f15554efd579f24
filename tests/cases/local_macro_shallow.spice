* Linear macromodel of the local Miller loop without the inner poles
.subckt ota vdd vss inp inn out ibias

* bias pin load
rbias ibias vss 10k

* first stage, inverting into n1
g1 n1 vss inp inn 10u
r1 n1 vss 10meg
c1 n1 vss 0.1p

* second stage, inverting
g2 n2 vss n1 vss 100u
r2 n2 vss 100k

* unity-gain stage
g3 vss n3 n2 vss 1m
r3 n3 vss 1k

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
