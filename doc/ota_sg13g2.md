# Three-stage OTA on SG13G2

The OTA is not built on SG13G2 yet. `ravgm size --kit sg13g2 --spec designs/ota/spec.tcl` sizes the amplifier as it was signed off on SKY130, with sg13_lv_nmos and sg13_lv_pmos in 5 um fingers, and refuses it. Its report is designs/ota/sg13g2/sizing.md, and the figures below are from it (the run on commit d62b131, 215 s on one core). Every pending row of SG13G2 stays in signoff/pending.

## Why the sizer refuses

The best candidate of the search misses these rules. Each figure is the sizer's, from the tables of each point.

| rule | point | figure | limit |
| --- | --- | --- | --- |
| dc_gain | ss_hot_low | 80.3 dB | 90 dB |
| supply_current | ff, 125 C, 1.32 V | 373.0 uA | 300 uA |
| n2_high | ss, -40 C, 1.08 V | Mf5 46 mV short | 0 mV |
| headroom | ss_hot_low, ff, 125 C, 1.08 V | M5 22 mV short, M8 5 mV short | 0 mV |
| cc_window | ff_cold_high and ss_hot_low | 1.535 pF needed for the phase margin, 0.694 pF allowed by GBW | open by 10 percent |
| robust_pm, robust_damping | every sign-off corner | down to 53.5 deg and 0.056 | 60 deg, 0.4 |

The DC gain falls short by 9.7 dB at ss_hot_low, as the study of finding A5 expected (78 to 86 dB). The sizer gives the stage gains at every sign-off corner.

| corner | A1 (dB) | A2 | A3 | Af (dB) | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 31.6 | 3.68 | 3.84 | 26.2 | 82.9 | 4.26 | 63.4 | 17.54 |
| ss_hot_low | 30.1 | 3.90 | 3.71 | 24.9 | 80.3 | 2.91 | 66.6 | 19.27 |
| ff_cold_high | 32.8 | 3.48 | 3.80 | 27.5 | 84.8 | 5.93 | 60.0 | 15.98 |
| sf | 31.8 | 3.73 | 3.83 | 26.2 | 83.1 | 4.14 | 63.7 | 17.84 |
| fs | 31.4 | 3.64 | 3.86 | 26.3 | 82.7 | 4.37 | 63.2 | 17.26 |

Stages 2 and 3 give what they must (A2 (1 + A3) of 25.3 dB at ss_hot_low, with both gains inside 3 to 4). Stage 1 and the output stage fall short. At ss_hot_low the input pair M1, M2 at L = 4 um gives 88 percent of the conductance at n1, so A1 is 30.1 dB however long its PMOS mirror is, and Mo2 gives 89 percent of the conductance at out, so Af is 24.9 dB. A longer pair or a longer Mo2 buys little, because the pair is already at the longest length of the search and a longer Mo2 slows the local loop (finding A5). The gain must come from a cascode on Mo2, which lowers the output conductance by its own gain. That is a change of the amplifier with its own review (findings B1 to B5), and the sizer does not offer it yet.

## The other failures

- The supply current reaches 373 uA at ff, 125 C, 1.32 V and 310 uA at tt. The NMOS bias mirrors spread with VDS: Mb2 carries 6.74 uA at tt for the 5 uA of Mb1, because it sits at 0.68 V where Mb1 sits at 0.26 V, and every PMOS source copies that error (findings A4 and B5).
- n2 sits at 380 mV at ss, -40 C, 1.08 V, where Mf5 then lacks 46 mV, and at 223 mV at ff, 125 C, 1.08 V, where Ms keeps only 14 mV of spare headroom. The diodes M7 and M9 at L = 1 um do not narrow the spread of n2 enough with this sizing (finding A1).
- GBW spreads by a factor of 2 between ss_hot_low and ff_cold_high, because the input pair works in weak inversion and the MIM capacitor moves by 10 percent each way, so the Cc that keeps the phase margin at ff_cold_high leaves GBW at ss_hot_low at 2.9 MHz (finding B1).
- The robustness cases fail at every sign-off corner, as they do on SKY130 (doc/ota_sky130.md).

## Next steps

The cascode of Mo2 with its bias branch (finding A5), bias mirrors at the VDS of their diode (B5), the narrow fingers of B3 and a bias of stage 1 whose gm tracks a resistor (B1) are changes of the amplifier. They come with the issue that adds the cascode to the sizer, and each is reviewed before it is built.
