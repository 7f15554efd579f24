# Three-stage OTA on SKY130

The OTA is the three-stage amplifier of the reference paper, section 3 (circuit design), with a differential feedback stage and one Miller capacitor Cc of about 1.6 pF from out to n1. It runs from 1.8 V (1.62 V to 1.98 V) on 5 uA of bias current and is specified into 100 pF. It must not be used below 50 pF, because its inner Miller loop crosses higher at light load. At 50 pF the follower settles in every mismatch sample at every corner (see Settling at the least load). At 10 pF and tt the extracted follower does not settle: out sits at 0.929 V before the step and moves by 25 mV for a 10 mV step, while the ac bench still reads 76.6 degrees of phase margin and 68.9 dB of gain margin (`signoff sim signoff/ota_sky130.toml ac step --corner tt --at cload=10p --samples 0`, commit 84f0ffc).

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

The input common-mode range narrows at slow process, low supply and cold, because the stage 1 mirror diode M3 takes more of the supply and M1 leaves saturation at a lower input. In the follower at ss, -40 C, 1.62 V the output follows its input within 5 mV only from about 0.30 V to 1.05 V, so an input of vdd/2 + 0.25 V (1.06 V) already lies above the range, where out sits 6 mV above inp. There M3 takes 1.23 V and leaves M1 37 mV of drain-source voltage. At tt the range reaches 1.30 V. The range is from the offset bench swept over its input level (`signoff sim signoff/ota_sky130_crossings.toml offset --corner ss_cold_low --samples 0 --at vinput=0.2,0.25,...,1.15`, and the same at tt with `signoff/ota_sky130.toml`), and the voltages of M3 and M1 from the op bench (`signoff sim signoff/ota_sky130_crossings.toml op --corner ss_cold_low --samples 0 --at vinput=1.06`), both on commit 84f0ffc. The lower part of that range holds at DC only. The tail node of the stage 1 pair falls with the input, and the tail M5 leaves saturation before the input has fallen from vdd/2 by the 154 mV that M5's drain keeps at vdd/2 at this crossing (tail1_mv in Crossings of the SKY130 OTA, section Results), so above about 0.66 V. Below that level the pair's current and gm1 collapse: the DC gain stays, so out still follows its input at DC, but GBW and slew fall far under their rows, and a step that ends at 0.45 V takes more than 10 us to recover (see Open items). No row sets an input level, and every row holds at vdd/2.

## Devices

Every device is drawn in fingers of 5 um. Widths are totals. The currents are the design values at tt.

| device | role | model | W (um) | L (um) | fingers | current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| Mb1 | bias diode | nfet_01v8 | 10 | 1 | 2 | 5 |
| Mb2 | bias to the PMOS diode | nfet_01v8 | 10 | 1 | 2 | 5 |
| Mb3 | PMOS bias diode | pfet_01v8 | 10 | 2 | 2 | 5 |
| M5 | stage 1 tail | nfet_01v8 | 15 | 1 | 3 | 7.5 |
| M1, M2 | input pair | nfet_01v8 | 30 | 1 | 6 | 3.75 |
| M3, M4 | stage 1 mirror | pfet_01v8 | 15 | 2 | 3 | 3.75 |
| M6 | stage 2 | pfet_01v8 | 30 | 0.5 | 6 | 35.4 |
| M7 | stage 2 diode | nfet_01v8 | 5 | 0.35 | 1 | 5.4 |
| Ms | stage 2 sink | nfet_01v8 | 60 | 1 | 12 | 30 |
| M8 | stage 3 | nfet_01v8 | 25 | 0.35 | 5 | 27.1 |
| M9 | stage 3 diode | nfet_01v8 | 5 | 0.35 | 1 | 5.4 |
| M10 | stage 3 source | pfet_01v8 | 65 | 2 | 13 | 32.5 |
| Mf5 | feedback tail | pfet_01v8 | 40 | 2 | 8 | 20 |
| Mf1, Mf2 | feedback pair | pfet_01v8_lvt | 10 | 0.35 | 2 | 10 |
| Mf3, Mf4 | mirror diodes | nfet_01v8 | 5 | 0.35 | 1 | 10 |
| Mo1 | mirror to fc | nfet_01v8 | 15 | 0.35 | 3 | 30 |
| Mo2 | output NMOS mirror | nfet_01v8 | 50 | 0.35 | 10 | 100 |
| Mo3 | PMOS mirror diode | pfet_01v8_lvt | 15 | 0.6 | 3 | 30 |
| Mo4 | output PMOS mirror | pfet_01v8_lvt | 50 | 0.6 | 10 | 100 |
| Cc | Miller capacitor (cell ota_cc) | cap_mim_m3_1 | 28 | 28 | | |

The sizes come from `designs/ota/sky130/first_sizing.tcl`, which characterises single fingers with ngspice at tt, prints the finger counts and the paper's predictions, and stops where ota.spice has another finger count. M6 is drawn with six fingers, where four match the stage 1 mirror, to raise A2, and the script says so. Mo1 copies Mf4 at a ratio of 3 and the PMOS mirror Mo3, Mo4 multiplies by 10/3, so the branch at fc costs 30 uA instead of the 100 uA of a mirror of ratio 10 on both sides.

The devices inside the local Miller loop are kept small, because that loop crosses 0 dB at 40 to 60 MHz at 50 pF. The feedback pair is two fingers at L = 0.35 um, so that its gates load n2 and n3 little, and Mo3 and Mo4 are at L = 0.6 um, so that the pole at fc lies far above that crossing. The input pair at 30/1 um and its mirror at 15/2 um keep the mirror's pole at d1 above GBW and narrow the spread of GBW between ss_hot_low and ff_cold_high, which sets the phase margin at ff_cold_high, while the mirror's area keeps the offset inside its row. The three fingers of each mirror device cannot share one centroid exactly, so the layout places them as BAABAB.

## Results after extraction

`signoff run signoff/ota_sky130.toml` on commit 84f0ffc, every figure from the netlist that Magic extracts with resistance and capacitance (`parasitics = "rc"`), at 100 pF.

| row | limit | tt | ss_hot_low | ff_cold_high | sf | fs | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_gain (dB) | at least 90 | 94.6 | 94.0 | 95.0 | 94.6 | 94.2 | met |
| gbw (MHz) | at least 5 | 7.65 | 5.50 | 9.97 | 7.72 | 7.57 | met |
| phase_margin (deg) | at least 60 | 64.5 | 68.7 | 61.9 | 65.4 | 63.2 | met |
| gain_margin (dB) | at least 6 | 12.39 | 13.57 | 11.64 | 12.74 | 11.91 | met |
| overshoot (%) | at most 20 | 1.58 | 0.10 | 3.13 | 1.25 | 2.16 | met |
| supply_current (uA) | at most 300 | 247.4 | 243.1 | 256.2 | 244.7 | 249.9 | met |
| cc (pF) | at most 2 | 1.657 | 1.851 | 1.473 | 1.657 | 1.657 | met |
| slew_rise (V/us), stretch | at least 2 | 2.19 | 2.10 | 2.37 | 2.10 | 2.28 | met |
| slew_fall (V/us), stretch | at least 2 | 1.97 | 1.92 | 2.04 | 1.98 | 1.96 | missed |
| fb_tail_mv (mV) | | 640 | 564 | 767 | 546 | 736 | printed |
| stage2_gain (V/V) | at least 3 | 3.92 | 3.99 | 4.02 | 3.86 | 4.00 | met |

The offset over the 30 mismatch samples at tt lies between -3.04 mV and 3.86 mV as mean plus and minus 3 sigma, against 5 mV. A run of 100 samples (`signoff sim signoff/ota_sky130.toml offset --samples 100`, commit 84f0ffc) gave -2.34 mV to 3.55 mV, with a sigma of 0.98 mV. The stage 1 pair and its mirror carry about equal shares. Extraction raises the sigma by about 16 percent over the schematic, in runs of 200 samples outside the repository on an earlier sizing.

Phase margin and gain margin against load (stretch rows pm_load_range and gm_load_range):

| load | tt | ss_hot_low | ff_cold_high | sf | fs |
| --- | --- | --- | --- | --- | --- |
| 50 pF | 71.2 deg, 14.8 dB | 74.2 deg, 15.8 dB | 69.3 deg, 14.1 dB | 71.7 deg, 15.1 dB | 70.5 deg, 14.3 dB |
| 100 pF | 64.5 deg, 12.4 dB | 68.7 deg, 13.6 dB | 61.9 deg, 11.6 dB | 65.4 deg, 12.7 dB | 63.2 deg, 11.9 dB |
| 220 pF | 50.7 deg, 10.1 dB | 56.7 deg, 11.4 dB | 47.3 deg, 9.3 dB | 52.1 deg, 10.4 dB | 48.7 deg, 9.8 dB |
| 470 pF | 34.9 deg, 8.8 dB | 41.0 deg, 10.0 dB | 31.6 deg, 7.9 dB | 36.2 deg, 9.0 dB | 33.1 deg, 8.6 dB |
| 1 nF | 23.2 deg, 8.1 dB | 27.8 deg, 9.3 dB | 20.7 deg, 7.2 dB | 24.1 deg, 8.2 dB | 22.0 deg, 7.9 dB |

The headroom rows and the crossing runs are in `doc/crossings.md`. The rows sink_headroom_cold and sink_headroom_hot hold the drain of the stage 2 sink Ms (sink_mv of the op bench) above 110 mV at -40 C and 145 mV at 125 C, at every process corner and both supply ends. After extraction its least value is 658.8 mV at -40 C and 554.7 mV at 125 C, both at sf and 1.62 V (the sign-off run above). The planted faults cc_cut (Cc drawn at half its length, caught by phase_margin) and cc_cut_lvs (caught by LVS of ota_cc) both fail the run as they must.

## Settling at the least load

At 50 pF the local Miller loop (Cc with stages 2 and 3, the feedback pair and the output mirrors) crosses 0 dB at 40 to 60 MHz, about twice as high as at 100 pF, while the poles at n2, n3, fa, fb and fc inside it stay where they are. The ac bench breaks only the follower's outer loop, where the local loop shows as a narrow resonance, so its margins at 50 pF say little about the local loop. Two rows of `signoff/ota_sky130.toml` judge it at ss_hot_low, where its margin is least, over 30 mismatch samples:

| row | bench | limit | figure |
| --- | --- | --- | --- |
| settle_50p | step at 50 pF, a 3 us run | at most 1000 ns to the 1 percent band of a 10 mV step, in every sample | 85 to 100 ns |
| local_margin_50p, stretch | local at 50 pF | the local loop's phase margin, mean less 3 sigma, at least 10 deg | 15.6 deg (mean 29.1, sigma 4.5) |

The step bench gives no settle_ns where the output is still outside its band in the last microsecond of the run, or does not follow the step. The local bench (designs/ota/benches/local_loop.tcl) cuts Cc from n1 in the extracted netlist, holds the follower's outer loop closed at DC only and reads the local loop gain with a Tian probe.

The same rows run at every sign-off corner outside CI with `signoff sim signoff/ota_sky130_settle.toml step local`, and the nominal margins with `signoff sim signoff/ota_sky130.toml local --corner tt,ss_hot_low,ff_cold_high,sf,fs --at cload=50p,100p --samples 0`, both on commit 84f0ffc. Every one of the 150 samples settles.

| corner | local crossing at 50 pF (MHz) | local margin at 50 pF (deg) | at 100 pF (deg) | 30 samples at 50 pF: least, mean, sigma (deg) | settle_ns over 30 samples |
| --- | --- | --- | --- | --- | --- |
| tt | 49.0 | 33.1 | 54.4 | 19.3, 31.7, 5.3 | 51 to 64 |
| ss_hot_low | 41.7 | 30.2 | 51.9 | 18.8, 29.1, 4.5 | 85 to 100 |
| ff_cold_high | 59.0 | 33.0 | 54.6 | 17.3, 31.3, 6.0 | 36 to 58 |
| sf | 52.1 | 31.1 | 52.9 | 16.6, 29.5, 5.7 | 51 to 74 |
| fs | 45.1 | 35.8 | 56.4 | 22.8, 34.5, 4.9 | 50 to 66 |

Among the crossings of the ranges (`doc/crossings.md`), the local loop's margin at 50 pF is least at ss, -40 C, 1.62 V: 27.0 degrees at 58.8 MHz, nominal. There the 30 samples (`signoff sim signoff/ota_sky130_settle.toml step local --corner ss_cold_low`, commit 84f0ffc) all settle, in 56 to 114 ns, but the margin spreads more, from 9.3 degrees with a mean of 25.0 and a sigma of 6.9 degrees, so its mean less 3 sigma is 4.4 degrees, short of the 10 degrees that local_margin_50p asks at ss_hot_low.

## PSRR, CMRR and noise

The psrr, cmrr and noise benches run the follower of the op bench at 100 pF. psrr_db is the rejection from vdd to out at 1 kHz, and psrr_f3_hz is the frequency where it has fallen 20 dB below that. cmrr_db is the common-mode rejection at 1 kHz, with the operating point held by the follower. vn_nv is the input-referred noise at 1 kHz, and vn_uv is that noise integrated from 0.1 Hz to 1 MHz. The specification has no row for these figures, so they gate nothing. `signoff run` leaves out a bench that no row names, and says so in a note, so the figures below are from `signoff sim signoff/ota_sky130.toml psrr cmrr noise` on commit 84f0ffc, on the netlists that Magic extracts with resistance and capacitance.

| figure | tt | ss_hot_low | ff_cold_high | sf | fs |
| --- | --- | --- | --- | --- | --- |
| psrr_db (dB) | 72.3 | 67.4 | 76.7 | 70.6 | 73.4 |
| psrr_f3_hz (kHz) | 18.7 | 23.3 | 14.8 | 22.9 | 16.3 |
| cmrr_db (dB) | 70.0 | 66.0 | 73.0 | 68.6 | 71.0 |
| vn_nv (nV/rtHz) | 253 | 281 | 243 | 253 | 254 |
| vn_uv (uV rms) | 43.5 | 52.3 | 39.0 | 43.4 | 43.7 |

The noise at 1 kHz is flicker noise of the SKY130 models, which sets the spectrum up to about 30 kHz (see the noise plot below). It comes mostly from stage 1. Its devices have less gate area than those of the first signed-off block (commit c46df0c, 167 nV at tt), on whose noise design review finding D4 based the read-out's noise estimate of release two, so that estimate rises by about 1.5 times. Both the flicker part and the flat part above 30 kHz add to vn_uv.

## Plots

The plots are drawn at tt from the netlists that Magic extracts, and are not made in CI. To draw them again, build the layout, extract it, write the data files into build/plots and draw them into doc/img (the last step needs matplotlib):

    make gds
    signoff extract signoff/ota_sky130.toml ota ota_cc
    tclsh doc/plotdata.tcl
    python3 doc/plots.py

![Loop gain magnitude and phase at 50 pF, 100 pF and 1 nF](img/loop_gain.png)

Loop gain of the ac bench's Tian probe at 50 pF, 100 pF and 1 nF. Made by `tclsh doc/plotdata.tcl` and `python3 doc/plots.py` on commit 84f0ffc.

![Step response](img/step.png)

Output of the step bench for a 10 mV step at 1 us, at 100 pF. Made by `tclsh doc/plotdata.tcl` and `python3 doc/plots.py` on commit 84f0ffc.

![PSRR against frequency](img/psrr.png)

Rejection from vdd to out of the psrr bench, at 100 pF. Made by `tclsh doc/plotdata.tcl` and `python3 doc/plots.py` on commit 84f0ffc.

![Input noise against frequency](img/noise.png)

Input-referred noise of the noise bench from 0.1 Hz to 10 MHz, at 100 pF. Made by `tclsh doc/plotdata.tcl` and `python3 doc/plots.py` on commit 84f0ffc.

## Predictions beside the figures

The first sizing script predicts from operating points of the schematic at tt (`tclsh designs/ota/sky130/first_sizing.tcl` on commit 84f0ffc). The extracted figures are from the sign-off run above.

| figure | paper's form | other form | extracted at tt | ratio |
| --- | --- | --- | --- | --- |
| A0 | 92.5 dB | 94.5 dB with (1 + A3) | 94.6 dB | 0.79 in V/V |
| GBW = gm1 / Cc | 8.22 MHz | | 7.65 MHz | 1.07 |
| P2 | 30.6 MHz | 38.5 MHz with (1 + A3) | 16.0 MHz, as GBW / tan(90 deg - PM) | 1.91 |
| Z | 1.93 GHz, left half plane | | not measured | |
| slew rate, I5 / Cc | 4.51 V/us | | 2.19 V/us rise, 1.97 V/us fall | 2.1 to 2.3 |
| slew rate, min(I5 / Cc, B I_Mf5 / (CL + Cc)) | | 2.04 V/us | 2.19 V/us rise, 1.97 V/us fall | 0.93 to 1.04 |

The paper's P2 misses by about a factor of 2 and its slew rate by more, as the plan's review expected (findings R2 and R4). Its P2 leaves out the poles at n2 and n3 and the mirror poles of the feedback stage, and the capacitance at n1, all of which lie inside the inner Miller loop. Its slew rate assumes that the output can deliver more than its class-A range. These are known misses of the paper's simplified form. The agreement test below prints them with their ratios and does not gate on them.

## Agreement of the sizing with its schematic

`ravgm write --kit sky130` draws the committed sizing (designs/ota/sky130/sizing.tcl, the most robust sizing of the robustness study below, still refused by the sizer) as designs/ota/sky130/ota.sch with the Miller capacitor cell ota_cc.sch, a 28.28 by 28.28 um cap_mim_m3_1 of 1.617 pF. `make agree KIT=sky130` netlists it with xschem and holds the sizer's predictions, recomputed from the tables without the wiring allowance, against the ac, op and slew benches of that netlist at tt. The figures below are from `make agree KIT=sky130` on commit d9da90f.

| figure | predicted | simulated | ratio or difference | band |
| --- | --- | --- | --- | --- |
| A0, with (1 + A3) | 6.152e4 V/V | 5.568e4 V/V | 0.905 | 1.4 |
| GBW = gm1 / Cc | 7.892 MHz | 7.646 MHz | 0.969 | 1.4 |
| effective P2, nodal model | 17.48 MHz | 17.65 MHz | 1.010 | 1.4 |
| loop gain, 31 points from GBW / 100 to 10 GBW | | | worst 1.03 times and 7.2 deg | 1.4 and 10 deg |
| phase margin, nodal model | 66.51 deg | 66.58 deg | 0.07 deg | 10 deg |
| supply current | 269.4 uA | 268.8 uA | 0.998 | 1.4 |
| rising slew, min(I5 / Cc, B I_Mf5 / (CL + Cc)) with the source side's ratio | 2.179 V/us | 1.988 V/us | 0.912 | 1.4 |
| falling slew, the same with the sink side's ratio | 1.832 V/us | 1.729 V/us | 0.944 | 1.4 |
| slower edge | fall | fall | | the same edge |
| paper's P2, known miss | 36.22 MHz | 17.65 MHz | 0.487 | not gating |
| paper's P2 with (1 + A3), known miss | 45.89 MHz | 17.65 MHz | 0.385 | not gating |
| paper's Z against the model's right-half-plane zero, known miss | 2838 MHz | 320.6 MHz | 0.113 | not gating |
| paper's slew rate I5 / Cc, known miss | 4.401 V/us | 1.729 V/us | 0.393 | not gating |

With the wiring allowance of the sizer kept (41 fF on n2 and n3, 14 fF between them), the model's loop phase lags the schematic's by up to 30 degrees from 4 GBW up and its loop gain misses the band (worst 1.87 times and 29.7 degrees, `tests/agree.test` agree-4.3 on commit 07b0a56, with the first sizing of the tool). That allowance stands for the layout, so the schematic is held against the model without it. The paper's Z is held against the nodal model's right-half-plane zero, because no bench measures a zero and a pole-zero run of the transistor netlist is no reference (finding A3).

## Robustness case in simulation

The sizer's worst robustness case is also simulated on the written schematic, as a second simulation of the figure that refuses the sizing. `tclsh doc/robust_sim.tcl`, run from the project's root, writes the committed sizing's views into build/robust, netlists them with xschem and judges the sizing again with `ravgm size --choice`. It then runs `signoff sim` with `--schematic` on a copy of signoff/ota_sky130.toml whose schematic is that netlist, with the ac and step benches at the five corners at 100 pF and 50 pF and the op bench at the five corners. The figures below are from that script on commit d9da90f (28 s).

| corner | load | A0 (dB) | GBW (MHz) | PM (deg) | PM model (deg) | GM (dB) | GM model (dB) | crossings | overshoot (%) | settling (ns) | supply (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 100 pF | 94.9 | 7.65 | 66.6 | 66.5 | 15.52 | 15.10 | 1 | 1.15 | 68 | 268.8 |
| tt | 50 pF | 94.9 | 7.65 | 72.5 | 72.4 | 18.91 | 18.33 | 1 | 0.07 | 58 | 268.8 |
| ss_hot_low | 100 pF | 95.0 | 5.53 | 71.1 | 70.5 | 16.69 | 16.03 | 1 | 0.00 | 81 | 267.6 |
| ss_hot_low | 50 pF | 95.0 | 5.52 | 75.7 | 75.3 | 19.80 | 19.00 | 1 | 0.00 | 95 | 267.6 |
| ff_cold_high | 100 pF | 94.7 | 9.91 | 63.3 | 63.9 | 14.80 | 14.61 | 1 | 3.10 | 61 | 273.2 |
| ff_cold_high | 50 pF | 94.7 | 9.95 | 70.1 | 70.4 | 18.38 | 18.03 | 1 | 0.63 | 40 | 273.2 |
| sf | 100 pF | 94.0 | 7.66 | 65.9 | 66.9 | 15.64 | 15.46 | 1 | 1.51 | 72 | 263.0 |
| sf | 50 pF | 94.0 | 7.68 | 72.1 | 72.6 | 19.15 | 18.76 | 1 | 0.10 | 57 | 263.0 |
| fs | 100 pF | 95.6 | 7.63 | 67.1 | 65.8 | 15.28 | 14.58 | 1 | 0.88 | 48 | 274.7 |
| fs | 50 pF | 95.6 | 7.63 | 72.8 | 72.1 | 18.55 | 17.72 | 1 | 0.05 | 59 | 274.7 |

The model columns are the sizer's nodal model of the same corner and load without its wiring allowance, because the schematic has no wiring.

The sizer's worst case, for both the gain margin and the damping, is C2 1.3 C3 1.3 A2 1.3 A3 1.3 at ss_hot_low and 50 pF. The script places it in copies of the ac and step benches as explicit elements on the inner nets. A node's capacitance is raised by a capacitor to ground of 0.3 times the sizer's own total on that node without wiring. A stage gain is raised by a VCCS beside its driver (M6 for A2, M8 for A3) of 0.3 times the sizer's gm of that driver, because the sizer scales the driver's gm and leaves the n2 and n3 poles where they are. The VCCS reads the driver's gate-source voltage through a high-pass of 1000 s, so it carries no DC current and leaves the operating point alone.

```
* robustness case C2 1.3 C3 1.3 A2 1.3 A3 1.3 of ravgm size
* Scale each node's capacitance by the sizer's own total on it, without wiring.
crobust_n2 xdut.n2 0 5.60164e-14
crobust_n3 xdut.n3 0 3.67007e-14
* Scale each stage's gm by a VCCS beside its driver, at the sizer's own gm.
* The VCCS reads the driver's gate-source voltage through a 1000 s high-pass,
* so that it carries no DC current and leaves the operating point as it is.
egain_m6 gain_m6 0 xdut.n1 vdd 1
cgain_m6 gain_m6 gain_m6_ac 1k
rgain_m6 gain_m6_ac 0 1
ggain_m6 xdut.n2 vdd gain_m6_ac 0 0.000159715
egain_m8 gain_m8 0 xdut.n2 0 1
cgain_m8 gain_m8 gain_m8_ac 1k
rgain_m8 gain_m8_ac 0 1
ggain_m8 xdut.n3 0 gain_m8_ac 0 0.00017606
```

| figure | sizer, with wiring | sizer, without wiring | schematic with the case | schematic, nominal |
| --- | --- | --- | --- | --- |
| GBW (MHz) | 5.47 | 5.45 | 5.52 | 5.52 |
| phase margin (deg) | 77.1 | 77.2 | 77.5 | 75.7 |
| gain margin (dB) | 11.88 | 17.21 | 17.94 | 19.80 |
| 0 dB crossings | 1 | 1 | 1 | 1 |
| least damping | 0.060 | 0.119 | not measured | not measured |
| step overshoot (%) | not modelled | not modelled | 0.00 | 0.00 |
| settling to 1 % (ns) | not modelled | not modelled | 99 | 95 |

The model without wiring and the schematic with the case agree on the margins (17.2 against 17.9 dB, one crossing each). The step of the follower settles with no overshoot in 99 ns, against 95 ns at nominal values, while the model reads a damping of 0.12 for the local loop's closed pair. This suggests that a step at the input excites that pair only weakly, which was not examined further, so the step alone is no proof of the pair's damping. The sizer's damping rule is the stricter judge of the local loop, and with its wiring allowance it reads 0.060. An earlier run of the same script on the first sizing of the tool (commit dbd1524, with the transcapacitance columns of the tables still in progress in the work tree) found the worst damping case with three 0 dB crossings on the schematic and a follower that did not settle after a 10 mV step, which the probe's phase and gain margins would have passed.

## Nodal model

The nodal model of ravgm (doc/model.md), built by `ravgm opmodel` from an operating point of the schematic, reproduces the ac bench on the same schematic. `tclsh doc/model_accuracy.tcl` on commit 84f0ffc gave these figures at 100 pF.

| corner | GBW, model / bench (MHz) | PM, model / bench (deg) | GM, model / bench (dB) | effective P2, model / bench (MHz) |
| --- | --- | --- | --- | --- |
| tt | 7.970 / 7.968 | 66.42 / 66.33 | 14.46 / 14.43 | 18.26 / 18.18 |
| ss_hot_low | 6.406 / 6.405 | 68.62 / 68.54 | 14.88 / 14.85 | 16.36 / 16.30 |
| ff_cold_high | 9.248 / 9.245 | 66.06 / 65.96 | 14.54 / 14.50 | 20.83 / 20.72 |

These are schematic figures without wiring, so they differ from the extracted ones of the table at the top. The model needs each device's transcapacitances. With the two-terminal capacitances alone it reads 1.9 degrees too much phase margin at tt. The model also judges the block by the sizer's robustness rules (`bin/ravgm analyse` on the files that the script writes, on the same commit), which it fails in part. At 100 pF the phase margin falls to 56.04 degrees at tt, 59.02 at ss_hot_low and 55.77 at ff_cold_high with C2 and C3 at 1.3 times and A2 and A3 at 0.7 times. At 50 pF the damping of the local loop's closed-loop pair falls to 0.16 to 0.22 with all four at 1.3 times.

## Sizing with ravgm size

The SKY130 sizing is refused. No candidate of `ravgm size --kit sky130 --spec designs/ota/spec.tcl` (doc/size.md) and no attempt of the robustness study below meets the robustness rules of the nodal model, and the signed-off block fails the same rules. The committed sizing is the most robust one that the study found (attempts 1 and 2 together). It meets every binding row of the specification and every DC rule, so it stands in designs/ota/sky130/sizing.tcl with its verdict, for the steps after it to read, and the sizer exits with 3. Its report is designs/ota/sky130/sizing.md, made by `ravgm size --choice designs/ota/sky130/sizing.tcl` on commit d9da90f.

It fails these rules. Each figure is the worst over the sign-off corners, from the report.

| rule | where it fails | worst figure | limit |
| --- | --- | --- | --- |
| robust_pm | tt, ff_cold_high, sf, fs at 100 pF | 52.3 deg at ff_cold_high (C2, C3 at 1.3, A2, A3 at 0.7) | 60 deg |
| robust_damping | every sign-off corner at 100 pF and 50 pF | 0.060 at ss_hot_low and 50 pF (all four at 1.3) | 0.4 |
| slew_fall (stretch) | every sign-off corner | 1.79 V/us at ss_hot_low | 2 V/us |
| pm_load_range (stretch) | every sign-off corner | 22.0 deg at 1 nF and ff_cold_high | 45 deg |

The first sizing of the tool, committed until commit db301da, also failed robust_gm (-3.9 dB at sf and 50 pF) and robust_crossings (3 crossings at 50 pF). Its damping in the case with C2, C3, A2 and A3 all at 1.3 times was below zero, a closed-loop pair in the right half plane, so its follower would oscillate at 50 pF in that case. The committed sizing keeps that pair in the left half plane at every corner and has one 0 dB crossing in every case, at 292 uA against 253 uA. Every failing rule stands in signoff/pending as ravgm:size:sky130:RULE, and CI judges the committed choice again (`make size-check`) and fails if any verdict gets worse.

### The sizer's model of the signed-off schematic

The sizer takes its operating points and small-signal values from the gm/ID tables. Read on the signed-off netlist, without the wiring allowance and with Cc at 1.585 pF and each corner's capacitor corner, they agree with the schematic's op and ac benches. The sizer's figures are from `tclsh doc/size_accuracy.tcl` and the benches' from `signoff sim signoff/ota_sky130.toml op ac --schematic`, both run on commit 84f0ffc. Each cell gives the sizer's figure, then the bench's.

| point | supply (uA) | fb_tail (mV) | tail1 (mV) | pair1 (mV) | fb_pair (mV) | A2 | A3 | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 246.9 / 245.8 | 641 / 642 | 290 / 285 | 393 / 398 | 476 / 475 | 3.92 / 3.92 | 3.84 / 3.89 | 95.0 / 94.4 | 7.94 / 7.97 | 65.8 / 66.3 | 13.44 / 14.43 |
| ss_hot_low | 242.4 / 244.6 | 563 / 568 | 261 / 257 | 379 / 382 | 408 / 403 | 3.99 / 4.05 | 4.01 / 4.09 | 94.0 / 94.1 | 5.67 / 5.72 | 69.8 / 70.9 | 14.56 / 15.89 |
| ff_cold_high | 255.9 / 250.3 | 769 / 768 | 336 / 329 | 439 / 446 | 503 / 505 | 4.00 / 3.95 | 3.60 / 3.55 | 95.7 / 94.4 | 10.43 / 10.39 | 63.2 / 62.9 | 12.72 / 13.40 |
| ss, -40 C, 1.62 V | 222.0 / 226.0 | 258 / 257 | 160 / 154 | 236 / 241 | 627 / 628 | | | | | | |
| ff, 125 C, 1.98 V | 269.1 / 263.0 | 1067 / 1074 | 437 / 433 | 584 / 588 | 291 / 287 | | | | | | |

`tests/size.test` holds these at the three corners and six crossings, and the op figures at sf and fs as well (size-6.1 and size-6.2). The gain margin at ss_hot_low (1.33 dB low) lies outside the test's band of 1 dB and the one at tt (0.99 dB low) just inside it, so size-6.2 is kept as a known miss. The DC gain at ff_cold_high, 1.3 dB high, is inside its band of 1.5 dB. A test holds the hash of each netlist, bench and sign-off file that the stored bench outputs came from, so a changed bench fails until the outputs are made again (size-16.1). With every transcapacitance in the tables the gain margin reads 0.7 to 1.3 dB low, because the tables give each finger its own junctions, where it read 0.6 to 0.8 dB high with the drain's transcapacitance from the gate alone. The offset estimate is 1.218 mV of sigma with a mean of -0.39 mV, against 1.12 mV of sigma from 30 samples of the offset bench on the same schematic (`signoff sim signoff/ota_sky130.toml offset --schematic --samples 30` on commit 84f0ffc), a ratio of 1.09 (size-3.4).

### The closest candidate beside the signed-off block

| | signed-off block | closest candidate |
| --- | --- | --- |
| input pair M1, M2 | 30/1, 6 fingers | 25/1, 5 fingers |
| mirror M3, M4 | 15/2, 3 fingers | 20/2, 4 fingers |
| M6 | 30/0.5, 6 fingers | 25/0.5, 5 fingers |
| Mf5, feedback tail | 40/2, 8 fingers, 20 uA | 35/2, 7 fingers, 17.5 uA |
| Mf1, Mf2 | 10/0.35, 2 fingers | 60/0.5, 12 fingers |
| Mo3 | 15/0.6, 3 fingers | 30/0.5, 6 fingers |
| Mo4 | 50/0.6, 10 fingers | 100/0.5, 20 fingers |
| other devices | | as the signed-off block |
| Cc | 1.585 pF | 1.630 pF, the top of a window from 1.443 pF |
| window of Cc | 13.2 percent | 13.0 percent |
| worst supply current | 269.1 uA at ff, 125 C, 1.98 V | 253.5 uA at ff, 125 C, 1.98 V |
| DC gain at ss_hot_low | 94.0 dB | 93.3 dB |
| GBW at ss_hot_low | 5.73 MHz | 5.50 MHz |
| phase margin at ff_cold_high | 62.4 deg | 63.4 deg |
| offset, mean plus 3 sigma | 4.04 mV | 3.81 mV |
| worst robust_pm | 49.7 deg at ff_cold_high, 100 pF | 51.2 deg at ff_cold_high, 100 pF |
| worst robust_damping | 0.035 at ss_hot_low, 50 pF | -0.069 at ss_hot_low, 50 pF |

The candidate's figures are from its report, and those of the signed-off block are the sizer's at its drawn Cc of 1.585 pF (`tclsh doc/size_study.tcl` on commit 84f0ffc, with the script's rows of the first signed-off block added), both with the wiring allowance. The candidate meets every binding row of the specification and every DC rule, with the least headroom 29 mV over VDSsat plus 50 mV (Mo3 at ff, 125 C). Among the six candidates that reached the stability stage it has the least shortfall summed over every rule and point, though it has the least feedback tail current of them and so misses slew_fall, which four of the other five meet. It misses pm_load_range at 1 nF and keeps gm_load_range, as the signed-off block does.

### Why no candidate meets the robustness cases

The robustness cases pull two ways. With A2 and A3 at 0.7 times, P2 falls to about 0.56 times, and the phase margin at 100 pF drops below 60 degrees at ff_cold_high. With A2, A3, C2 and C3 all at 1.3 times, the local Miller loop crosses higher while the n2 and n3 poles fall, and at 50 pF its closed-loop pair loses its damping. The first case wants a high P2 and the second a local loop far below its own poles. Lowering gf lowers P2 with it and closes the window of Cc, so the loop cannot simply be slowed. The poles inside it have to rise.

The figures below are from `tclsh doc/size_study.tcl` on commit 323a294 (89 s on one core). The script was run again on the tree of commit d9da90f with its base sizing held as the first sizing of the tool, and every figure came out the same. It was run once more on commit 84f0ffc (104 s), with the first signed-off block rebuilt inside the script and the rows of the present signed-off block added, and every other row came out the same. The script prints the hand check and then the attempts.

#### What the poles inside the local loop must reach

The local loop crosses near gf A2 (1 + A3) / CL. For the first sizing of the tool at ss_hot_low, where the damping is worst, gf is 1.509 mS, A2 3.84 and A3 3.67, so the loop crosses near 86 MHz at 50 pF. The worst case raises this by 1.3 (1 + 1.3 A3) / (1 + A3), to 139 MHz, and lowers the n2 and n3 poles by 1/1.3. A damping of 0.4 of the closed pair needs about 40 to 45 degrees of phase margin in the local loop, so the inner poles may lag by about 47 degrees in total at 139 MHz. Summed over n2, n3, fa, fb and fc at their present ratios, that is reached when every pole rises by about 8.7 times, to 500 MHz on n2 and 1.3 to 2.3 GHz on fa, fb and fc.

The estimate was held against the nodal model at one point. Every inner node's capacitance of that sizing was scaled by one factor, the worst case at ss_hot_low and 50 pF was solved, and the factor was bisected until its damping reached 0.4. This happens at 0.124 times, and the poles then lie at the needed figures below, within 10 percent of the hand estimate.

| node | capacitance (fF) | wiring (fF) | conductance (uS) | own pole (MHz) | pole without wiring (MHz) | pole needed (MHz) |
| --- | --- | --- | --- | --- | --- | --- |
| n2 | 253 | 55 | 91 | 57 | 73 | 463 |
| n3 | 189 | 55 | 114 | 96 | 135 | 777 |
| fa | 151 | 5 | 155 | 164 | 169 | 1324 |
| fb | 76 | 5 | 125 | 263 | 281 | 2125 |
| fc | 284 | 10 | 268 | 150 | 156 | 1215 |

The wiring on n2 and n3 counts the 14 fF between them on each. The pole without wiring is the most that more current can give at the present gm/ID and lengths, because the devices' capacitance grows with their current. Every node needs 6 to 8 times that, so each device on the loop must become 6 to 8 times faster, through a lower gm/ID or a shorter L, and then pay for the wiring in current.

#### What that costs in supply current

For n2 and n3, a floor is set by the wiring and the feedback pair's gates alone. With the pair at its shortest length (L = 0.35 um, gm/ID of 12, about 20 fF a gate at ss_hot_low), each node carries at least 75 fF. n3 then needs at least 366 uS and n2 218 uS, and at A3 = 3.67 and A2 = 3.84 the drivers M8 and M6 need 1.34 mS and 0.84 mS. At a gm/ID of 12 for M8 and M9 and 10 for M6, stages 2 and 3 take at least 227 uA, against 68 uA today, which puts the supply at 412 uA or more against 300 uA. The drivers' own capacitance, which this floor leaves out, raises the figure much further.

The mirror nodes do not reach their poles at any current. fc is set by the PMOS mirror Mo3 to Mo4, whose ratio of 10/3 puts most of its gate capacitance on the node. The fastest pfet_01v8_lvt in the tables (L = 0.35 um, gm/ID of 6) has an fT of 2.6 GHz at ss_hot_low against 0.69 GHz for Mo3 today, so fc tops out near 580 MHz against the 1215 MHz needed. fa would need Mo2 at L = 0.15 um, where its gm/gds at a gm/ID of 12 falls from 75 to 29, and Rf with it.

#### Three attempts

Each attempt starts from the first sizing of the tool, and several values were tried for each. The row kept for attempts 1 and 2 is the one that fits inside 300 uA together with the other attempt. The row kept for attempt 3 has the highest damping. Every row is judged by `ravgm::size::check` at the five sign-off corners, at 100 pF and at 50 pF.

1. Faster n2 and n3 at the same stage gains. M7, M8 and M9 are at L = 0.25 um and M6 at 0.35 um, with 1.4 times the current in stages 2 and 3 (M6 35/0.35 um, Ms 85/1 um, M10 90/2 um).
2. A narrower feedback pair and a lower B. Mf1 and Mf2 are at 35/0.5 um, and B is 8 with the fc share kept at 3 (Mo2 40/0.35 um, Mo3 15/0.5 um, Mo4 40/0.5 um), and Mf5 is at 45/2 um to hold gf. A second row puts the pair at 30/0.35 um and Mo3 and Mo4 at half width, as the earlier netlist study had it, and the sizer then finds no operating point at one of the headroom crossings.
3. Less capacitance on n2 and n3 at lower stage gains. Ms is at 20/0.5 um and M10 at 35/1 um, and M8 at 20/0.35 um gives A3 near 3.

| sizing | supply (uA) | Cc (pF) | window (percent) | A0 at ss_hot_low (dB) | GBW at ss_hot_low (MHz) | PM at ff_cold_high (deg) | offset (mV) | worst robust_pm (deg) | worst robust_gm (dB) | most robust_crossings | worst robust_damping | n2, n3, fa, fb, fc at ss_hot_low (MHz) | failing rules |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| signed-off, drawn Cc | 269 | 1.585 | 13.2 | 94.0 | 5.73 | 62.4 | 4.04 | 49.7 at ff_cold_high, 100 pF | 7.43 at sf, 50 pF | 1 at tt, 100 pF | 0.0345 at ss_hot_low, 50 pF | 75, 128, 205, 447, 173 | robust_damping, robust_pm |
| signed-off | 269 | 1.651 | 13.2 | 94.0 | 5.50 | 63.6 | 4.04 | 51.4 at ff_cold_high, 100 pF | 7.73 at sf, 50 pF | 1 at tt, 100 pF | 0.0346 at ss_hot_low, 50 pF | 75, 128, 205, 447, 173 | robust_damping, robust_pm |
| first signed-off block, drawn Cc | 265 | 1.585 | 11.6 | 100.1 | 5.70 | 62.5 | 3.76 | 49.5 at ff_cold_high, 100 pF | -1.57 at ss_hot_low, 50 pF | 3 at tt, 100 pF | -0.112 at ss_hot_low, 50 pF | 63, 93, 180, 357, 64 | robust_crossings, robust_damping, robust_gm, robust_pm |
| first signed-off block | 265 | 1.639 | 11.6 | 100.1 | 5.50 | 63.5 | 3.76 | 51.1 at ff_cold_high, 100 pF | -1.65 at ss_hot_low, 50 pF | 3 at tt, 50 pF | -0.112 at ss_hot_low, 50 pF | 63, 93, 180, 357, 64 | robust_crossings, robust_damping, robust_gm, robust_pm |
| fast local loop | 330 | 1.683 | -13.7 | 88.6 | 4.76 | 60.0 | 4.33 | 47.3 at ff_cold_high, 100 pF | 10.4 at ff_cold_high, 100 pF | 1 at tt, 100 pF | 0.23 at ss_hot_low, 50 pF | 111, 184, 192, 334, 162 | cc_window, dc_gain, gbw, robust_damping, robust_pm, supply_current |
| fast local loop, Mf5 30 uA | 429 | 1.467 | 10.2 | 88.0 | 5.50 | 62.9 | 4.33 | 51 at ff_cold_high, 100 pF | 9.46 at ff_cold_high, 100 pF | 1 at tt, 100 pF | 0.0605 at ss_hot_low, 50 pF | 101, 171, 162, 288, 140 | dc_gain, robust_damping, robust_pm, supply_current |
| fast local loop, Mf5 40 uA | 521 | 1.468 | 28.8 | 88.6 | 5.50 | 67.0 | 4.33 | 57 at ff_cold_high, 100 pF | -2.98 at ss_hot_low, 50 pF | 3 at ss_hot_low, 50 pF | -0.00244 at ss_hot_low, 50 pF | 94, 151, 195, 347, 165 | dc_gain, robust_crossings, robust_damping, robust_gm, robust_pm, supply_current |
| first sizing of the tool | 253 | 1.635 | 12.3 | 93.3 | 5.50 | 63.3 | 3.81 | 51.1 at ff_cold_high, 100 pF | -3.9 at sf, 50 pF | 3 at tt, 50 pF | -0.0696 at ss_hot_low, 50 pF | 57, 96, 164, 263, 150 | robust_crossings, robust_damping, robust_gm, robust_pm |
| attempt 1, faster n2 and n3 | 281 | 1.622 | 15.0 | 94.4 | 5.50 | 63.8 | 4.29 | 52.7 at ff_cold_high, 100 pF | -3.3 at sf, 50 pF | 3 at tt, 50 pF | -0.0345 at ss_hot_low, 50 pF | 78, 129, 163, 262, 150 | robust_crossings, robust_damping, robust_gm, robust_pm |
| attempt 2, narrower pair, B of 8 | 264 | 1.629 | 11.0 | 94.1 | 5.50 | 62.9 | 3.81 | 50.8 at ff_cold_high, 100 pF | 4.23 at ss_hot_low, 50 pF | 3 at ss_hot_low, 50 pF | 0.014 at ss_hot_low, 50 pF | 64, 101, 241, 394, 266 | robust_crossings, robust_damping, robust_gm, robust_pm |
| attempt 2, pair at L = 0.35 um | 250 | 1.626 | 9.7 | 94.0 | 5.50 | 62.6 | 3.81 | 50.5 at ff_cold_high, 100 pF | 2.08 at ss_hot_low, 50 pF | 3 at ss_hot_low, 50 pF | 0.00509 at ss_hot_low, 50 pF | 70, 117, 180, 345, 206 | cc_window, operating_point, robust_crossings, robust_damping, robust_gm, robust_pm |
| attempt 3, lighter n2 and n3 | 250 | 2.427 | -35.8 | 86.0 | 3.62 | 60.0 | 4.22 | 47.9 at ff_cold_high, 100 pF | 11.7 at ff_cold_high, 100 pF | 1 at tt, 100 pF | 0.228 at ss_hot_low, 50 pF | 96, 150, 163, 262, 150 | cc, cc_window, dc_gain, gbw, robust_damping, robust_pm |
| attempts 1 and 2 | 292 | 1.617 | 13.6 | 95.2 | 5.50 | 63.4 | 4.29 | 52.3 at ff_cold_high, 100 pF | 9.8 at ff_cold_high, 100 pF | 1 at tt, 100 pF | 0.0598 at ss_hot_low, 50 pF | 87, 135, 240, 393, 266 | robust_damping, robust_pm |

The first two rows are the signed-off block. The next five start from the first signed-off block (commit c46df0c), which the script rebuilds from the present netlist with the input pair, its mirror, the feedback pair, Mo3 and Mo4 at their old sizes. The fast local loop there shortens the PMOS output mirror and the PMOS bias, narrows the input pair and doubles the current of stage 3 and of the diodes M7 and M9, and two more rows add feedback tail current on top of it.

Attempt 1 lifts the n2 and n3 poles by about a third and gains 1.6 degrees of robust_pm, but the damping stays below zero. Attempt 2 lifts the fa, fb and fc poles and brings the damping just above zero. Attempt 3 gives the highest damping, 0.23, at lower stage gains, and it loses the GBW, DC gain, Cc and window rows. Attempts 1 and 2 together meet every rule but robust_damping and robust_pm, with one 0 dB crossing and at least 9.8 dB of gain margin in every case. Their damping of 0.06 is still far from 0.4, as the hand check predicts, because the poles rose by 1.4 to 1.8 times where about 8 times is needed.

#### Conclusion

The robustness rules robust_damping and robust_pm are out of reach for this amplifier inside 300 uA. The damping at 50 pF needs every pole inside the local loop about 8 times higher than today, which puts the supply above 400 uA for n2 and n3 alone and which the PMOS mirror of fc cannot give at any current. A bias law does not help either (design review of the local loop, finding C3), and source followers in front of the feedback pair and Cc taken to a cascode on the input pair did not help on the netlist. The rules stay as they are, and their rows stay in signoff/pending.

The most robust sizing found is attempts 1 and 2 together, and it is the committed sizing since commit d9da90f. It changes these devices of the first sizing of the tool and keeps the others:

| device | first sizing | most robust, committed |
| --- | --- | --- |
| M6 | 25/0.5 um, 5 fingers | 35/0.35 um, 7 fingers |
| M7, M9 | 5/0.35 um | 5/0.25 um |
| M8 | 25/0.35 um, 5 fingers | 25/0.25 um, 5 fingers |
| Ms | 60/1 um, 12 fingers | 85/1 um, 17 fingers |
| M10 | 65/2 um, 13 fingers | 90/2 um, 18 fingers |
| Mf5 | 35/2 um, 7 fingers | 45/2 um, 9 fingers |
| Mf1, Mf2 | 60/0.5 um, 12 fingers | 35/0.5 um, 7 fingers |
| Mo2 | 50/0.35 um, 10 fingers | 40/0.35 um, 8 fingers |
| Mo3 | 30/0.5 um, 6 fingers | 15/0.5 um, 3 fingers |
| Mo4 | 100/0.5 um, 20 fingers | 40/0.5 um, 8 fingers |

It fails robust_damping (0.060 at ss_hot_low and 50 pF) and robust_pm (52.3 degrees at ff_cold_high and 100 pF), where the first sizing also failed robust_gm and robust_crossings, and it takes 292 uA at the worst crossing.

## Design iterations of the first block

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

Extraction cost step 4 more than 3 dB of gain margin at ff_cold_high, because the wiring at n2 and n3 (about 55 fF each, 14 fF of it between the two) loads the poles inside the local Miller loop. Removing that wiring from the extracted netlist gave back 3.2 dB. The layout now places M8 and M9 at the spine end of their row and runs n1 between the n2 and n3 spines. With an output ratio of 12 the local loop crosses so high at 50 pF that its resonance near 55 MHz rises above 0 dB, so the ratio is 10. A pair Mf1, Mf2 of 40 um at L = 0.35 um gave 0.8 dB more but left the pair 120 mV of headroom at 125 C against 160 mV, and a stage 3 gain of 3 lost about 4 degrees of phase margin. The devices table above gives the present sizes, which hold the local Miller loop's margin at 50 pF (see Settling at the least load).

## Open items

- pm_load_range is missed at 470 pF and 1 nF at every corner (stretch), down to 20.7 degrees at ff_cold_high and 1 nF. A larger load pulls the inner loop's crossing down towards GBW.
- slew_rise is missed at ss, -40 C, 1.62 V, a crossing outside CI, and so is slew_fall (stretch): 1.83 V/us rising and 1.82 V/us falling with the slew bench's own 0.5 V step around vdd/2 (`signoff sim signoff/ota_sky130_crossings.toml slew --corner ss_cold_low --samples 0`, commit 84f0ffc). The top of that step lies just above the input range there.
- slew_fall is missed at four corners, down to 1.92 V/us at ss_hot_low (stretch). The class-A output delivers at most B I_Mf5 = 200 uA, which sets 1.97 V/us into 101.7 pF.
- At ss, -40 C, 1.62 V, a crossing outside CI, the local Miller loop's margin at 50 pF is 4.4 degrees as mean less 3 sigma over 30 samples, under the 10 degrees that the stretch row local_margin_50p asks at ss_hot_low. Every sample settles there.
- At ss, -40 C, 1.62 V a 0.5 V falling step to 0.45 V into 100 pF leaves out undershooting to 0.27 V, from where it climbs back at about 10 mV/us, still 90 mV low 10 us later. 0.45 V lies below the level where the stage 1 tail M5 leaves saturation (see Ports), so the pair's current and gm1, and with them GBW and slew, are far below their values at vdd/2.
