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

On the SKY130 schematic the model built by `ravgm opmodel` agrees with the ac bench at every corner that was run. The table was printed by `tclsh doc/model_accuracy.tcl` on commit 5bc1814. tests/block.test holds the tt rows in CI, with the loop gain at 10 points a decade from GBW / 100 to 10 GBW.

| corner, load | DC gain (dB) | GBW (MHz) | PM (deg) | GM (dB) | effective P2 (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt, 100 pF, bench | 100.88 | 8.198 | 67.43 | 10.50 | 19.72 |
| tt, 100 pF, model | 100.89 | 8.199 | 67.49 | 10.52 | 19.79 |
| tt, 100 pF, two-terminal only | 100.89 | 8.122 | 72.03 | 13.02 | 25.05 |
| tt, 1 nF, bench | 100.88 | 5.565 | 26.07 | 7.59 | 2.72 |
| tt, 1 nF, model | 100.89 | 5.574 | 26.13 | 7.60 | 2.73 |
| tt, 1 nF, two-terminal only | 100.89 | 5.554 | 29.32 | 9.49 | 3.12 |
| ss_hot_low, 100 pF, bench | 100.49 | 6.430 | 69.91 | 10.77 | 17.58 |
| ss_hot_low, 100 pF, model | 100.49 | 6.430 | 69.96 | 10.79 | 17.63 |
| ss_hot_low, 100 pF, two-terminal only | 100.49 | 6.377 | 74.21 | 13.05 | 22.55 |
| ss_hot_low, 1 nF, bench | 100.49 | 4.648 | 29.16 | 7.93 | 2.59 |
| ss_hot_low, 1 nF, model | 100.49 | 4.654 | 29.22 | 7.93 | 2.60 |
| ss_hot_low, 1 nF, two-terminal only | 100.49 | 4.635 | 32.45 | 9.79 | 2.95 |
| ff_cold_high, 100 pF, bench | 101.14 | 9.860 | 66.27 | 10.43 | 22.43 |
| ff_cold_high, 100 pF, model | 101.14 | 9.861 | 66.35 | 10.45 | 22.52 |
| ff_cold_high, 100 pF, two-terminal only | 101.14 | 9.761 | 71.17 | 13.12 | 28.63 |
| ff_cold_high, 1 nF, bench | 101.14 | 6.561 | 24.95 | 7.40 | 3.05 |
| ff_cold_high, 1 nF, model | 101.14 | 6.573 | 25.02 | 7.41 | 3.07 |
| ff_cold_high, 1 nF, two-terminal only | 101.14 | 6.549 | 28.30 | 9.36 | 3.53 |

The rows marked two-terminal only leave out the transcapacitances, as a model built from the gm/ID tables did before the tables gained the columns of every transcapacitance. The input pair's right-half-plane zero near 120 MHz then goes missing, the phase margin reads 3.3 to 4.9 degrees high and the effective P2 up to 28 percent high, and the loop phase is more than 10 degrees off from twice GBW up. tests/block.test keeps that case as a known miss (block-1.3).

## The SKY130 block under the rules

At 100 pF, the full report of the schematic at tt, ss_hot_low and ff_cold_high (`bin/ravgm analyse` on the files that doc/model_accuracy.tcl writes into build/model_accuracy, run on commit bcf44e2) passes the Routh and local-loop rules, the robustness gain margin (8.5 dB at worst) and the one-crossing rule. It fails two robustness rules. With C2 and C3 at 1.3 and A2 and A3 at 0.7 times, the phase margin falls to 57.96 degrees at tt and 56.48 degrees at ff_cold_high (61.67 at ss_hot_low), against 60. With all four at 1.3 times, the local loop's closed-loop pair near 50 MHz reaches a damping of 0.19 at tt, 0.14 at ss_hot_low and 0.22 at ff_cold_high, against 0.4. At nominal values and 100 pF the least damped pair has a damping of 0.47 at tt (the local loop's pair at -19.25 plus or minus j35.83 MHz), 0.38 at ss_hot_low and 0.52 at ff_cold_high. Until commit bcf44e2 the damping was read from the pair nearest the imaginary axis, which gave 0.96 at tt and 0.92 at ff_cold_high and hid the local loop's pair.

At 50 pF the same run fails more. The local loop's crossing rises as the load halves, and its pair's damping at nominal values falls to 0.19 at tt, 0.13 at ss_hot_low and 0.21 at ff_cold_high.

| corner, 50 pF | robust_pm (deg) | robust_gm (dB) | robust_crossings | robust_damping |
| --- | --- | --- | --- | --- |
| tt | 67.89 | 1.63 (fail) | 3 (fail) | 0.001 (fail) |
| ss_hot_low | 70.30 | 10.17 | 3 (fail) | -0.038 (fail) |
| ff_cold_high | 66.80 | 9.28 | 3 (fail) | 0.019 (fail) |

The worst damping and the tt gain margin come from the case with all four at 1.3 times. At ss_hot_low that case has a closed-loop pair in the right half plane, so a follower whose n2 and n3 carry 30 percent more capacitance and whose M6 and M8 have 30 percent more gm would oscillate at 50 pF. The sizer must find the margin that the hand-sized block lacks here.
