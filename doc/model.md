# Paper equations and nodal model

ravgm predicts every figure of the OTA twice. The first prediction uses the simplified equations of the reference paper, section 3 (circuit design), and the second a nodal model of the amplifier as built, with every node that carries signal. The sizer accepts a sizing only on the nodal model's figures and rules. The paper's figures are printed beside them, with the ratio by which they miss.

## Paper equations

`ravgm::paper::parameters` reduces the devices to the paper's stage values, and `ravgm::paper::figures` works out each figure from them.

| value | from the devices |
| --- | --- |
| gm1, R1 | mean gm of M1 and M2; 1 / (gds of M2 + gds of M4) |
| gm2, R2 | gm of M6; 1 / (gm + gds of M7 + gds of M6 + gds of Ms) |
| gm3, R3 | gm of M8; 1 / (gm + gds of M9 + gds of M8 + gds of M10) |
| gmf | mean gm of Mf1 and Mf2 |
| B | I(Mo2) / I(Mf3) on the sink side, I(Mo1) / I(Mf4) times I(Mo4) / I(Mo3) on the source side |
| gf | mean of the two ratios times gmf |
| Rf | 1 / (gds of Mo2 + gds of Mo4), with the gds of Mo2 divided by the cascode's own gain where Mo2c is present |

| figure | paper's form | printed beside it |
| --- | --- | --- |
| A0 | gm1 gm2 gm3 gf R1 R2 R3 Rf | the same with 1 + A3 in place of A3 |
| GBW | gm1 / Cc | |
| P2 | gm2 gm3 gf R2 R3 / CL | with 1 + A3 |
| Z | gm2 gm3 gf R2 R3 / Cc | with 1 + A3 |
| closed-loop denominator | Cc CL R1 Rf s^2 + Cc gm2 gm3 gf R1 R2 R3 Rf s + A0 | with 1 + A3, and the sign test of each |
| slew rate | I5 / Cc | min(I5 / Cc, B I_Mf5 / (CL + Cc)) on each edge, with each side's B |

The output current is gf (v2 - v3), and v3 = -A3 v2, so the output stage sees (1 + A3) v2. The paper writes A3. A zero coefficient of the closed-loop denominator leaves the sign test undecided, which counts as a failure.

## Small-signal values

A file of small-signal values is a Tcl dict, with `#` comment lines. `ravgm opmodel` writes one from an ngspice operating point of a netlist, and the sizer writes one from the gm/ID tables.

| key | content |
| --- | --- |
| kit, corner | names, for the report (an unknown kit is refused) |
| cc, cl | Miller and load capacitance in F |
| devices | one entry per device, named as in the netlist without the leading x |
| wiring | capacitance to ground per node, in F (optional) |
| coupling | node, node and capacitance in F, repeated (optional) |

| device key | content |
| --- | --- |
| nodes | drain, gate, source and bulk (the OTA's own nodes are used where it is left out) |
| id, gm, gds, gmbs | magnitudes in A and S, for NMOS and PMOS alike |
| cgs, cgd, cgb, cdb, csb | two-terminal capacitances in F |
| transcap | the rest of the drain and source rows of the charge matrix, in F (optional) |

The two-terminal capacitances hold the gate's row of the charge matrix exactly, with the overlap and junction terms. The drain and source rows differ from it in saturation, because the drain takes a share of the channel charge that depends on the gate voltage. `transcap` holds that difference as dg, ds, sg, sd and ss, each a current s C v from the second terminal's voltage into the first terminal. The kit file states how each value is formed from the model's operating-point parameters (`opmodel` and `optrans` entries).

    bin/ravgm opmodel --kit sky130 --netlist designs/ota/sky130/ota.spice \
        --cells designs/ota/sky130/ota_cc.spice --corner tt --out build/ota_tt.tcl

runs the follower of the op bench at the corner's models, temperature and supply, in build/opmodel/KIT_CORNER_NAME. Cc is read from the capacitor inside the Cc cell at the process corner's own models, so it does not follow the high and low capacitor corners that sign-off pairs with ss_hot_low and ff_cold_high.

## Nodal model

`ravgm::nodal::ota` turns the values into an element list. Each device is a transconductance gm from its gate-source voltage, one gmbs from its bulk-source voltage, its gds, its five capacitances and its transcapacitances. Cc, CL, the wiring and the coupling are added. vdd, vss and inp are AC ground, and the loop is broken at the output, where inn is driven. The nodes are n1, n2, n3, fa, fb, fc, out, d1, pbias, tail, ftail and ibias. A new node or device is a new line in the list, and the same solver reads a linear SPICE netlist of R, C and G lines (`ravgm::nodal::netlist`).

`ravgm::nodal::loop` returns the loop gain T(s) = -v(out) / v(inn) as a numerator and a denominator in s. The denominator det(G + sC) and the numerator are sampled on circles in the complex plane and interpolated. One circle gives every coefficient to within the rounding of the largest term on it, which is too coarse for the small coefficients when the roots span eight decades, so up to three more circles are placed on the Newton polygon of the coefficients. The follower's closed-loop denominator is the sum of the two. Every root is found by Aberth-Ehrlich iteration started on the Newton polygon's circles, with two Newton steps to polish it.

| figure | meaning |
| --- | --- |
| dc_db | loop gain at DC |
| gbw_mhz, pm_deg | first 0 dB crossing, and 180 degrees plus the loop phase there |
| gm_db | distance below 0 dB where the phase first reaches -180 degrees above the crossing, or at 10 GHz where it never does, as the ac bench defines it |
| crossings | number of 0 dB crossings from 0.01 Hz to 10 GHz |
| p2_mhz | effective P2, GBW / tan(90 degrees - PM) |
| poles, zeros, closed_poles | open-loop poles and zeros, and the follower's poles |
| damping, damping_pair | least damping ratio of every complex pair of the follower's poles, and the upper root of that pair (both empty where no pair is complex) |
| routh | Routh array of the follower's denominator, its sign changes and verdict |

The phase is the sum of each root's own phase, which is continuous, so it unwraps from DC as the ac bench's `cph` does. The crossings are found on a grid of 20 points a decade with three more points at every complex root, and every dip or peak within 6 dB of 0 dB is searched for a pair of crossings hidden between two points.

## Rules

`ravgm::nodal::rules` returns one verdict per rule, each with its figure and the case that decided it.

| rule | pass when |
| --- | --- |
| routh | the first column of the follower's Routh array has no sign change; a zero in it is undecided and fails |
| local_loop | no open-loop pole lies in the right half plane |
| robust_pm, robust_gm | at least 60 degrees and 6 dB in every robustness case |
| robust_crossings | exactly one 0 dB crossing in every robustness case |
| robust_damping | a damping of at least 0.4 in every robustness case, taken over every complex pair of the follower's poles, where a case with no complex pair passes |

The robustness cases take C2 and C3 (the total capacitance of n2 and n3) and A2 and A3 (the gm of M6 and M8) each at 0.7 and 1.3 times nominal, in all 16 combinations, and one more case with fa, fb and fc at 1.3 times. Each rule reports its worst case. `ravgm::nodal::robustness` runs the cases at the load you give it in F, or at the values' own cl when you give none. `ravgm opmodel` and the sizer write the specification's load (100 pF) as cl. The local loop's pair can be less damped at a light load than at the specification's, so `ravgm analyse` also runs the cases at 50 pF, the least load of the load range. The 0.4 damping limit and the single crossing are the model's own. The phase and gain margin limits default to 60 degrees and 6 dB, and you can pass the specification's limits to `ravgm::nodal::rules` as a fourth argument, a dict such as `{pm_deg 60 gm_db 6}` that replaces those keys only.

    bin/ravgm analyse build/ota_tt.tcl

prints the paper's figures beside the nodal model's, the poles, zeros and closed-loop poles in MHz, the Routh array's first column, every verdict at the values' own cl and again at 50 pF, and the load range. Each verdict line names its load, and both loads are read from the values and the load range, so a file written for another load is reported at that load. The margins and the damping of the load range are printed at 50, 100, 220 and 470 pF and 1 nF. An analysis at one load takes about 25 ms in tclsh, and the full report runs 34 of them for the robustness cases and seven more for the nominal figures and the load range.

## Accuracy

On a linear macromodel of the SKY130 block (tests/cases/macro_ota.spice, with every device an ideal gm, gmbs, gds and five capacitors), the model's 12 poles agree with ngspice .pz to 1e-12, and its DC gain, GBW, phase margin and gain margin with ngspice ac to four digits. ngspice's own zero search stops at its iteration limit after 7 of the 12 zeros on this macromodel, and also when the zeros are sought as the poles of a loop closed with a gain of 1e12, so those zeros are held against .pz on the smaller macromodels of the plan and against the loop gain at nine frequencies instead (tests/nodal.test).

On the SKY130 schematic the model built by `ravgm opmodel` agrees with the ac bench at every corner that was run. The table was printed by `tclsh doc/model_accuracy.tcl` on commit 84f0ffc. tests/block.test holds the tt rows in CI, with the loop gain at 10 points a decade from GBW / 100 to 10 GBW.

| corner, load | DC gain (dB) | GBW (MHz) | PM (deg) | GM (dB) | effective P2 (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt, 100 pF, bench | 94.39 | 7.968 | 66.33 | 14.43 | 18.18 |
| tt, 100 pF, model | 94.40 | 7.970 | 66.42 | 14.46 | 18.26 |
| tt, 100 pF, two-terminal only | 94.40 | 7.911 | 68.19 | 16.82 | 19.77 |
| tt, 1 nF, bench | 94.39 | 4.909 | 26.00 | 9.96 | 2.39 |
| tt, 1 nF, model | 94.40 | 4.922 | 26.09 | 9.97 | 2.41 |
| tt, 1 nF, two-terminal only | 94.40 | 4.911 | 27.17 | 10.97 | 2.52 |
| ss_hot_low, 100 pF, bench | 94.09 | 6.405 | 68.54 | 14.85 | 16.30 |
| ss_hot_low, 100 pF, model | 94.10 | 6.406 | 68.62 | 14.88 | 16.36 |
| ss_hot_low, 100 pF, two-terminal only | 94.10 | 6.365 | 70.23 | 17.11 | 17.71 |
| ss_hot_low, 1 nF, bench | 94.09 | 4.131 | 28.24 | 10.36 | 2.22 |
| ss_hot_low, 1 nF, model | 94.10 | 4.140 | 28.32 | 10.37 | 2.23 |
| ss_hot_low, 1 nF, two-terminal only | 94.10 | 4.131 | 29.38 | 11.35 | 2.33 |
| ff_cold_high, 100 pF, bench | 94.40 | 9.245 | 65.96 | 14.50 | 20.72 |
| ff_cold_high, 100 pF, model | 94.42 | 9.248 | 66.06 | 14.54 | 20.83 |
| ff_cold_high, 100 pF, two-terminal only | 94.42 | 9.176 | 67.95 | 17.08 | 22.66 |
| ff_cold_high, 1 nF, bench | 94.40 | 5.672 | 25.79 | 9.94 | 2.74 |
| ff_cold_high, 1 nF, model | 94.42 | 5.689 | 25.89 | 9.95 | 2.76 |
| ff_cold_high, 1 nF, two-terminal only | 94.42 | 5.676 | 27.03 | 11.02 | 2.90 |

The rows marked two-terminal only leave out the transcapacitances, as a model built from the gm/ID tables did before the tables gained the columns of every transcapacitance. The phase margin then reads 1.1 to 2.0 degrees high, the gain margin 1.0 to 2.6 dB high and the effective P2 up to 9.3 percent high, and the loop phase is more than 10 degrees off from about 4 GBW up (10.2 degrees at 30.9 MHz at tt and 100 pF). On the first signed-off block (commit c46df0c) the miss was larger, 3.3 to 4.9 degrees of phase margin and up to 28 percent of P2, and the input pair's right-half-plane zero near 120 MHz went missing. tests/block.test keeps the two-terminal case as a known miss (block-1.3).

## The SKY130 block under the rules

At 100 pF, the full report of the schematic at tt, ss_hot_low and ff_cold_high (`bin/ravgm analyse` on the files that doc/model_accuracy.tcl writes into build/model_accuracy, run on commit 84f0ffc) passes the Routh and local-loop rules, the robustness gain margin (11.8 dB at worst), the one-crossing rule and the robustness damping (0.44 at worst, at ss_hot_low with C2, C3, A2 and A3 all at 1.3 times). It fails the robustness phase margin at every corner that was run. With C2 and C3 at 1.3 and A2 and A3 at 0.7 times, the phase margin falls to 56.04 degrees at tt, 59.02 degrees at ss_hot_low and 55.77 degrees at ff_cold_high, against 60. At nominal values and 100 pF the least damped pair has a damping of 0.82 at tt (-13.74 plus or minus j9.71 MHz), 0.85 at ss_hot_low and 0.80 at ff_cold_high. Until commit bcf44e2 the damping was read from the pair nearest the imaginary axis, which on the first signed-off block (commit c46df0c) gave 0.96 at tt and 0.92 at ff_cold_high and hid the local loop's pair at 0.47.

At 50 pF the same run fails the robustness damping only. The local loop's crossing rises as the load halves, and its pair's damping at nominal values falls to 0.47 at tt (-35.31 plus or minus j66.04 MHz), 0.41 at ss_hot_low and 0.49 at ff_cold_high.

| corner, 50 pF | robust_pm (deg) | robust_gm (dB) | robust_crossings | robust_damping |
| --- | --- | --- | --- | --- |
| tt | 66.96 | 14.04 | 1 | 0.203 (fail) |
| ss_hot_low | 69.08 | 14.44 | 1 | 0.162 (fail) |
| ff_cold_high | 66.67 | 14.14 | 1 | 0.218 (fail) |

The worst damping comes from the case with all four at 1.3 times, in which the local loop's pair lies at -11.57 plus or minus j70.57 MHz at ss_hot_low. It stays in the left half plane at every corner that was run. The first signed-off block also failed robust_gm (1.63 dB at tt) and robust_crossings (3 at every corner) at 50 pF, and its pair in that case lay in the right half plane at ss_hot_low (damping -0.038), so its follower would oscillate there. The sizer must find the damping that the hand-sized block still lacks.
