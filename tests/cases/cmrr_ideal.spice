* OTA with a differential gain of 20 and no common-mode gain
.subckt ota vdd vss inp inn out ibias
rbias ibias vss 10k
bout out vss v=20*(v(inp)-v(inn))
.ends ota
