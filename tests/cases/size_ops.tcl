# Operating points of five points for the sizer's DC rules
# Each device holds only VDS and VDSsat, and each point n2 and the supply
# current. Every headroom has 20 mV or more to spare.
ops {
    tt {point {name tt process tt temp 27 vdd 1.8} nodes {n2 0.65} supply 250e-6
        devices {ms {vds 0.65 vdsat 0.08} mf5 {vds 0.60 vdsat 0.16} m5 {vds 0.29 vdsat 0.07}}}
    ff_hot_high {point {name ff_hot_high process ff temp 125 vdd 1.98} nodes {n2 0.57} supply 270e-6
        devices {ms {vds 0.57 vdsat 0.08} mf5 {vds 0.80 vdsat 0.16} m5 {vds 0.40 vdsat 0.07}}}
    ff_125C_1.62V {point {name ff_125C_1.62V process ff temp 125 vdd 1.62} nodes {n2 0.56} supply 255e-6
        devices {ms {vds 0.56 vdsat 0.08} mf5 {vds 0.50 vdsat 0.16} m5 {vds 0.22 vdsat 0.07}}}
    ss_cold_low {point {name ss_cold_low process ss temp -40 vdd 1.62} nodes {n2 0.71} supply 230e-6
        devices {ms {vds 0.71 vdsat 0.08} mf5 {vds 0.24 vdsat 0.17} m5 {vds 0.20 vdsat 0.07}}}
    ss_-40C_1.98V {point {name ss_-40C_1.98V process ss temp -40 vdd 1.98} nodes {n2 0.71} supply 255e-6
        devices {ms {vds 0.71 vdsat 0.08} mf5 {vds 0.60 vdsat 0.17} m5 {vds 0.38 vdsat 0.07}}}
}
gains {a0_db 95 a1 120 a2 3.5 a3 3.5 af 40 share_m2 0.9 share_mo2 0.6}
offset {three_sigma 3e-3 mean 0.5e-3 sigma 0.8333e-3}
