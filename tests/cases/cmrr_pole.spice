* OTA with a differential gain of 20 and a common-mode gain of 0.5 with a pole at 1 kHz
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k

* common-mode input through 1 kohm and 159.15 nF
bcommon c1 vss v=(v(inp)+v(inn))/2
rpole c1 c2 1k
cpole c2 vss 159.1549431n

bout out vss v=20*(v(inp)-v(inn)) + 0.5*v(c2)
.ends ota
