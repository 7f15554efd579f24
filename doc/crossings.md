# Crossings of the SKY130 OTA

The five sign-off corners pair the slow process with heat and the fast process with cold, so that threshold shifts partly cancel. The corners below cross the ranges the other way. They are run outside CI on the extracted netlists with the configuration `signoff/ota_sky130_crossings.toml`, which adds them to the SKY130 configuration:

```
signoff sim signoff/ota_sky130_crossings.toml op ac \
    --corner ss_cold_low,ff_hot_low,ff_hot_high,ss_hot_low_passives_low,ff_cold_high_passives_high
```

| corner | process | supply | temperature | res and cap |
| --- | --- | --- | --- | --- |
| ss_cold_low | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_hot_high | ff | 1.98 V | 125 C | low |
| ss_hot_low_passives_low | ss | 1.62 V | 125 C | low |
| ff_cold_high_passives_high | ff | 1.98 V | -40 C | high |

## Results

Run on the layout of commit 84f0ffc, after extraction, at 100 pF.

| corner | gain_db | gbw_mhz | pm_deg | gm_db | idd_ua | fb_tail_mv | fb_pair_mv | tail1_mv | pair1_mv | stage2_gain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_low | 94.6 | 7.61 | 68.1 | 13.61 | 224.0 | 253 | 630 | 154 | 241 | 4.01 |
| ff_hot_low | 91.8 | 6.92 | 60.8 | 11.16 | 250.8 | 759 | 245 | 284 | 378 | 4.11 |
| ff_hot_high | 93.5 | 7.15 | 61.5 | 11.40 | 267.5 | 1073 | 286 | 434 | 586 | 4.08 |
| ss_hot_low_passives_low | 94.0 | 6.86 | 63.2 | 11.54 | 243.1 | 564 | 405 | 256 | 382 | 3.99 |
| ff_cold_high_passives_high | 95.0 | 8.01 | 67.6 | 13.68 | 256.2 | 767 | 504 | 330 | 445 | 4.02 |

Every binding row of the specification holds at these corners. The phase margin comes closest, with 60.8 degrees against 60 at ff, 125 C, 1.62 V, and the DC gain has its least value there too, 91.8 dB against 90 dB. The supply current reaches 267.5 uA against 300 uA at ff, 125 C, 1.98 V. The crossing that sets the feedback tail's headroom (review finding R1) is ss_cold_low, where Mf5 keeps 253 mV against the 190 mV of the row fb_tail_headroom_cold. The crossing that sets the feedback pair's headroom (second review, case S2) is ff_hot_low, where Mf1 and Mf2 keep 245 mV against 160 mV.

At 50 pF the gain margin lies between 13.5 and 16.2 dB at these corners. At 1 nF the phase margin lies between 20.0 and 27.3 degrees, as at the sign-off corners (stretch row pm_load_range).

At 50 pF the local Miller loop and the step of the follower were run at these corners with `signoff sim signoff/ota_sky130_crossings.toml local step --corner ss_cold_low,ff_hot_low,ff_hot_high,ss_hot_low_passives_low,ff_cold_high_passives_high --at cload=50p --samples 0` on commit 84f0ffc. The local loop's margin is least at ss_cold_low, below that of every sign-off corner, so the settling rows also run there with mismatch outside CI (Three-stage OTA on SKY130, section Settling at the least load).

| corner | local crossing (MHz) | local margin (deg) | local gain margin (dB) | settle_ns |
| --- | --- | --- | --- | --- |
| ss_cold_low | 58.8 | 27.0 | 6.21 | 62 |
| ff_hot_low | 36.8 | 38.6 | 9.28 | 58 |
| ff_hot_high | 39.4 | 37.6 | 8.98 | 57 |
| ss_hot_low_passives_low | 41.2 | 31.1 | 7.30 | 60 |
| ff_cold_high_passives_high | 59.9 | 32.1 | 7.39 | 59 |

The slew bench misses both stretch rows at ss_cold_low: the follower slews at 1.83 V/us rising and 1.82 V/us falling into 100 pF with the bench's own 0.5 V step around vdd/2 (`signoff sim signoff/ota_sky130_crossings.toml slew --corner ss_cold_low --samples 0`, commit 84f0ffc), against 2 V/us. The top of that step, 1.06 V, lies just above the input range at that crossing, where the follower follows its input within 5 mV from about 0.30 V to 1.05 V. The lower part of that range holds at DC only: the tail node of the stage 1 pair falls with the input, so M5 leaves saturation before the input has fallen from vdd/2 by the 154 mV of tail1_mv in the table above, that is above about 0.66 V, and below that level the pair's current and gm1 collapse, and GBW and slew with them. With steps from 0.40 V and 0.45 V (`--at vinput=0.65` and `0.7`) the bench gives no figure: after the falling edge to 0.45 V, out undershoots to 0.27 V and climbs back at about 10 mV/us, so it is still 90 mV low at the end of the run (the same deck with v(out) written out). 0.45 V lies below the level where M5 leaves saturation, which is the cause of that slow recovery. The slew bench is not run at the other crossings.

## Headroom rows in CI

The headroom crossings are also held in CI. The rows fb_tail_headroom, fb_pair_headroom, tail1_headroom and pair1_headroom of `signoff/ota_sky130.toml` run the op bench at every process corner at -40 C and 125 C, each with 1.62 V and 1.98 V. Their limits are the largest VDSsat of the device at that temperature in the schematic plus 50 mV. The ac crossings above are not run in CI.
