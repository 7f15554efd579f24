# Sizing the OTA

`ravgm size` sizes the three-stage OTA as it was signed off on SKY130 from the gm/ID tables of a kit and the specification in designs/ota/spec.tcl. It checks each candidate at every sign-off corner and headroom crossing, ranks the candidates and writes the closest one:

    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl

The command writes designs/ota/KIT/sizing.md, a report of the chosen candidate, and designs/ota/KIT/sizing.tcl, the sizing that later steps read. sizing.tcl holds every device's kit device, width, length and finger count, the drawn Cc, the choice that made them and a verdict of every rule at every point with its figure. `--tables FOLDER` reads the tables from another folder and `--out FOLDER` writes the two files elsewhere.

The header comment of sizing.tcl says whether the sizer refuses the sizing and on which rules. It also names the block that sign-off judges, which is never the sizing itself but the netlist that signoff/ota_KIT.toml gives as the `schematic` of cell ota in its `[library]` table (designs/ota/sky130/ota.spice on SKY130). Where the kit has no such file, the header says that sign-off judges no block of that kit. A sign-off file without that schematic or without the cell ota stops the sizer before it sizes.

| exit code | meaning |
| --- | --- |
| 0 | the sizing meets every rule; both files are written |
| 1 | an error, such as a missing kit, spec row, table or file; nothing is written |
| 3 | the sizing is refused; each failing rule is printed, sizing.md is written, and sizing.tcl is written only if the candidate meets every binding row of the specification and every DC rule |
| 4 | with `--choice`, a rule at a point is new or worse than in the file; the files are written as for 0 or 3 |

A refused sizing is still written when it misses only stability or stretch rules, so that the steps after the sizer have a sizing to read. Its file says `verdict refused`, and the report lists every failing rule with its point, load and figure. A candidate that misses a binding row (dc_gain, gbw, phase_margin, gain_margin, supply_current, cc, offset_3sigma) or a DC rule (headroom, n2_low, n2_high, cc_window) writes the report alone and removes an older sizing.tcl, which no longer stands.

## Judging one choice

`--choice FILE` judges one candidate again at every point and writes the same two files as the search:

    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl --choice designs/ota/sky130/sizing.tcl --out build/size/sky130

FILE is a committed sizing.tcl or a file that you write. It must hold a `choice`, the dict that the search builds (tail, stage3, fb_tail and sink in fingers of the bias units, ratio_a3, pair_l, load_l, pair_gm_id, load_gm_id, out_l and m6). It may also give diode_gm_id, fb_l, fb_gm_id, ratio_out (B), ratio_fc (the fc share), stage2_l and diode_l (the lengths of M6 and of M7, M8 and M9 in um) and out_fingers (the unit finger count of the PMOS output mirror Mo3, Mo4), and each one it leaves out takes the first value of its list in the spec file, so a choice written before these were added still gives the same devices. The search does not try stage2_l, diode_l or out_fingers, so only a choice that you write changes them. Where it gives `cc`, that Cc is judged. Otherwise Cc is placed in its window as the search places it. Where it lists `devices`, they must be those that the choice gives, and a difference stops the command with the device and the key. Where it holds `verdicts`, each fresh verdict is compared with the file's. A rule that fails at a point where the file has it passing, or has no verdict, is new. A failing rule whose shortfall exceeds the file's by more than a millionth of its limit is worse, and a verdict of the file that is not judged again is missing. Each is printed and the command exits with 4.

CI never runs the search. `make size-check` judges each committed designs/ota/KIT/sizing.tcl again into build/size/KIT and fails on exit codes other than 0 and 3, so a verdict that gets worse at any point fails CI. On commit 58067ef the check of the SKY130 sizing took 9 s, and the search took 227 s on SKY130 and 160 s on SG13G2, each on one core.

## Spec file

designs/ota/spec.tcl holds the specification's rows (`row`), in SI units and with the same limits as signoff/ota_sky130.limits.toml, the fixed choices (`fixed`: ibias of 5 uA, the load of 100 pF, the ends of the load range and each kit's supply range), the sizer's own rules (`rule`) and the lists it searches (`search`). For each kit it names the device, length and gm/ID target of each role. The reader checks every limit, fixed value, rule and search entry as a number when it reads the file, and stops with the file, the row and the value (for example `row gbw min is '5MHz', not a number`) before anything is loaded or written.

| role | devices | set by |
| --- | --- | --- |
| bias_n | Mb1, Mb2, M5, Ms | the NMOS unit: Mb1 of two fingers takes ibias, and every source copies one finger of it |
| bias_p | Mb3, M10, Mf5 | the PMOS unit, the same way from Mb3 |
| pair | M1, M2 | gm/ID target at tt, length searched |
| load | M3, M4 | gm/ID target at tt, length searched |
| stage2 | M6 | finger count that puts M6 at the VSG of M3, so that stage 1 has no systematic offset from its mirror |
| diode | M7, M9, M8 | M7 and M9 at the gm/ID target, searched, M8 at a whole ratio of M9 |
| fb_pair | Mf1, Mf2 | gm/ID target at tt and length, both searched |
| fb_diode | Mf3, Mf4, Mo1, Mo2 | gm/ID target, Mo2 at B times Mf3 and Mo1 at the fc share times Mf4 |
| out_p | Mo3, Mo4 | a unit of two fingers times the fc share and times B, length searched |

## How a candidate is made and ranked

Currents are counted in fingers of the bias units, 2.5 uA each, so every tail, source and sink is a whole number of copies of its diode's finger. For each tail current, stage 3 current, pair gm/ID, output mirror length and target gain of stages 2 and 3 the sizer picks at tt the ratio of M8 to M9 and the finger count of Ms that put A3 and A2 nearest the target, inside 3 to 4, and then the shortest pair and mirror lengths that reach the dc_gain row with 3 dB to spare and keep the offset under 80 percent of its row. It then tries every feedback tail current of the search list, which sets gf, the slew rate and 7.5 uA of supply per microampere (A4), with every length and gm/ID of the feedback pair, every B and every fc share. These are laid onto the picked choice without a new pick, because they leave A2 and A3 at tt nearly where they were. The pick runs at the middle feedback tail and the first value of each of the others.

The grid is every combination of these lists, in a fixed order with the stage 3 current outermost and the fc share innermost:

| quantity | list in designs/ota/spec.tcl | picked or tried |
| --- | --- | --- |
| stage3 | `search stage3` | picked |
| tail | `search tail` | picked |
| pair_gm_id | `gm_id` of the pair | picked |
| out_l | `lengths` of out_p | picked |
| gain_target | `search gain_target` | picked |
| diode_gm_id | `gm_id` of the diode | picked |
| fb_tail | `search fb_tail` | tried |
| fb_l | `lengths` (or `l`) of fb_pair | tried |
| fb_gm_id | `gm_id` of fb_pair | tried |
| ratio_out | `rule ratio_out` | tried |
| ratio_fc | `rule ratio_fc` | tried |

The first value of each list is the one that the first committed sizing was made with, so a choice written before a list grew keeps its devices. You extend the search by adding values to the end of a list. On SKY130 the grid holds 13,824 candidates. The committed SKY130 sizing takes later values of stage3, fb_gm_id and ratio_out (18, 14.2 and 8), and these quantities of its choice are a setting of the grid. Its choice also gives M6 seven fingers, where the pick would match M6 to the stage 1 mirror with three, and the lengths of M6 and the diodes and the output mirror's unit count, which the search does not try. Note that M7 and M9 are one finger each at the committed stage 3 current and a gm/ID of 19, so a lower gm/ID cannot make them smaller, and the diode list goes up to 22 (three fingers each) instead.

Each candidate is checked in three stages: DC, the window of Cc and stability. A candidate that misses a binding row or a DC rule stops at the stage where it misses. One that meets them all is checked at every point, because it may be written.

The candidates are ranked in this order:

1. a candidate that may be written, ahead of one that may not;
2. the stage it reached;
3. its shortfall, summed over every rule and point;
4. the shortfall of its stretch rows.

The shortfall of a failing verdict is its distance from its limit as a share of the limit (of one where the limit is zero, as for the Routh array's sign changes), and a figure that could not be found, such as a phase margin with no crossing, counts as 10. Supply current is never ranked. Of equal keys the first candidate of the search is kept. The best candidate is then checked in full for the report. The report gives the number of candidates judged, the size of the grid, the worker time and the candidates judged per core-second, lists those that reached the stability stage in the order of their rank with their index in the grid, and counts the rest by the stage at which they stopped.

## Searching in parts

A search of the whole grid takes hours on one core, so it runs outside CI and is split among worker processes by a fixed partition of the grid:

    make size KIT=sky130 JOBS=4 LIMIT=40

Worker K of N judges every candidate whose index in the grid leaves K when divided by N, and writes its records to build/size/KIT/part_K/part.tcl. Each record holds the candidate's index, its choice, the stage it reached, its rank key, its worst supply current and its failing rules. When every worker has finished, the merge reads the part files, puts the records in the order of their index and ranks them exactly as one worker would, so the report and sizing in build/size/KIT/search are those of `ravgm size` run alone on the same grid, apart from the time. The committed sizing is never written by `make size`. To commit a candidate, judge it with `--choice`.

`LIMIT` (or `--limit COUNT`) keeps the first COUNT candidates of the grid, and every worker and the merge see the same limited grid. The underlying commands are:

    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl --part K --parts N [--limit COUNT] [--out FOLDER]
    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl --merge "FOLDER..." [--out FOLDER]

Each worker prints a line for every candidate it judges, with its count out of the worker's share, the stage the candidate reached and the closest candidate so far. The merge stops with the file's name where a part file is missing or garbled, where a part of the partition is missing or given twice, where a part holds a candidate twice, lacks one of its own or holds one of another part, and where the part files were made from another specification, grid, limit or partition than the merge is given. Each part file keeps the whole specification that its worker read for this check.

Each worker picks once for every combination of the picked quantities among its candidates, so N workers repeat a pick up to N times. A pick costs about as much as three candidates, and each pick serves the 144 combinations of the tried quantities on SKY130.

## Operating points from the tables

At each point the sizer solves the DC operating point of the follower with inp and out at vdd/2 from the tables of that point's corner. Every diode is looked up at its current, every source at its diode's VGS and its own VDS, so the spread of the bias mirrors with VDS reaches the currents and the supply. n2 is the voltage at which M10 feeds M8 and M9 at equal gate voltages, less the small difference that the feedback pair needs to balance Mo2 against Mo4. ID/W is interpolated on its logarithm along VGS, so a lookup by VGS and one by current agree.

Every device is read at its own VDS and VSB. A point at which any device lies off its table's grid (VDS of 0.1 V to 2 V and VSB up to 1.2 V on SKY130, doc/gmid.md) gets a failing headroom verdict that names the device and the voltage, and nothing else is judged there. Such a point is never judged from a value at the table's end. A point with no DC solution fails the rule operating_point in the same way.

The small-signal values of every device come from the same rows: gm, gds, gmbs, the gate capacitances, Cdb, Csb and the five transcapacitances of the drain and source rows of the charge matrix (dg, ds, sg, sd and ss, the kit file's optrans entries), each scaled by the device's width. Each node gets the wiring allowance of the spec file (41 fF on n2 and n3 and 14 fF between them on SKY130, as the extracted block has), and Cc is read at each corner's capacitor corner, whose factor the kit file holds.

## Nodes of the local loop

The report gives every node inside the local loop (n2, n3, fa, fb and fc) at each sign-off corner with its capacitance, its conductance to ground and its own pole, and marks the lowest pole of each corner. The capacitance is the sum of the two-terminal capacitances on the node with the wiring allowance, as the robustness cases scale it, and leaves the transcapacitances out. The conductance is the node's own entry of the nodal model, which is the diode's gm plus the gds of every device on the node, and the own pole is the conductance over the capacitance.

On the signed-off netlist at tt without wiring, `ravgm opmodel` (the command in the README, on commit 84f0ffc) gives 104, 44, 123, 45 and 190 fF on n2, n3, fa, fb and fc, and n2 has the lowest pole at 172 MHz. The sizer reads the same nodes from the tables 3 to 59 percent high, n3 the most, because the tables give each device the junction capacitance of one finger with its own diffusion. Test size-17.3 of `tclsh tests/size.test` prints each ratio and holds every capacitance and pole within a factor of 1.4. The node n3 falls outside that band (1.59 times high). The two-finger feedback pair adds only 9 fF of gate to n3, so the drain junctions of M8, M9 and M10 (14 of its 44 fF on the operating point) weigh more there, and the test is kept as a known miss.

## Rules

Each rule gets a verdict at every point where it is held, and the robustness rules one at each load.

| rule | kind | what is held | limit | where |
| --- | --- | --- | --- | --- |
| headroom | DC | VDS less VDSsat of every device that is not diode-connected, and of Mo3; the device with the least to spare is named | 50 mV | every point |
| n2_low | DC | the headroom of the sink Ms | 50 mV | ff, 125 C, both supplies |
| n2_high | DC | the headroom of Mf5 | 50 mV | ss, -40 C, low supply |
| cc_window | DC | least Cc for the phase margin at ff_cold_high against the greatest for GBW with 10 percent margin and the cc row at ss_hot_low | open by 10 percent | both |
| supply_current | binding | supply current with every branch from the tables | 300 uA | every point |
| dc_gain | binding | A1 A2 (1 + A3) Af of the paper's form | 90 dB | ss_hot_low |
| offset_3sigma | binding | systematic offset of stage 1 plus 3 sigma | 5 mV | tt |
| gbw, phase_margin, gain_margin, cc | binding | the nodal model at the drawn Cc and the spec's load | the spec's rows | every sign-off corner |
| crossings, routh, local_loop | stability | the nodal model at the spec's load (doc/model.md) | one crossing, no sign change, no right-half-plane pole | every sign-off corner |
| robust_pm, robust_gm, robust_crossings, robust_damping | stability | the worst of the 17 robustness cases (doc/model.md) | the phase_margin and gain_margin rows, one crossing, 0.4 | every sign-off corner, at the spec's load and at the least load of its range |
| slew_rise, slew_fall, pm_load_range, gm_load_range | stretch | the spec's stretch rows, the load-range rows at the lesser figure of the range's two ends | the spec's rows | every sign-off corner |

Every load in the rules and in the report is taken from the spec file: the robustness cases run at `fixed load` and at the least of `fixed loads` (100 pF and 50 pF in designs/ota/spec.tcl), and the load-range rows at both ends of `fixed loads`. The damping is the least damping of every complex pair of the follower's closed-loop poles (finding C6).

Diode-connected devices are saturated at any current, and in weak inversion their VGS can lie under the VDSsat that the models report, so the headroom rule leaves them out. Cc is placed at the top of its window, where the phase margin has the most room and GBW keeps its margin, or at its lower end where no Cc meets GBW. It is rounded to whole femtofarads towards the inside of the window, so that rounding never carries it past an edge.

The offset is predicted as sqrt(2) times the root sum of sigma(VT) of M1 and of M3 scaled by gm3 / gm1, with sigma(VT) = AVT / sqrt(W L) and AVT from data/mismatch (doc/gmid.md). Stages 2 and 3 and the feedback stage are left out, because their offset reaches the input divided by A1.

## Pending rows

Each failing rule of a kit's sizer stands in signoff/pending as `ravgm:size:KIT:RULE`, with its points (and loads) and its worst figure, the one of the greatest shortfall. The report ends with these rows, and `tests/size.test` holds signoff/pending to them, so a change of the verdict must come with its rows.

## What the sizer leaves out

- Cdd/W and Csb/W are those of one finger with diffusion of its own, so a device of many fingers is given more junction capacitance than it has (Cdb 1.35 to 1.74 times and Csb up to 1.41 times the operating point's on the multi-finger devices of the committed sizing). Held against `ravgm opmodel` on the schematic of the committed sizing at tt, the sizer reads the gain margin 0.46 dB low at 100 pF and 0.74 dB low at 50 pF, and the least damping 0.05 and 0.03 low (`tclsh tests/tables.test`, tables-4.2 and the known miss tables-4.3).
- Every finger is 5 um wide. The narrow fingers of B3 and the output cascode of A5 are not options yet.
- The headroom crossings have no tables at tt, sf and fs at -40 C and 125 C, so only ss and ff are crossed.
