* One-stage stand-in for the OTA on SG13G2
* A five-transistor amplifier with the ports of the three-stage OTA, and a
* plain capacitor in place of the Miller capacitor cell.
.subckt ota vdd vss inp inn out ibias
xmb ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xm5 tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xm1 d1 inp tail vss sg13_lv_nmos w=20u l=1u ng=4
xm2 out inn tail vss sg13_lv_nmos w=20u l=1u ng=4
xm3 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm4 out d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xcc d1 out ota_cc
.ends ota

.subckt ota_cc top bot
c1 top bot 0.5p
.ends ota_cc
