# SKY130 kit

kit signoff sky130
kit supply {nominal 1.8 low 1.62 high 1.98}
kit finger_width 5.0

# Model loading
# The combined library loads several times faster than libs.tech/ngspice.
kit models {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>}
kit spiceinit {$PDK_ROOT/sky130A/libs.tech/combined/spinit}

# Mismatch models
# Each instance draws its own sample, from the seed that .option seed sets.
kit mismatch {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>_mm}
kit environment {}

# Sign-off corners and the headroom crossings
corner tt           {process tt temp 27  vdd 1.8}
corner ss_hot_low   {process ss temp 125 vdd 1.62}
corner ff_cold_high {process ff temp -40 vdd 1.98}
corner sf           {process sf temp 27  vdd 1.8}
corner fs           {process fs temp 27  vdd 1.8}
corner ss_cold_low  {process ss temp -40 vdd 1.62}
corner ff_hot_high  {process ff temp 125 vdd 1.98}

# Sweep grid
# VGS and VDS are magnitudes, so a PMOS is swept with its gate and drain below its source.
kit vgs {0 2.0 0.025}

# The headroom check reads every device at its own VDS and VSB and refuses a
# point outside the table. VDS starts at 0.1 V, about the least that keeps
# VDSsat plus 50 mV, because BSIM4 gives a VDSsat of 26 to 53 mV in weak
# inversion. VSB reaches 1.2 V to hold the feedback pair, whose bulk is at vdd,
# at the high supply and 125 C (1.07 V).
kit vds {0.1 0.2 0.5 0.9 2.0}
kit vsb {0 0.6 1.2}

# Operating-point quantities of BSIM4
# The capacitances add the overlap and junction terms that BSIM4 reports apart
# from the intrinsic ones. BSIM4 gives cgs and cgd as dQg/dV, so they are negated.
# gmbs, csb and the transcapacitances cdg, cds, csg, csd and css are summed as
# gmbs, csb, dg, ds, sg, sd and ss in opmodel and optrans below, so that the
# sizer reads the same figures from the tables as from an operating point.
kit quantities {
    id    {+id}
    gm    {+gm}
    gds   {+gds}
    vth   {+vth}
    vdsat {+vdsat}
    cgg   {+cgg +cgso +cgdo +cgbo}
    cgs   {-cgs +cgso}
    cgd   {-cgd +cgdo}
    cdd   {+cdd +cgdo +capbd}
    gmbs  {+gmbs}
    csb   {+capbs -cbs}
    cdg   {+cdg -cgd}
    cds   {+cds}
    csg   {+csg -cgs}
    csd   {+csd}
    css   {+css +cgs +cbs}
}

# Small-signal values of a device in the OTA
# Each capacitance is taken between two terminals. Those of the gate come from
# the gate's row of the BSIM4 matrix, which is negative off the diagonal, plus
# the overlaps. cdb is the drain's self-capacitance less its gate part, and
# csb is the bulk's row plus the source junction.
kit opmodel {
    id   {+id}
    gm   {+gm}
    gds  {+gds}
    gmbs {+gmbs}
    cgs  {-cgs +cgso}
    cgd  {-cgd +cgdo}
    cgb  {-cgb +cgbo}
    cdb  {+cdd +capbd +cgd}
    csb  {+capbs -cbs}
}
# The drain and source rows of the BSIM4 matrix are not those of the
# two-terminal capacitances above, so the rest of each row is given apart as a
# transcapacitance, from the gate, drain or source voltage into the drain or
# source. In saturation cdg far exceeds cgd, and leaving it out puts the input
# pair's right-half-plane zero at infinity.
kit optrans {
    dg {+cdg -cgd}
    ds {+cds}
    sg {+csg -cgs}
    sd {+csd}
    ss {+css +cgs +cbs}
}
# The path is that of the instance in the follower, such as xdut.xm2.
kit opprobe {@m.<path>.m<model>[<quantity>]}

# The MIM model is a subcircuit around one capacitor c1, and the path is that
# of the MIM instance in the follower, such as xdut.xcc.xc1.
kit capacitors {sky130_fd_pr__cap_mim_m3_1 {@c.<path>.c1[capacitance]}}

# Miller capacitor
# The factors are the capacitance of a 28 by 28 um cap_mim_m3_1 at the
# high and low capacitor corners over its nominal 1.5848 pF, read from an
# ngspice ac run of the kit's models. The sign-off corners ss_hot_low and
# ff_cold_high take the high and the low corner. The model's capacitance is
# area (w + grow) (l + grow) in um, with sw_cap_mim_ca and sw_cap_mim_dw at
# their nominal values, and the schematic draws a square of that area.
kit cc {model sky130_fd_pr__cap_mim_m3_1 corners {ss_hot_low 1.1225 ff_cold_high 0.8840}
    area 2e-15 grow 0.15 edge 0 grid 0.01
    symbol sky130_fd_pr/cap_mim_m3_1.sym pins {c0 c1}
    attributes {W=<side> L=<side> MF=1 model=cap_mim_m3_1 spiceprefix=X}}

# Schematics
# xschem netlists with the kit's own rc file, which puts its symbols on the
# library path. A device's attributes take its total width in <w>.
kit xschem {rcfile {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
    library {$PDK_ROOT/sky130A/libs.tech/xschem} pins {D G S B}}

# Devices
# Lengths and widths are in um, as the library's scale option sets. The drain
# and source areas are those of one finger with 0.29 um of diffusion beside the gate.
set instance {x<name> <d> <g> <s> <b> <model> w=<w> l=<l> nf=1 ad='0.29*<w>' as='0.29*<w>' pd='2*(<w>+0.29)' ps='2*(<w>+0.29)'}
set probe {@m.x<name>.m<model>[<quantity>]}

device nfet_01v8 [dict create model sky130_fd_pr__nfet_01v8 polarity n \
    lengths {0.15 0.25 0.35 0.5 0.7 1 1.5 2 4 8} instance $instance probe $probe \
    symbol sky130_fd_pr/nfet_01v8.sym attributes {W=<w> L=<l> nf=<nf> model=nfet_01v8 spiceprefix=X}]
device pfet_01v8 [dict create model sky130_fd_pr__pfet_01v8 polarity p \
    lengths {0.15 0.25 0.35 0.5 0.7 1 1.5 2 4 8} instance $instance probe $probe \
    symbol sky130_fd_pr/pfet_01v8.sym attributes {W=<w> L=<l> nf=<nf> model=pfet_01v8 spiceprefix=X}]
device pfet_01v8_lvt [dict create model sky130_fd_pr__pfet_01v8_lvt polarity p \
    lengths {0.35 0.5 0.7 1 1.5 2 4 8} instance $instance probe $probe \
    symbol sky130_fd_pr/pfet_01v8_lvt.sym attributes {W=<w> L=<l> nf=<nf> model=pfet_01v8_lvt spiceprefix=X}]
