# Three-stage OTA on SG13G2

The OTA is not built on SG13G2 yet. `ravgm size --kit sg13g2 --spec designs/ota/spec.tcl` sizes the amplifier as it was signed off on SKY130, with sg13_lv_nmos and sg13_lv_pmos in 5 um fingers, and refuses it. No candidate of its search meets the DC rules and binding rows, so no sizing.tcl is written. The report of the closest candidate is designs/ota/sg13g2/sizing.md, and the figures below are from it. It was made by `make size KIT=sg13g2 JOBS=6` on commit 5abe544, which judged the 1,152 candidates of the grid in six workers (12,781 s of worker time on a loaded machine, 0.090 candidates per core-second) with the gm/ID tables that carry every transcapacitance. Every failing rule stands in signoff/pending as ravgm:size:sg13g2:RULE, beside the pending rows of the SG13G2 block.

## Why the sizer refuses

Every candidate stops at the DC stage. The closest one, ranked by its shortfall summed over every rule and point, misses these rules. Each figure is the sizer's, from the tables of each point, and the worst over the points where the rule fails.

| rule | where it fails | worst figure | limit |
| --- | --- | --- | --- |
| dc_gain | ss_hot_low | 80.2 dB | 90 dB |
| supply_current | ff_cold_high, and ff at 125 C and 1.32 V | 326.2 uA at ff, 125 C, 1.32 V | 300 uA |
| headroom | ss, -40 C, 1.08 V and ff, 125 C, 1.08 V | Mf5 33 mV short, M8 6 mV short | VDSsat + 50 mV |
| n2_high | ss, -40 C, 1.08 V | n2 at 380 mV, Mf5 33 mV short | VDSsat + 50 mV |
| cc_window | ff_cold_high and ss_hot_low | 2.076 pF needed for the phase margin, 1.694 pF allowed by GBW | open by 10 percent |
| gbw, cc | ss_hot_low, and cc at tt, sf and fs, with Cc at the phase margin's end of the closed window | 4.46 MHz, 2.283 pF | 5 MHz, 2 pF |
| robust_pm | tt, ff_cold_high, sf, fs at 100 pF | 46.3 deg at ff_cold_high | 60 deg |
| robust_gm | every sign-off corner at 50 pF, and tt, ff_cold_high and fs at 100 pF | -38.3 dB at ff_cold_high, 50 pF | 6 dB |
| robust_crossings | every sign-off corner at 50 pF | 3 crossings | 1 |
| robust_damping | every sign-off corner at 100 pF and 50 pF | -0.066 at ff_cold_high, 50 pF | 0.4 |
| slew_rise, slew_fall (stretch) | ss_hot_low | 1.92 V/us | 2 V/us |
| pm_load_range, gm_load_range (stretch) | every sign-off corner | 15.3 deg and 3.9 dB at 1 nF and ff_cold_high | 45 deg, 6 dB |

The DC gain falls short by 9.8 dB at ss_hot_low, as the study of finding A5 expected (78 to 86 dB). The sizer gives the stage gains at every sign-off corner.

| corner | A1 (dB) | A2 | A3 | Af (dB) | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 30.9 | 3.84 | 3.87 | 27.4 | 83.7 | 6.67 | 65.6 | 8.12 |
| ss_hot_low | 28.6 | 4.04 | 3.73 | 26.0 | 80.2 | 4.46 | 69.3 | 9.23 |
| ff_cold_high | 32.9 | 3.63 | 3.85 | 28.7 | 86.5 | 9.83 | 60.0 | 6.67 |
| sf | 31.1 | 3.88 | 3.86 | 27.4 | 84.0 | 6.47 | 66.2 | 8.40 |
| fs | 30.7 | 3.79 | 3.89 | 27.5 | 83.5 | 6.87 | 65.1 | 7.86 |

Stages 2 and 3 give what they must (A2 (1 + A3) of 25.6 dB at ss_hot_low, with A2 at 4.04 just over the target range of 3 to 4). Stage 1 and the output stage fall short. At ss_hot_low the input pair M1, M2 gives 91 percent of the conductance at n1, so A1 is 28.6 dB however long its PMOS mirror is, and Mo2 gives 89 percent of the conductance at out, so Af is 26.0 dB. A longer pair or a longer Mo2 buys little, because the pair is already at the longest length of the search and a longer Mo2 slows the local loop (finding A5). The gain must come from a cascode on Mo2, which lowers the output conductance by its own gain. That is a change of the amplifier with its own review (findings B1 to B5), and the sizer does not offer it yet.

The closest candidate of the earlier search (64 candidates, on commit 58067ef with the tables that held the drain's transcapacitance from the gate alone) missed the same DC rules, with 79.1 dB and 375.6 uA, and met the slew rows. The wider grid found a candidate with less shortfall in total. Its output ratio B is 7 with the fc share at 2, so B I_Mf5 / (CL + Cc) falls just short of the slew stretch rows at ss_hot_low.

## The other failures

- The supply current reaches 326.2 uA at ff, 125 C, 1.32 V and 272.7 uA at tt. The NMOS bias mirrors spread with VDS: Mb2 carries 6.74 uA at tt for the 5 uA of Mb1, because it sits at 0.68 V where Mb1 sits at 0.26 V, and every PMOS source copies that error (findings A4 and B5).
- n2 sits at 380 mV at ss, -40 C, 1.08 V, where Mf5 then lacks 33 mV, and at 223 mV at ff, 125 C, 1.08 V, where Ms keeps only 15 mV of spare headroom and M8 lacks 6 mV. The diodes M7 and M9 at L = 1 um do not narrow the spread of n2 enough with this sizing (finding A1).
- GBW spreads by a factor of 2 between ss_hot_low and ff_cold_high, because the input pair works in weak inversion and the MIM capacitor moves by 10 percent each way, so no Cc keeps both the phase margin at ff_cold_high and GBW at ss_hot_low (finding B1).
- The robustness cases fail at every sign-off corner, and at 50 pF the case with C2, C3, A2 and A3 all at 1.3 times has a closed-loop pair in the right half plane, as the first sizing of the tool on SKY130 had (doc/ota_sky130.md).

## Schematic and agreement

`ravgm write --kit sg13g2` and `ravgm agree --kit sg13g2` need a committed sizing, and the sizer writes none on this kit, because no candidate meets every binding row and DC rule. So no SG13G2 schematic is committed and the agreement test has not been run on this kit (ravgm:agreement:sg13g2 in signoff/pending). The writer itself draws the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim symbols with the finger count in ng, and `tests/schematic.test` netlists such a schematic with xschem and reads every device back (schematic-1.4).

## Next steps

The cascode of Mo2 with its bias branch (finding A5), bias mirrors at the VDS of their diode (B5) and the narrow fingers of B3 are changes of the amplifier. They come with the issue that adds the cascode to the sizer, and each is reviewed before it is built.
