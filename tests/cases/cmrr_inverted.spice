* OTA with a differential gain of 20 and a common-mode gain of -0.5
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
bout out vss v=20*(v(inp)-v(inn)) - 0.5*(v(inp)+v(inn))/2
.ends ota
