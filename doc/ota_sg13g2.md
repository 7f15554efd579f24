# Three-stage OTA on SG13G2

The OTA is not built on SG13G2 yet. `ravgm size --kit sg13g2 --spec designs/ota/spec.tcl` sizes the amplifier as it was signed off on SKY130, with sg13_lv_nmos and sg13_lv_pmos in 5 um fingers, and refuses it. No candidate of its search meets the DC rules and binding rows, so no sizing.tcl is written. The report of the closest candidate is designs/ota/sg13g2/sizing.md, and the figures below are from it (the run on commit 58067ef, 160 s on one core). Every failing rule stands in signoff/pending as ravgm:size:sg13g2:RULE, beside the pending rows of the SG13G2 block.

## Why the sizer refuses

All 64 candidates stop at the DC stage. The closest one, ranked by its shortfall summed over every rule and point, misses these rules. Each figure is the sizer's, from the tables of each point, and the worst over the points where the rule fails.

| rule | where it fails | worst figure | limit |
| --- | --- | --- | --- |
| dc_gain | ss_hot_low | 79.1 dB | 90 dB |
| supply_current | eight of the eleven points | 375.6 uA at ff, 125 C, 1.32 V | 300 uA |
| headroom | ss, -40 C, 1.08 V and ff, 125 C, 1.08 V | Mf5 45 mV short, M8 4 mV short | VDSsat + 50 mV |
| n2_high | ss, -40 C, 1.08 V | n2 at 380 mV, Mf5 45 mV short | VDSsat + 50 mV |
| cc_window | ff_cold_high and ss_hot_low | 1.910 pF needed for the phase margin, 1.666 pF allowed by GBW | open by 10 percent |
| gbw, cc | ss_hot_low, with Cc at the lower end of the closed window | 4.79 MHz, 2.1 pF | 5 MHz, 2 pF |
| robust_pm | tt, ff_cold_high, sf, fs at 100 pF | 46.7 deg at ff_cold_high | 60 deg |
| robust_gm | every sign-off corner but ss_hot_low at 50 pF, and ff_cold_high and fs at 100 pF | 2.95 dB at ff_cold_high, 50 pF | 6 dB |
| robust_crossings | every sign-off corner at 50 pF | 3 crossings | 1 |
| robust_damping | every sign-off corner at 100 pF and 50 pF | -0.098 at ff_cold_high, 50 pF | 0.4 |
| pm_load_range, gm_load_range (stretch) | every sign-off corner | 14.2 deg and 3.5 dB at 1 nF and ff_cold_high | 45 deg, 6 dB |

The DC gain falls short by 10.9 dB at ss_hot_low, as the study of finding A5 expected (78 to 86 dB). The sizer gives the stage gains at every sign-off corner.

| corner | A1 (dB) | A2 | A3 | Af (dB) | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 30.9 | 3.84 | 3.84 | 26.2 | 82.5 | 7.13 | 65.5 | 9.00 |
| ss_hot_low | 28.6 | 4.05 | 3.71 | 24.9 | 79.1 | 4.79 | 69.1 | 9.96 |
| ff_cold_high | 32.9 | 3.64 | 3.80 | 27.5 | 85.2 | 10.42 | 60.0 | 7.63 |
| sf | 31.1 | 3.89 | 3.83 | 26.2 | 82.7 | 6.92 | 66.1 | 9.30 |
| fs | 30.7 | 3.80 | 3.86 | 26.3 | 82.3 | 7.34 | 65.0 | 8.70 |

Stages 2 and 3 give what they must (A2 (1 + A3) of 25.6 dB at ss_hot_low, with A2 at 4.05 just over the target range of 3 to 4). Stage 1 and the output stage fall short. At ss_hot_low the input pair M1, M2 at L = 4 um gives 91 percent of the conductance at n1, so A1 is 28.6 dB however long its PMOS mirror is, and Mo2 gives 89 percent of the conductance at out, so Af is 24.9 dB. A longer pair or a longer Mo2 buys little, because the pair is already at the longest length of the search and a longer Mo2 slows the local loop (finding A5). The gain must come from a cascode on Mo2, which lowers the output conductance by its own gain. That is a change of the amplifier with its own review (findings B1 to B5), and the sizer does not offer it yet.

## The other failures

- The supply current reaches 375.6 uA at ff, 125 C, 1.32 V and 310.7 uA at tt. The NMOS bias mirrors spread with VDS: Mb2 carries 6.74 uA at tt for the 5 uA of Mb1, because it sits at 0.68 V where Mb1 sits at 0.26 V, and every PMOS source copies that error (findings A4 and B5).
- n2 sits at 380 mV at ss, -40 C, 1.08 V, where Mf5 then lacks 45 mV, and at 223 mV at ff, 125 C, 1.08 V, where Ms keeps only 15 mV of spare headroom and M8 lacks 4 mV. The diodes M7 and M9 at L = 1 um do not narrow the spread of n2 enough with this sizing (finding A1).
- GBW spreads by a factor of 2 between ss_hot_low and ff_cold_high, because the input pair works in weak inversion and the MIM capacitor moves by 10 percent each way, so no Cc keeps both the phase margin at ff_cold_high and GBW at ss_hot_low (finding B1).
- The robustness cases fail at every sign-off corner, and at 50 pF the case with C2, C3, A2 and A3 all at 1.3 times has a closed-loop pair in the right half plane, as on SKY130 (doc/ota_sky130.md).

## Schematic and agreement

`ravgm write --kit sg13g2` and `ravgm agree --kit sg13g2` need a committed sizing, and the sizer writes none on this kit, because no candidate meets every binding row and DC rule. So no SG13G2 schematic is committed and the agreement test has not been run on this kit (ravgm:agreement:sg13g2 in signoff/pending). The writer itself draws the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim symbols with the finger count in ng, and `tests/schematic.test` netlists such a schematic with xschem and reads every device back (schematic-1.4).

## Next steps

The cascode of Mo2 with its bias branch (finding A5), bias mirrors at the VDS of their diode (B5) and the narrow fingers of B3 are changes of the amplifier. They come with the issue that adds the cascode to the sizer, and each is reviewed before it is built.
