# SG13G2 kit

kit signoff ihp-sg13g2
kit supply {nominal 1.2 low 1.08 high 1.32}
kit finger_width 5.0

# The models are not width-scalable past about 10 um a finger, and ngspice
# gives no warning, so a wider finger is refused.
kit finger_max 10.0

# Model loading
# The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK.
kit models {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_<process>}
kit spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
kit environment {PDK ihp-sg13g2}

# Mismatch models
# Each instance draws its own sample, from the seed that .option seed sets.
kit mismatch {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_<process>_mismatch}

# Sign-off corners and the headroom crossings
corner tt           {process tt temp 27  vdd 1.2}
corner ss_hot_low   {process ss temp 125 vdd 1.08}
corner ff_cold_high {process ff temp -40 vdd 1.32}
corner sf           {process sf temp 27  vdd 1.2}
corner fs           {process fs temp 27  vdd 1.2}
corner ss_cold_low  {process ss temp -40 vdd 1.08}
corner ff_hot_high  {process ff temp 125 vdd 1.32}

# Sweep grid
# VGS and VDS are magnitudes, so a PMOS is swept with its gate and drain below its source.
kit vgs {0 1.35 0.025}

# The headroom check reads every device at its own VDS and VSB and refuses a
# point outside the table. VDS starts at 0.1 V, below any VDS that keeps VDSsat
# plus 50 mV, because PSP gives a VDSsat of at least 79 mV, so a device below
# the table fails headroom anyway. VSB reaches 0.8 V to hold the feedback pair
# at the high supply and 125 C (0.60 V).
kit vds {0.1 0.15 0.35 0.6 1.35}
kit vsb {0 0.4 0.8}

# Operating-point quantities of PSP 103
# PSP reports the overlap capacitances apart from the intrinsic ones, and
# gives cgs and cgd already as positive values.
# gmbs, csb and the transcapacitances cdg, cds, csg, csd and css are summed as
# gmbs, csb, dg, ds, sg, sd and ss in opmodel and optrans below, so that the
# sizer reads the same figures from the tables as from an operating point.
kit quantities {
    id    {+ids}
    gm    {+gm}
    gds   {+gds}
    vth   {+vth}
    vdsat {+vdss}
    cgg   {+cgg +cgsol +cgdol}
    cgs   {+cgs +cgsol}
    cgd   {+cgd +cgdol}
    cdd   {+cdd +cgdol +cjd}
    gmbs  {+gmb}
    csb   {+cbs +cjs}
    cdg   {+cgd -cdg}
    cds   {-cds}
    csg   {+cgs -csg}
    csd   {-csd}
    css   {+css -cgs -cbs}
}

# Small-signal values of a device in the OTA
# PSP gives its matrix as positive values off the diagonal, and has no
# gate-bulk overlap. cdb is the drain's self-capacitance less its gate part,
# and csb is the bulk's row plus the source junction.
kit opmodel {
    id   {+ids}
    gm   {+gm}
    gds  {+gds}
    gmbs {+gmb}
    cgs  {+cgs +cgsol}
    cgd  {+cgd +cgdol}
    cgb  {+cgb}
    cdb  {+cdd +cjd -cgd}
    csb  {+cbs +cjs}
}
# The rest of the drain and source rows of the charge matrix, as
# transcapacitances from the gate, drain or source voltage. PSP's matrix is
# negated off the diagonal, so each term is the BSIM4 one with that sign.
kit optrans {
    dg {+cgd -cdg}
    ds {-cds}
    sg {+cgs -csg}
    sd {-csd}
    ss {+css -cgs -cbs}
}
# The path is that of the instance in the follower, such as xdut.xm2.
kit opprobe {@n.<path>.n<model>[<quantity>]}

# The model line loads no capacitor models, so a Miller capacitor must be a C element.
kit capacitors {}

# Miller capacitor
# The factors are the capacitance of a 30 by 30 um cap_cmim at the wcs and
# bcs corners over its nominal 1.3548 pF, read from an ngspice ac run of the
# kit's models. The sign-off corners ss_hot_low and ff_cold_high take wcs and bcs.
# The model's capacitance is area w l plus edge times the perimeter, in um,
# and the schematic draws a square of that capacitance. The library line
# loads the capacitor models for a bench of the schematic.
kit cc {model cap_cmim corners {ss_hot_low 1.0996 ff_cold_high 0.9004}
    area 1.5e-15 grow 0 edge 40e-18 grid 0.01
    library {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
    symbol sg13g2_pr/cap_cmim.sym pins {c0 c1}
    attributes {w=<side>e-6 l=<side>e-6 m=1 model=cap_cmim spiceprefix=X}}

# Schematics
# xschem netlists with the kit's own rc file, which puts its symbols on the
# library path. A device's attributes take its total width in <w>.
kit xschem {rcfile {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc}
    library {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem} pins {D G S B}}

# Devices
# The subcircuit works out the drain and source areas when none are given.
set instance {x<name> <d> <g> <s> <b> <model> w=<w>u l=<l>u ng=1}
set probe {@n.x<name>.n<model>[<quantity>]}

device sg13_lv_nmos [dict create model sg13_lv_nmos polarity n \
    lengths {0.13 0.25 0.35 0.5 0.7 1 1.5 2 4 8} instance $instance probe $probe \
    symbol sg13g2_pr/sg13_lv_nmos.sym attributes {w=<w>u l=<l>u ng=<nf> m=1 model=sg13_lv_nmos spiceprefix=X}]
device sg13_lv_pmos [dict create model sg13_lv_pmos polarity p \
    lengths {0.13 0.25 0.35 0.5 0.7 1 1.5 2 4 8} instance $instance probe $probe \
    symbol sg13g2_pr/sg13_lv_pmos.sym attributes {w=<w>u l=<l>u ng=<nf> m=1 model=sg13_lv_pmos spiceprefix=X}]
