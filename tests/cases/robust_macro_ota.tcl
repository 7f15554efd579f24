# Macromodel of tests/cases/macro_ota.tcl with a weaker local loop
# M6 and M8 take 0.65 times their gm (A2 and A3 lowered), and Cc is raised
# from 1.657 pF to 3.0 pF to win back the phase margin. At 100 pF every
# robustness case then passes, with a least damping of 0.48 when C2, C3, A2
# and A3 are all at 1.3 times. At 50 pF the local loop's pair in that case
# moves up from 32 MHz to 52 MHz and its damping falls to 0.22, so
# robust_damping fails there while the margins and the crossing count pass.
kit sky130
corner tt
cl 1e-10
cc 3.0e-12
devices {
    mb1 {nodes {ibias ibias vss vss} id 5.0e-06 gm 9.66e-05 gds 6.38e-07 gmbs 2.29e-05 cgs 4.40e-14 cgd 2.49e-15 cgb 7.47e-15 cdb 1.61e-15 csb 9.88e-15}
    mb2 {nodes {pbias ibias vss vss} id 5.0e-06 gm 9.66e-05 gds 6.38e-07 gmbs 2.29e-05 cgs 4.40e-14 cgd 2.49e-15 cgb 7.47e-15 cdb 1.60e-15 csb 9.88e-15}
    mb3 {nodes {pbias pbias vdd vdd} id 5.0e-06 gm 5.26e-05 gds 7.88e-08 gmbs 1.33e-05 cgs 9.46e-14 cgd 7.39e-16 cgb 6.38e-15 cdb 1.38e-15 csb 1.40e-14}
    m5  {nodes {tail ibias vss vss} id 7.14e-06 gm 1.39e-04 gds 1.34e-06 gmbs 3.31e-05 cgs 6.60e-14 cgd 4.34e-15 cgb 1.11e-14 cdb 3.07e-15 csb 1.49e-14}
    m1  {nodes {d1 inn tail vss} id 3.57e-06 gm 8.20e-05 gds 6.05e-07 gmbs 1.74e-05 cgs 3.16e-13 cgd 1.12e-14 cgb 5.86e-14 cdb 6.46e-15 csb 6.47e-14}
    m2  {nodes {n1 inp tail vss} id 3.57e-06 gm 8.18e-05 gds 5.71e-07 gmbs 1.73e-05 cgs 3.15e-13 cgd 1.05e-14 cgb 5.88e-14 cdb 6.16e-15 csb 6.46e-14}
    m3  {nodes {d1 d1 vdd vdd} id 3.57e-06 gm 4.23e-05 gds 5.90e-08 gmbs 1.08e-05 cgs 9.08e-14 cgd 7.38e-16 cgb 7.25e-15 cdb 1.39e-15 csb 1.39e-14}
    m4  {nodes {n1 d1 vdd vdd} id 3.57e-06 gm 4.23e-05 gds 6.19e-08 gmbs 1.08e-05 cgs 9.09e-14 cgd 7.46e-16 cgb 7.25e-15 cdb 1.43e-15 csb 1.39e-14}
    m6  {nodes {n2 n1 vdd vdd} id 3.54e-05 gm 2.88e-04 gds 3.21e-06 gmbs 1.14e-04 cgs 6.90e-14 cgd 1.97e-15 cgb 7.37e-15 cdb 4.28e-15 csb 1.53e-14}
    m7  {nodes {n2 n2 vss vss} id 5.30e-06 gm 1.06e-04 gds 1.33e-06 gmbs 2.42e-05 cgs 8.01e-15 cgd 1.20e-15 cgb 1.48e-15 cdb 8.05e-16 csb 2.29e-15}
    ms  {nodes {n2 ibias vss vss} id 3.01e-05 gm 5.81e-04 gds 3.79e-06 gmbs 1.38e-04 cgs 2.64e-13 cgd 1.49e-14 cgb 4.48e-14 cdb 9.50e-15 csb 5.92e-14}
    m8  {nodes {n3 n2 vss vss} id 2.65e-05 gm 3.45e-04 gds 6.63e-06 gmbs 1.21e-04 cgs 4.01e-14 cgd 6.02e-15 cgb 7.38e-15 cdb 4.01e-15 csb 1.15e-14}
    m9  {nodes {n3 n3 vss vss} id 5.96e-06 gm 1.17e-04 gds 1.47e-06 gmbs 2.67e-05 cgs 8.09e-15 cgd 1.20e-15 cgb 1.46e-15 cdb 8.03e-16 csb 2.30e-15}
    m10 {nodes {n3 pbias vdd vdd} id 3.25e-05 gm 3.42e-04 gds 5.23e-07 gmbs 8.67e-05 cgs 6.15e-13 cgd 4.83e-15 cgb 4.15e-14 cdb 9.06e-15 csb 9.12e-14}
    mf5 {nodes {ftail pbias vdd vdd} id 1.98e-05 gm 2.08e-04 gds 5.58e-07 gmbs 5.28e-05 cgs 3.79e-13 cgd 3.37e-15 cgb 2.54e-14 cdb 6.96e-15 csb 5.62e-14}
    mf1 {nodes {fa n2 ftail vdd} id 1.03e-05 gm 1.62e-04 gds 8.36e-06 gmbs 2.77e-05 cgs 1.70e-14 cgd 8.05e-16 cgb 2.69e-14 cdb 5.63e-15 csb 1.03e-14}
    mf2 {nodes {fb n3 ftail vdd} id 9.45e-06 gm 1.50e-04 gds 7.75e-06 gmbs 2.57e-05 cgs 1.61e-14 cgd 8.05e-16 cgb 2.71e-14 cdb 5.62e-15 csb 1.01e-14}
    mf3 {nodes {fa fa vss vss} id 1.03e-05 gm 1.86e-04 gds 2.32e-06 gmbs 4.20e-05 cgs 8.46e-15 cgd 1.20e-15 cgb 1.37e-15 cdb 7.93e-16 csb 2.31e-15}
    mf4 {nodes {fb fb vss vss} id 9.45e-06 gm 1.73e-04 gds 2.16e-06 gmbs 3.91e-05 cgs 8.41e-15 cgd 1.20e-15 cgb 1.39e-15 cdb 7.95e-16 csb 2.31e-15}
    mo1 {nodes {fc fb vss vss} id 3.13e-05 gm 5.63e-04 gds 5.93e-06 gmbs 1.27e-04 cgs 2.53e-14 cgd 3.60e-15 cgb 4.16e-15 cdb 1.95e-15 csb 6.93e-15}
    mo2 {nodes {out fa vss vss} id 1.08e-04 gm 1.93e-03 gds 2.19e-05 gmbs 4.36e-04 cgs 8.48e-14 cgd 1.20e-14 cgb 1.37e-14 cdb 7.18e-15 csb 2.31e-14}
    mo3 {nodes {fc fc vdd vdd} id 3.13e-05 gm 2.79e-04 gds 4.92e-06 gmbs 6.29e-05 cgs 1.10e-13 cgd 6.29e-16 cgb 2.48e-14 cdb 5.12e-15 csb 2.66e-14}
    mo4 {nodes {out fc vdd vdd} id 1.08e-04 gm 9.54e-04 gds 1.47e-05 gmbs 2.14e-04 cgs 3.66e-13 cgd 2.03e-15 cgb 8.26e-14 cdb 1.53e-14 csb 8.85e-14}
}
