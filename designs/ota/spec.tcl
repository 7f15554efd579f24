# Specification of the three-stage OTA

# Rows of the specification
# Limits are in SI units. The dc_gain row is held at the slow, hot corner,
# where the gain is lowest, and the others at every sign-off corner.
row dc_gain        {min 90 unit dB corner ss_hot_low}
row gbw            {min 5e6 unit Hz}
row phase_margin   {min 60 unit deg}
row gain_margin    {min 6 unit dB}
row overshoot      {max 20 unit %}
row supply_current {max 300e-6 unit A}
row cc             {max 2e-12 unit F}
row offset_3sigma  {max 5e-3 unit V}
row pm_load_range  {min 45 unit deg stretch 1}
row gm_load_range  {min 6 unit dB stretch 1}
row slew_rise      {min 2e6 unit V/s stretch 1}
row slew_fall      {min 2e6 unit V/s stretch 1}

# Fixed choices
fixed ibias 5e-6
fixed load 100e-12
fixed loads {50e-12 1e-9}
fixed supply {sky130 {1.62 1.98} sg13g2 {1.08 1.32}}
fixed corners {tt ss_hot_low ff_cold_high sf fs}
# The benches hold the follower's input at input_share of the supply, and the
# step and slew benches move it by step and slew_step volts.
fixed input_share 0.5
fixed step 10e-3
fixed slew_step 0.5

# Rules of the sizer
# Every device keeps VDSsat plus 50 mV, the Cc that meets the phase margin
# at ff_cold_high lies at least 10 percent below the Cc that meets GBW at
# ss_hot_low, and GBW is aimed 10 percent above its row because extraction
# takes a few percent of it.
rule headroom 0.05
rule window 0.10
rule gbw_margin 0.10
rule offset_share 0.8

# Output mirrors
# Mo2 copies Mf3 with the ratio B. Mo1 copies Mf4 at the fc share and the
# PMOS mirror Mo3, Mo4 makes up the rest, so at B of 10 and a share of 3 the
# fc branch carries 3/10 of the output current. The search tries each value,
# and the first is the one a choice without it takes.
rule ratio_out {10 7 8}
rule ratio_fc {3 2}

# Devices and lengths of each kit
# Each role names the kit device, its length in um and the gm/ID that sets
# its finger count at tt, where the count is not set by a current ratio.
# Where a role lists lengths or gm/ID values, the sizer searches them. A
# choice that does not name the length or gm/ID of the diodes, M6 or the
# feedback pair, or the unit finger count of the PMOS output mirror, takes
# the first. The search does not try the lengths of M6 and the diodes or the
# unit count, so only a written choice changes them.
kit sky130 {
    bias_n     {device nfet_01v8 l 1 fingers 2}
    bias_p     {device pfet_01v8 l 2 fingers 2}
    pair       {device nfet_01v8 lengths {1 2 4} gm_id {22 12}}
    load       {device pfet_01v8 lengths {1 2 4} gm_id {10 14}}
    stage2     {device pfet_01v8 l 0.5}
    diode      {device nfet_01v8 l 0.35 gm_id {19 22}}
    fb_pair    {device pfet_01v8_lvt lengths {0.5 0.35} gm_id {16 12 14.2}}
    fb_diode   {device nfet_01v8 l 0.35 gm_id 18}
    out_p      {device pfet_01v8_lvt lengths {1 0.5} fingers 2}
    wiring     {n1 10e-15 n2 41e-15 n3 41e-15 fa 5e-15 fb 5e-15 fc 10e-15 out 20e-15}
    coupling   {n2 n3 14e-15}
}
kit sg13g2 {
    bias_n     {device sg13_lv_nmos l 1 fingers 2}
    bias_p     {device sg13_lv_pmos l 2 fingers 2}
    pair       {device sg13_lv_nmos lengths {1 2 4} gm_id {22 12}}
    load       {device sg13_lv_pmos lengths {1 2 4} gm_id {10 14}}
    stage2     {device sg13_lv_pmos l 0.5}
    diode      {device sg13_lv_nmos l 1 gm_id 19}
    fb_pair    {device sg13_lv_pmos l 0.5 gm_id 16}
    fb_diode   {device sg13_lv_nmos l 0.5 gm_id 18}
    out_p      {device sg13_lv_pmos lengths {1 0.5} fingers 2}
    wiring     {n1 10e-15 n2 41e-15 n3 41e-15 fa 5e-15 fb 5e-15 fc 10e-15 out 20e-15}
    coupling   {n2 n3 14e-15}
}

# Gains of stages 2 and 3
# Both stay between 3 and 4, so that the n2 and n3 poles stay out of the
# local Miller loop. The sink Ms sets A2 and the finger ratio of M8 to M9 sets A3.
rule stage_gain {3 4}
rule sink {6 7 8 9 10 11 12 13 14 15 16 17}
rule ratio_a3 {2 3 4 5 6}

# Search
# Currents are in fingers of the bias units, so every source is a whole
# number of copies of its diode's finger.
search tail        {3 4}
search stage3      {13 16 18}
search fb_tail     {7 8 9 10}
search gain_target {3.2 3.8}
