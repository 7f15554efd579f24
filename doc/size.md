# Sizing the OTA

`ravgm size` sizes the three-stage OTA as it was signed off on SKY130 from the gm/ID tables of a kit and the specification in designs/ota/spec.tcl, checks each candidate at every sign-off corner and headroom crossing, and writes the best one:

    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl

The command writes designs/ota/KIT/sizing.md, a report of the chosen candidate, and designs/ota/KIT/sizing.tcl, the sizing that later steps read, with every device's kit device, width, length and finger count and the drawn Cc. Where no candidate meets every rule, it writes the report alone, removes an older sizing.tcl, prints each failing rule with its figure and point and exits with 3. A missing kit, spec row or table stops it with a message before anything is written. `--tables FOLDER` reads the tables from another folder and `--out FOLDER` writes the two files elsewhere.

## Spec file

designs/ota/spec.tcl holds the specification's rows (`row`), in SI units and with the same limits as signoff/ota_sky130.limits.toml, the fixed choices (`fixed`: ibias of 5 uA, the load of 100 pF, the load range and each kit's supply range), the sizer's own rules (`rule`) and the lists it searches (`search`). For each kit it names the device, length and gm/ID target of each role.

| role | devices | set by |
| --- | --- | --- |
| bias_n | Mb1, Mb2, M5, Ms | the NMOS unit: Mb1 of two fingers takes ibias, and every source copies one finger of it |
| bias_p | Mb3, M10, Mf5 | the PMOS unit, the same way from Mb3 |
| pair | M1, M2 | gm/ID target at tt, length searched |
| load | M3, M4 | gm/ID target at tt, length searched |
| stage2 | M6 | finger count that puts M6 at the VSG of M3, so that stage 1 has no systematic offset from its mirror |
| diode | M7, M9, M8 | M7 and M9 at the gm/ID target, M8 at a whole ratio of M9 |
| fb_pair | Mf1, Mf2 | gm/ID target at tt |
| fb_diode | Mf3, Mf4, Mo1, Mo2 | gm/ID target, Mo2 at B times Mf3 and Mo1 at 3 times Mf4 |
| out_p | Mo3, Mo4 | a unit of two fingers times 3 and times B, length searched |

## How a candidate is made

Currents are counted in fingers of the bias units, 2.5 uA each, so every tail, source and sink is a whole number of copies of its diode's finger. For each tail current, stage 3 current, pair gm/ID, output mirror length and target gain of stages 2 and 3 the sizer picks at tt the ratio of M8 to M9 and the finger count of Ms that put A3 and A2 nearest the target, inside 3 to 4, and then the shortest pair and mirror lengths that reach the dc_gain row with 3 dB to spare and keep the offset under 80 percent of its row. It then tries every feedback tail current of the search list, which sets gf, the slew rate and 7.5 uA of supply per microampere (A4).

Each candidate is checked in three stages, DC, the window of Cc and stability, and the search drops a candidate at the first stage that fails. Of the candidates that pass, the one that meets the most stretch rows is kept, then the one with the least supply current. Otherwise the one that got furthest, with the fewest failing rules, is kept and checked in full for the report.

## Operating points from the tables

At each point the sizer solves the DC operating point of the follower with inp and out at vdd/2 from the tables of that point's corner. Every diode is looked up at its current, every source at its diode's VGS and its own VDS, so the spread of the bias mirrors with VDS reaches the currents and the supply. n2 is the voltage at which M10 feeds M8 and M9 at equal gate voltages, less the small difference that the feedback pair needs to balance Mo2 against Mo4. ID/W is interpolated on its logarithm along VGS, so a lookup by VGS and one by current agree. A VSB above the table's range (the feedback pair at the high supply) extends VGS along its slope between the two highest VSB points, which overstates the body effect, and the report notes every such point.

The small-signal values of every device come from the same rows: gm, gds, gmbs, the gate capacitances, Cdb, Csb and the drain's transcapacitance from the gate. Each node gets the wiring allowance of the spec file (41 fF on n2 and n3 and 14 fF between them on SKY130, as the extracted block has), and Cc is read at each corner's capacitor corner, whose factor the kit file holds.

## Rules

| rule | what is held | limit | where |
| --- | --- | --- | --- |
| headroom | VDS less VDSsat of every device that is not diode-connected, and of Mo3 | 50 mV | every point |
| n2_low | the headroom of the sink Ms, at the lowest n2 | 50 mV | ff, 125 C, both supplies |
| n2_high | the headroom of Mf5, at the highest n2 | 50 mV | ss, -40 C, low supply |
| supply_current | supply current with every branch from the tables | 300 uA | every point |
| dc_gain | A1 A2 (1 + A3) Af of the paper's form | 90 dB | ss_hot_low |
| offset_3sigma | systematic offset of stage 1 plus 3 sigma | 5 mV | tt |
| cc_window | least Cc for the phase margin at ff_cold_high against the greatest for GBW with 10 percent margin and the cc row at ss_hot_low | open by 10 percent | both |
| gbw, phase_margin, gain_margin, crossings, cc | the nodal model at the chosen Cc | the spec's rows, one crossing | every sign-off corner |
| routh, local_loop, robust_pm, robust_gm, robust_crossings, robust_damping | the nodal model's rules and its 17 robustness cases (doc/model.md) | 60 deg, 6 dB, one crossing, 0.4 | every sign-off corner |
| slew_rise, slew_fall, pm_load_range, gm_load_range | stretch rows, reported only | the spec's rows | every sign-off corner |

Diode-connected devices are saturated at any current, and in weak inversion their VGS can lie under the VDSsat that the models report, so the headroom rule leaves them out. Cc is placed at the top of its window, where the phase margin has the most room and GBW keeps its margin.

The offset is predicted as sqrt(2) times the root sum of sigma(VT) of M1 and of M3 scaled by gm3 / gm1, with sigma(VT) = AVT / sqrt(W L) and AVT from data/mismatch (doc/gmid.md). Stages 2 and 3 and the feedback stage are left out, because their offset reaches the input divided by A1.

## What the sizer leaves out

- The tables hold one transcapacitance of the charge matrix, from the gate into the drain. The rest, which `ravgm opmodel` gives, is left out.
- Cdd/W and Csb/W are those of one finger with diffusion of its own, so a device of many fingers is given more junction capacitance than it has.
- Every finger is 5 um wide. The narrow fingers of B3 and the output cascode of A5 are not options yet.
- The headroom crossings have no tables at tt, sf and fs at -40 C and 125 C, so only ss and ff are crossed.
