# Three-stage OTA on SKY130

The OTA is the three-stage amplifier of the reference paper, section 3 (circuit design), with a differential feedback stage and one Miller capacitor Cc of about 1.6 pF from out to n1. It runs from 1.8 V (1.62 V to 1.98 V) on 5 uA of bias current and is specified into 100 pF. It must not be used below 50 pF, because its inner Miller loop crosses higher at light load. At 10 pF and tt the extracted follower does not settle: out sits at 0.979 V before the step and moves by -143 mV for a 10 mV step, while the ac bench still reads 75.6 degrees of phase margin and 52.4 dB of gain margin (`signoff sim signoff/ota_sky130.toml ac step --corner tt --at cload=10p`, commit c46df0c).

The feedback pair Mf1, Mf2 does not drive out directly, as in the paper, but through NMOS and PMOS current mirrors of ratio 10. With out held at vdd/2, a pair whose gates sit near one NMOS gate-source voltage cannot keep its output transistor in saturation at any corner. The mirrors leave the small-signal form of the paper unchanged, with gf equal to 10 times the pair's transconductance.

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | output, 50 pF to 1 nF |
| ibias | input | bias current, 5 uA into the pin |

## Devices

Every device is drawn in fingers of 5 um. Widths are totals. The currents are the design values at tt.

| device | role | model | W (um) | L (um) | fingers | current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| Mb1 | bias diode | nfet_01v8 | 10 | 1 | 2 | 5 |
| Mb2 | bias to the PMOS diode | nfet_01v8 | 10 | 1 | 2 | 5 |
| Mb3 | PMOS bias diode | pfet_01v8 | 10 | 2 | 2 | 5 |
| M5 | stage 1 tail | nfet_01v8 | 15 | 1 | 3 | 7.5 |
| M1, M2 | input pair | nfet_01v8 | 40 | 2 | 8 | 3.75 |
| M3, M4 | stage 1 mirror | pfet_01v8 | 10 | 2 | 2 | 3.75 |
| M6 | stage 2 | pfet_01v8 | 30 | 0.5 | 6 | 35.4 |
| M7 | stage 2 diode | nfet_01v8 | 5 | 0.35 | 1 | 5.4 |
| Ms | stage 2 sink | nfet_01v8 | 60 | 1 | 12 | 30 |
| M8 | stage 3 | nfet_01v8 | 25 | 0.35 | 5 | 27.1 |
| M9 | stage 3 diode | nfet_01v8 | 5 | 0.35 | 1 | 5.4 |
| M10 | stage 3 source | pfet_01v8 | 65 | 2 | 13 | 32.5 |
| Mf5 | feedback tail | pfet_01v8 | 40 | 2 | 8 | 20 |
| Mf1, Mf2 | feedback pair | pfet_01v8_lvt | 40 | 0.5 | 8 | 10 |
| Mf3, Mf4 | mirror diodes | nfet_01v8 | 5 | 0.35 | 1 | 10 |
| Mo1 | mirror to fc | nfet_01v8 | 15 | 0.35 | 3 | 30 |
| Mo2 | output NMOS mirror | nfet_01v8 | 50 | 0.35 | 10 | 100 |
| Mo3 | PMOS mirror diode | pfet_01v8_lvt | 30 | 1 | 6 | 30 |
| Mo4 | output PMOS mirror | pfet_01v8_lvt | 100 | 1 | 20 | 100 |
| Cc | Miller capacitor (cell ota_cc) | cap_mim_m3_1 | 28 | 28 | | |

The sizes come from `designs/ota/sky130/first_sizing.tcl`, which characterises single fingers with ngspice at tt and prints the finger counts and the paper's predictions. M6 is drawn with twice the finger count that matches the stage 1 mirror, to raise A2, and the script says so. Mo1 copies Mf4 at a ratio of 3 and the PMOS mirror Mo3, Mo4 multiplies by 10/3, so the branch at fc costs 30 uA instead of the 100 uA of a mirror of ratio 10 on both sides.

## Results after extraction

`signoff run signoff/ota_sky130.toml` on commit c46df0c, every figure from the netlist that Magic extracts with resistance and capacitance (`parasitics = "rc"`), at 100 pF.

| row | limit | tt | ss_hot_low | ff_cold_high | sf | fs | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_gain (dB) | at least 90 | 101.1 | 100.4 | 101.8 | 100.9 | 101.2 | met |
| gbw (MHz) | at least 5 | 7.89 | 5.51 | 10.74 | 7.95 | 7.84 | met |
| phase_margin (deg) | at least 60 | 65.8 | 70.3 | 62.1 | 66.0 | 65.4 | met |
| gain_margin (dB) | at least 6 | 8.66 | 9.78 | 7.68 | 8.96 | 8.27 | met |
| overshoot (%) | at most 20 | 1.51 | 0.02 | 3.52 | 1.39 | 1.72 | met |
| supply_current (uA) | at most 300 | 245.9 | 242.1 | 253.9 | 243.8 | 247.9 | met |
| cc (pF) | at most 2 | 1.657 | 1.851 | 1.473 | 1.657 | 1.657 | met |
| slew_rise (V/us), stretch | at least 2 | 2.16 | 2.08 | 2.30 | 2.09 | 2.21 | met |
| slew_fall (V/us), stretch | at least 2 | 1.97 | 1.92 | 2.05 | 1.98 | 1.96 | missed |
| fb_tail_mv (mV) | | 614 | 564 | 716 | 521 | 711 | printed |
| stage2_gain (V/V) | at least 3 | 3.84 | 3.92 | 3.91 | 3.81 | 3.87 | met |

The offset over the 30 mismatch samples at tt lies between -2.62 mV and 3.17 mV as mean plus and minus 3 sigma, against 5 mV. A run of 100 samples (`signoff sim signoff/ota_sky130.toml offset --samples 100`, commit c46df0c) gave -2.68 mV to 3.73 mV, with a sigma of 1.07 mV. The stage 1 mirror M3, M4 carries most of it. Extraction raises the sigma by about 16 percent over the schematic, in runs of 200 samples outside the repository on an earlier sizing.

Phase margin and gain margin against load (stretch rows pm_load_range and gm_load_range):

| load | tt | ss_hot_low | ff_cold_high | sf | fs |
| --- | --- | --- | --- | --- | --- |
| 50 pF | 71.3 deg, 9.1 dB | 74.6 deg, 9.0 dB | 68.5 deg, 8.2 dB | 71.4 deg, 9.4 dB | 71.2 deg, 8.7 dB |
| 100 pF | 65.8 deg, 8.7 dB | 70.3 deg, 9.8 dB | 62.1 deg, 7.7 dB | 66.0 deg, 9.0 dB | 65.4 deg, 8.3 dB |
| 220 pF | 52.9 deg, 7.2 dB | 60.1 deg, 8.5 dB | 47.3 deg, 6.2 dB | 53.4 deg, 7.4 dB | 52.0 deg, 7.0 dB |
| 470 pF | 35.4 deg, 6.3 dB | 43.8 deg, 7.6 dB | 29.6 deg, 5.2 dB | 36.1 deg, 6.5 dB | 34.4 deg, 6.1 dB |
| 1 nF | 22.4 deg, 5.8 dB | 28.8 deg, 7.1 dB | 18.1 deg, 4.7 dB | 22.9 deg, 5.9 dB | 21.7 deg, 5.7 dB |

The headroom rows and the crossing runs are in `doc/crossings.md`. The planted faults cc_cut (Cc drawn at half its length, caught by phase_margin) and cc_cut_lvs (caught by LVS of ota_cc) both fail the run as they must.

## Predictions beside the figures

The first sizing script predicts from operating points of the schematic at tt. The extracted figures are from the sign-off run above.

| figure | paper's form | other form | extracted at tt | ratio |
| --- | --- | --- | --- | --- |
| A0 | 99.1 dB | 101.0 dB with (1 + A3) | 101.1 dB | 0.79 in V/V |
| GBW = gm1 / Cc | 8.22 MHz | | 7.89 MHz | 1.04 |
| P2 | 40.7 MHz | 50.4 MHz with (1 + A3) | 17.5 MHz, as GBW / tan(90 deg - PM) | 2.32 |
| Z | 2.57 GHz, left half plane | | not measured | |
| slew rate, I5 / Cc | 4.51 V/us | | 2.16 V/us rise, 1.97 V/us fall | 2.1 to 2.3 |
| slew rate, min(I5 / Cc, B I_Mf5 / (CL + Cc)) | | 2.04 V/us | 2.16 V/us rise, 1.97 V/us fall | 0.95 to 1.03 |

The paper's P2 and slew rate miss by more than a factor of 2, as the plan's review expected (findings R2 and R4). Its P2 leaves out the poles at n2 and n3 and the mirror poles of the feedback stage, and the capacitance at n1, all of which lie inside the inner Miller loop. Its slew rate assumes that the output can deliver more than its class-A range. These are known misses of the paper's simplified form. The agreement test below prints them with their ratios and does not gate on them.

## Agreement of the sizing with its schematic

`ravgm write --kit sky130` draws the committed sizing (designs/ota/sky130/sizing.tcl, the closest candidate of the sizer) as designs/ota/sky130/ota.sch with the Miller capacitor cell ota_cc.sch, a 28.4 by 28.4 um cap_mim_m3_1 of 1.630 pF. `make agree KIT=sky130` netlists it with xschem and holds the sizer's predictions, recomputed from the tables without the wiring allowance, against the ac, op and slew benches of that netlist at tt. The figures below are from `make agree KIT=sky130` on commit d2c8f93. They are those of commit 07b0a56, with the slew figure split into its two edges.

| figure | predicted | simulated | ratio or difference | band |
| --- | --- | --- | --- | --- |
| A0, with (1 + A3) | 4.915e4 V/V | 4.454e4 V/V | 0.906 | 1.4 |
| GBW = gm1 / Cc | 7.831 MHz | 7.667 MHz | 0.979 | 1.4 |
| effective P2, nodal model | 17.77 MHz | 17.86 MHz | 1.005 | 1.4 |
| loop gain, 31 points from GBW / 100 to 10 GBW | | | worst 1.31 times and 6.2 deg | 1.4 and 10 deg |
| phase margin, nodal model | 66.86 deg | 66.77 deg | -0.10 deg | 10 deg |
| supply current | 231.3 uA | 230.8 uA | 0.998 | 1.4 |
| rising slew, min(I5 / Cc, B I_Mf5 / (CL + Cc)) with the source side's ratio | 2.358 V/us | 2.105 V/us | 0.893 | 1.4 |
| falling slew, the same with the sink side's ratio | 1.791 V/us | 1.701 V/us | 0.949 | 1.4 |
| slower edge | fall | fall | | the same edge |
| paper's P2, known miss | 37.77 MHz | 17.86 MHz | 0.473 | not gating |
| paper's P2 with (1 + A3), known miss | 48.34 MHz | 17.86 MHz | 0.370 | not gating |
| paper's Z against the model's right-half-plane zero, known miss | 2965 MHz | 196 MHz | 0.066 | not gating |
| paper's slew rate I5 / Cc, known miss | 4.366 V/us | 1.701 V/us | 0.389 | not gating |

With the wiring allowance of the sizer kept (41 fF on n2 and n3, 14 fF between them), the model's loop phase lags the schematic's by up to 30 degrees from 4 GBW up and its loop gain misses the band (worst 1.87 times and 29.7 degrees, `tests/agree.test` agree-4.3 on commit 07b0a56). That allowance stands for the layout, so the schematic is held against the model without it. The paper's Z is held against the nodal model's right-half-plane zero, because no bench measures a zero and a pole-zero run of the transistor netlist is no reference (finding A3).

## Nodal model

The nodal model of ravgm (doc/model.md), built by `ravgm opmodel` from an operating point of the schematic, reproduces the ac bench on the same schematic. `tclsh doc/model_accuracy.tcl` on commit 5bc1814 gave these figures at 100 pF.

| corner | GBW, model / bench (MHz) | PM, model / bench (deg) | GM, model / bench (dB) | effective P2, model / bench (MHz) |
| --- | --- | --- | --- | --- |
| tt | 8.199 / 8.198 | 67.49 / 67.43 | 10.52 / 10.50 | 19.79 / 19.72 |
| ss_hot_low | 6.430 / 6.430 | 69.96 / 69.91 | 10.79 / 10.77 | 17.63 / 17.58 |
| ff_cold_high | 9.861 / 9.860 | 66.35 / 66.27 | 10.45 / 10.43 | 22.52 / 22.43 |

These are schematic figures, so they lie above the extracted ones of the table at the top. The model needs each device's transcapacitances. With the two-terminal capacitances alone it reads 4.6 degrees too much phase margin at tt. The model also judges the block by the sizer's robustness rules, which it fails in part: 57.96 degrees of phase margin at tt and 56.48 at ff_cold_high with C2 and C3 at 1.3 times and A2 and A3 at 0.7 times, and a damping of the local loop's closed-loop pair of 0.14 to 0.22 with all four at 1.3 times.

## Sizing with ravgm size

The SKY130 sizing is refused. `ravgm size --kit sky130 --spec designs/ota/spec.tcl` (doc/size.md) finds no candidate that meets the robustness rules of the nodal model, and the signed-off block fails the same rules. The closest candidate meets every binding row of the specification and every DC rule, so the sizer writes it to designs/ota/sky130/sizing.tcl with its verdict, for the steps after it to read, and exits with 3. Its report is designs/ota/sky130/sizing.md, from the run on commit 58067ef (227 s on one core).

The closest candidate fails these rules. Each figure is the worst over the sign-off corners, from the report.

| rule | where it fails | worst figure | limit |
| --- | --- | --- | --- |
| robust_pm | tt, ff_cold_high, sf, fs at 100 pF | 51.2 deg at ff_cold_high (C2, C3 at 1.3, A2, A3 at 0.7) | 60 deg |
| robust_damping | every sign-off corner at 100 pF and 50 pF | -0.069 at ss_hot_low and 50 pF (all four at 1.3) | 0.4 |
| robust_gm | every sign-off corner at 50 pF | -4.03 dB at sf and 50 pF | 6 dB |
| robust_crossings | every sign-off corner at 50 pF | 3 crossings | 1 |
| slew_fall (stretch) | every sign-off corner | 1.75 V/us at ss_hot_low | 2 V/us |
| pm_load_range (stretch) | every sign-off corner | 19.8 deg at 1 nF and ff_cold_high | 45 deg |

A negative damping is a closed-loop pair in the right half plane. In the robustness case with C2, C3, A2 and A3 all at 1.3 times, the follower of this candidate would oscillate at 50 pF at every sign-off corner. At nominal values it is stable at both loads, with one 0 dB crossing and at least 63.4 degrees and 10.2 dB at 100 pF. Every failing rule stands in signoff/pending as ravgm:size:sky130:RULE, and CI judges the committed choice again (`make size-check`) and fails if any verdict gets worse.

### The sizer's model of the signed-off schematic

The sizer takes its operating points and small-signal values from the gm/ID tables. Read on the signed-off netlist, without the wiring allowance and with Cc at 1.585 pF and each corner's capacitor corner, they agree with the schematic's op and ac benches. The sizer's figures are from `tclsh doc/size_accuracy.tcl` on commit d62b131, the benches' from `signoff sim signoff/ota_sky130.toml op ac --schematic` on commit 8905a9e, whose netlist this commit keeps. Each cell gives the sizer's figure, then the bench's.

| point | supply (uA) | fb_tail (mV) | tail1 (mV) | pair1 (mV) | fb_pair (mV) | A2 | A3 | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 244.8 / 244.3 | 615 / 616 | 291 / 285 | 360 / 365 | 504 / 503 | 3.86 / 3.87 | 4.20 / 4.21 | 101.2 / 100.9 | 8.05 / 8.20 | 67.0 / 67.4 | 11.13 / 10.50 |
| ss_hot_low | 241.1 / 243.5 | 564 / 567 | 265 / 261 | 335 / 339 | 408 / 405 | 3.95 / 4.00 | 4.28 / 4.36 | 100.1 / 100.5 | 5.60 / 5.72 | 71.1 / 72.2 | 12.37 / 11.80 |
| ff_cold_high | 252.8 / 248.1 | 714 / 715 | 334 / 328 | 415 / 421 | 560 / 559 | 3.92 / 3.87 | 4.08 / 3.96 | 102.1 / 101.1 | 10.98 / 11.17 | 63.5 / 63.0 | 10.14 / 9.33 |
| ss, -40 C, 1.62 V | 221.2 / 225.3 | 234 / 233 | 158 / 154 | 209 / 215 | 651 / 652 | | | | | | |
| ff, 125 C, 1.98 V | 264.9 / 260.4 | 1038 / 1053 | 439 / 436 | 543 / 546 | 324 / 310 | | | | | | |

`tests/size.test` holds these at the three corners and six crossings, and the op figures at sf and fs as well (size-6.1 and size-6.2). A test holds the hash of each netlist, bench and sign-off file that the stored bench outputs came from, so a changed bench fails until the outputs are made again (size-16.1). The gain margin reads 0.6 to 0.8 dB high, because the tables hold only the drain's transcapacitance from the gate. The offset estimate is 1.056 mV of sigma with a mean of -0.59 mV, against 1.03 mV of sigma from 30 samples of the offset bench on the same schematic (`signoff sim signoff/ota_sky130.toml offset --schematic --samples 30`), a ratio of 1.03 (size-3.4).

### The closest candidate beside the signed-off block

| | signed-off block | closest candidate |
| --- | --- | --- |
| input pair M1, M2 | 40/2, 8 fingers | 25/1, 5 fingers |
| mirror M3, M4 | 10/2, 2 fingers | 20/2, 4 fingers |
| M6 | 30/0.5, 6 fingers | 25/0.5, 5 fingers |
| Mf5, feedback tail | 40/2, 8 fingers, 20 uA | 35/2, 7 fingers, 17.5 uA |
| Mf1, Mf2 | 40/0.5, 8 fingers | 60/0.5, 12 fingers |
| Mo3, Mo4 | L = 1 um | L = 0.5 um |
| other devices | | as the signed-off block |
| Cc | 1.585 pF | 1.630 pF, the top of a window from 1.443 pF |
| window of Cc | 13.2 percent | 13.0 percent |
| worst supply current | 265 uA at ff, 125 C, 1.98 V | 253.5 uA at ff, 125 C, 1.98 V |
| DC gain at ss_hot_low | 100.1 dB | 93.3 dB |
| GBW at ss_hot_low | 5.65 MHz | 5.50 MHz |
| phase margin at ff_cold_high | 63.0 deg | 63.4 deg |
| offset, mean plus 3 sigma | 3.76 mV | 3.81 mV |
| worst robust_pm | 50.4 deg at ff_cold_high, 100 pF | 51.2 deg at ff_cold_high, 100 pF |
| worst robust_damping | -0.11 at ss_hot_low, 50 pF | -0.069 at ss_hot_low, 50 pF |

The candidate's figures are from its report, and those of the signed-off block are the sizer's at its drawn Cc of 1.585 pF (`tclsh doc/size_study.tcl` on commit 58067ef), both with the wiring allowance. The candidate meets every binding row of the specification and every DC rule, with the least headroom 29 mV over VDSsat plus 50 mV (Mo3 at ff, 125 C). Among the six candidates that reached the stability stage it has the least shortfall summed over every rule and point, though it has the least feedback tail current of them and so misses slew_fall, which four of the other five meet. It misses pm_load_range at 1 nF and keeps gm_load_range, which the signed-off block misses at 1 nF.

### Why no candidate meets the robustness cases

The robustness cases pull two ways. With A2 and A3 at 0.7 times, P2 falls to about 0.56 times, and the phase margin at ff_cold_high drops 10 to 13 degrees below its nominal value. With A2 and A3 at 1.3 times and C2 and C3 at 1.3 times, the local Miller loop crosses 1.7 times higher while the n2, n3 and fc poles fall, and its closed-loop pair near 35 MHz loses its damping. The first wants a higher P2, the second a local loop far below its own poles. GBW spreads by a factor of 2 between ss_hot_low and ff_cold_high, so P2 cannot be bought back with a smaller GBW. `tclsh doc/size_study.tcl` on commit 58067ef gives the attempts, each judged at 100 pF and 50 pF.

| sizing | supply (uA) | Cc (pF) | window (percent) | A0 at ss_hot_low (dB) | GBW at ss_hot_low (MHz) | PM at ff_cold_high (deg) | offset (mV) | worst robust_pm (deg) | worst robust_damping | failing rules |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| signed-off, drawn Cc | 265 | 1.585 | 13.2 | 100.1 | 5.65 | 63.0 | 3.76 | 50.4 at ff_cold_high, 100 pF | -0.11 at ss_hot_low, 50 pF | robust_crossings, robust_damping, robust_gm, robust_pm |
| signed-off | 265 | 1.626 | 13.2 | 100.1 | 5.50 | 63.7 | 3.76 | 51.6 at ff_cold_high, 100 pF | -0.11 at ss_hot_low, 50 pF | robust_crossings, robust_damping, robust_gm, robust_pm |
| fast local loop | 330 | 1.674 | -13.5 | 88.6 | 4.77 | 60.0 | 4.33 | 47.3 at ff_cold_high, 100 pF | 0.23 at ss_hot_low, 50 pF | cc_window, dc_gain, gbw, robust_damping, robust_pm, supply_current |
| fast local loop, Mf5 30 uA | 429 | 1.462 | 10.8 | 88.0 | 5.50 | 63.0 | 4.33 | 51.1 at ff_cold_high, 100 pF | 0.0603 at ss_hot_low, 50 pF | dc_gain, robust_damping, robust_pm, supply_current |
| fast local loop, Mf5 40 uA | 521 | 1.463 | 29.9 | 88.6 | 5.50 | 67.1 | 4.33 | 57.1 at ff_cold_high, 100 pF | -0.0028 at ss_hot_low, 50 pF | dc_gain, robust_crossings, robust_damping, robust_gm, robust_pm, supply_current |

The fast local loop (Mo3 and Mo4 at L = 0.5 um, the PMOS bias at L = 1 um, twice the current in stage 3 and in M7 and M9, a narrower input pair) lifts the least damping at 50 pF from -0.11 to 0.23, still short of 0.4, but its P2 then lies too low for the phase margin, and more feedback tail current to lift P2 brings the damping down again at over 400 uA. Together with the 64 candidates of the sizer's own search, none of these meets both cases inside 300 uA. A bias law does not help. The GBW row binds at ss_hot_low and the supply row at ff, 125 C, 1.98 V, both at 125 C, so a PTAT bias gives the same current and the same GBW where both rows bind, and a bias of stage 1 alone whose gm tracks a resistor keeps GBW while P2 falls at 125 C. The plan ("ravgm architecture", section "Local loop") therefore keeps the fixed ibias and withdraws that suggestion (design review of the local loop, finding C3).

What has to change are the poles inside the local loop, because lowering gf lowers P2 with it and closes the window of Cc. The lowest of them is fc, set by the wide PMOS mirror Mo3 and Mo4, not n2 or n3 (finding C7). A study of the signed-off netlist outside the project moved the feedback pair to L = 0.35 um at half its width and Mo3 and Mo4 to L = 0.5 um at half their width. That lifted the fc pole from 78 to 301 MHz and the least damping at 50 pF from 0.001 to 0.19, still short of 0.4, and cost 5.7 dB of DC gain at ss_hot_low. Source followers in front of the feedback pair and Cc taken to the source of a cascode on the input pair were both tried on the same netlist, and neither helped. The robustness rules are therefore expected to be out of reach for this amplifier inside 300 uA. They stay as they are, and they stay listed until the analysis and three recorded attempts of the local-loop work show it.

## Design iterations

The first cut (commit b9b5087) missed phase_margin (57.8 degrees at ff_cold_high) and offset_3sigma (5.24 mV) after extraction. GBW at ss_hot_low was 5.07 MHz, so Cc could not grow, and the GBW at ff_cold_high is twice that at ss_hot_low because the input pair works in weak inversion. The sizing was then changed in the steps below. Schematic figures are from `signoff sim signoff/ota_sky130.toml ac op cc offset --schematic --samples 100`, extracted figures from the same benches without `--schematic`, each on a copy of the repository with the changed netlist. These copies are not kept.

| step | change | phase margin at ff_cold_high | gain margin | offset, mean plus 3 sigma | netlist |
| --- | --- | --- | --- | --- | --- |
| 1 | first cut (commit b9b5087) | 57.8 deg | 7.73 dB | 5.24 mV (30 samples) | extracted |
| 2 | stage 1 tail 7.5 uA, Cc 28 um square | 61.2 deg | | 3.83 mV | schematic |
| 3 | output mirrors of ratio 12, fc branch at a sixth of the output current | 65.9 deg | 8.22 dB | 3.83 mV | schematic |
| 4 | mirror M3, M4 at 15/2 (3 fingers) | 64.3 deg | 8.84 dB | 3.37 mV | schematic |
| 5 | step 4 after extraction | 63.6 deg | 5.41 dB | 3.89 mV (30 samples) | extracted |
| 6 | M7 to M9 at L = 0.35 um, fc branch at a quarter, n2 and n3 apart in the layout | 62.9 deg | 8.20 dB | | extracted |
| 7 | step 6 at 50 pF | 68.1 deg | -0.7 dB (-10.9 dB at sf) | | extracted |
| 8 | ratio 10, mirror M3, M4 at 10/2 (commit c46df0c) | 62.1 deg | 7.68 dB (8.2 dB at 50 pF) | 3.17 mV (30 samples) | extracted |

Extraction cost step 4 more than 3 dB of gain margin at ff_cold_high, because the wiring at n2 and n3 (about 55 fF each, 14 fF of it between the two) loads the poles inside the local Miller loop. Removing that wiring from the extracted netlist gave back 3.2 dB. The layout now places M8 and M9 at the spine end of their row and runs n1 between the n2 and n3 spines. With an output ratio of 12 the local loop crosses so high at 50 pF that its resonance near 55 MHz rises above 0 dB, so the ratio is 10. A pair Mf1, Mf2 at L = 0.35 um gave 0.8 dB more but left the pair 120 mV of headroom at 125 C against 160 mV, and a stage 3 gain of 3 lost about 4 degrees of phase margin.

## Open items

- pm_load_range is missed at 470 pF and 1 nF at every corner (stretch), down to 18.1 degrees. A larger load pulls the inner loop's crossing down towards GBW.
- gm_load_range is missed at 470 pF at ff_cold_high and at 1 nF at every corner but ss_hot_low (stretch), down to 4.7 dB.
- slew_fall is missed at four corners, down to 1.92 V/us at ss_hot_low (stretch). The class-A output delivers at most B I_Mf5 = 200 uA, which sets 1.97 V/us into 101.7 pF.
