* Linear macromodel of the three-stage OTA on SKY130
* Every transistor of ota.spice is an ssmos with its own small-signal values, which
* come in as parameters named after the device (m1_gm, m1_cgs and so on).

* transistor small-signal model
* The drain-to-source current is gm*vgs + gmbs*vbs + gds*vds for NMOS and PMOS alike.
.subckt ssmos d g s b gm=1e-4 gds=1e-6 gmbs=1e-5 cgs=1e-15 cgd=1e-15 cgb=1e-15 cdb=1e-15 csb=1e-15
gmain d s g s {gm}
gbody d s b s {gmbs}
rout d s {1/gds}
cgs g s {cgs}
cgd g d {cgd}
cgb g b {cgb}
cdb d b {cdb}
csb s b {csb}
.ends ssmos

.subckt ota_macro vdd vss inp inn out ibias

* bias
xmb1 ibias ibias vss vss ssmos gm={mb1_gm} gds={mb1_gds} gmbs={mb1_gmbs}
+ cgs={mb1_cgs} cgd={mb1_cgd} cgb={mb1_cgb} cdb={mb1_cdb} csb={mb1_csb}
xmb2 pbias ibias vss vss ssmos gm={mb2_gm} gds={mb2_gds} gmbs={mb2_gmbs}
+ cgs={mb2_cgs} cgd={mb2_cgd} cgb={mb2_cgb} cdb={mb2_cdb} csb={mb2_csb}
xmb3 pbias pbias vdd vdd ssmos gm={mb3_gm} gds={mb3_gds} gmbs={mb3_gmbs}
+ cgs={mb3_cgs} cgd={mb3_cgd} cgb={mb3_cgb} cdb={mb3_cdb} csb={mb3_csb}

* stage 1
xm5 tail ibias vss vss ssmos gm={m5_gm} gds={m5_gds} gmbs={m5_gmbs}
+ cgs={m5_cgs} cgd={m5_cgd} cgb={m5_cgb} cdb={m5_cdb} csb={m5_csb}
xm1 d1 inn tail vss ssmos gm={m1_gm} gds={m1_gds} gmbs={m1_gmbs}
+ cgs={m1_cgs} cgd={m1_cgd} cgb={m1_cgb} cdb={m1_cdb} csb={m1_csb}
xm2 n1 inp tail vss ssmos gm={m2_gm} gds={m2_gds} gmbs={m2_gmbs}
+ cgs={m2_cgs} cgd={m2_cgd} cgb={m2_cgb} cdb={m2_cdb} csb={m2_csb}
xm3 d1 d1 vdd vdd ssmos gm={m3_gm} gds={m3_gds} gmbs={m3_gmbs}
+ cgs={m3_cgs} cgd={m3_cgd} cgb={m3_cgb} cdb={m3_cdb} csb={m3_csb}
xm4 n1 d1 vdd vdd ssmos gm={m4_gm} gds={m4_gds} gmbs={m4_gmbs}
+ cgs={m4_cgs} cgd={m4_cgd} cgb={m4_cgb} cdb={m4_cdb} csb={m4_csb}

* stage 2
xm6 n2 n1 vdd vdd ssmos gm={m6_gm} gds={m6_gds} gmbs={m6_gmbs}
+ cgs={m6_cgs} cgd={m6_cgd} cgb={m6_cgb} cdb={m6_cdb} csb={m6_csb}
xm7 n2 n2 vss vss ssmos gm={m7_gm} gds={m7_gds} gmbs={m7_gmbs}
+ cgs={m7_cgs} cgd={m7_cgd} cgb={m7_cgb} cdb={m7_cdb} csb={m7_csb}
xms n2 ibias vss vss ssmos gm={ms_gm} gds={ms_gds} gmbs={ms_gmbs}
+ cgs={ms_cgs} cgd={ms_cgd} cgb={ms_cgb} cdb={ms_cdb} csb={ms_csb}

* stage 3
xm8 n3 n2 vss vss ssmos gm={m8_gm} gds={m8_gds} gmbs={m8_gmbs}
+ cgs={m8_cgs} cgd={m8_cgd} cgb={m8_cgb} cdb={m8_cdb} csb={m8_csb}
xm9 n3 n3 vss vss ssmos gm={m9_gm} gds={m9_gds} gmbs={m9_gmbs}
+ cgs={m9_cgs} cgd={m9_cgd} cgb={m9_cgb} cdb={m9_cdb} csb={m9_csb}
xm10 n3 pbias vdd vdd ssmos gm={m10_gm} gds={m10_gds} gmbs={m10_gmbs}
+ cgs={m10_cgs} cgd={m10_cgd} cgb={m10_cgb} cdb={m10_cdb} csb={m10_csb}

* feedback stage
xmf5 ftail pbias vdd vdd ssmos gm={mf5_gm} gds={mf5_gds} gmbs={mf5_gmbs}
+ cgs={mf5_cgs} cgd={mf5_cgd} cgb={mf5_cgb} cdb={mf5_cdb} csb={mf5_csb}
xmf1 fa n2 ftail vdd ssmos gm={mf1_gm} gds={mf1_gds} gmbs={mf1_gmbs}
+ cgs={mf1_cgs} cgd={mf1_cgd} cgb={mf1_cgb} cdb={mf1_cdb} csb={mf1_csb}
xmf2 fb n3 ftail vdd ssmos gm={mf2_gm} gds={mf2_gds} gmbs={mf2_gmbs}
+ cgs={mf2_cgs} cgd={mf2_cgd} cgb={mf2_cgb} cdb={mf2_cdb} csb={mf2_csb}
xmf3 fa fa vss vss ssmos gm={mf3_gm} gds={mf3_gds} gmbs={mf3_gmbs}
+ cgs={mf3_cgs} cgd={mf3_cgd} cgb={mf3_cgb} cdb={mf3_cdb} csb={mf3_csb}
xmf4 fb fb vss vss ssmos gm={mf4_gm} gds={mf4_gds} gmbs={mf4_gmbs}
+ cgs={mf4_cgs} cgd={mf4_cgd} cgb={mf4_cgb} cdb={mf4_cdb} csb={mf4_csb}

* output mirrors
xmo1 fc fb vss vss ssmos gm={mo1_gm} gds={mo1_gds} gmbs={mo1_gmbs}
+ cgs={mo1_cgs} cgd={mo1_cgd} cgb={mo1_cgb} cdb={mo1_cdb} csb={mo1_csb}
xmo2 out fa vss vss ssmos gm={mo2_gm} gds={mo2_gds} gmbs={mo2_gmbs}
+ cgs={mo2_cgs} cgd={mo2_cgd} cgb={mo2_cgb} cdb={mo2_cdb} csb={mo2_csb}
xmo3 fc fc vdd vdd ssmos gm={mo3_gm} gds={mo3_gds} gmbs={mo3_gmbs}
+ cgs={mo3_cgs} cgd={mo3_cgd} cgb={mo3_cgb} cdb={mo3_cdb} csb={mo3_csb}
xmo4 out fc vdd vdd ssmos gm={mo4_gm} gds={mo4_gds} gmbs={mo4_gmbs}
+ cgs={mo4_cgs} cgd={mo4_cgd} cgb={mo4_cgb} cdb={mo4_cdb} csb={mo4_csb}

* compensation
cc n1 out {cc}
.ends ota_macro
