# CI time

`.ci/run` prints the time of each step and the number of ngspice simulations that sign-off ran. The table below is from a fresh clone of commit c69c6b4, run with an empty HOME and CI=true on two cores (`taskset -c 0,1 bash .ci/run`), with shared/ beside the clone so that the lock check runs.

| step | time (s) |
| --- | --- |
| packages | 0 |
| tools | 1 |
| tests | 855 |
| sizing | 16 |
| schematics | 0 |
| benches | 1 |
| agree sky130 | 18 |
| tables | 79 |
| layout | 2 |
| signoff sky130 | 1387 |
| total | 2359 |

The tests step ran 586 tests. In sign-off the spec check took 1328 s and the three faults 59 s, for 130 ngspice simulations. The 30 more than before are the 3 us step runs at 50 pF of the row settle_50p, one per mismatch sample at ss_hot_low. The row local_margin_50p runs the local loop bench 30 more times, which the count leaves out, because that bench writes its decks under another name than run.sp.

The previous table, from commit d954b0e on two cores:

| step | time (s) |
| --- | --- |
| packages | 0 |
| tools | 0 |
| tests | 805 |
| sizing | 14 |
| schematics | 0 |
| benches | 1 |
| agree sky130 | 17 |
| tables | 72 |
| layout | 1 |
| signoff sky130 | 1189 |
| total | 2099 |

The tests step ran 558 tests. tests/faults.test now runs its clean copies and its 21 planted bugs side by side, as many at once as `nproc` gives (two here), so the step grew from 365 s on commit a190ed4 with 7 planted bugs to 805 s with 21. In sign-off the spec check took 1113 s and the three faults 74 s, for 100 ngspice simulations. The same commit on all eight cores took 555 s for the tests and 415 s for sign-off, 1058 s in all.

The previous table, from commit a190ed4 on two cores:

| step | time (s) |
| --- | --- |
| packages | 0 |
| tools | 0 |
| tests | 365 |
| sizing | 13 |
| tables | 58 |
| layout | 1 |
| signoff sky130 | 1326 |
| total | 1763 |

The tests step took 124 s on commit 4dad267 on the same machine. Most of the growth is tests/faults.test, which runs tests/size.test on a clean copy of the tree and on a copy under each of five planted bugs, and tests/nodal.test on a clean copy and under two more, one run after the other on one core. On commit 7a8160b, on a faster machine, the steps took 96 s, 9 s, 37 s, 1 s and 655 s, 798 s in all.

The tests step grew from 54 s on commit 4d18f07 to 100 s on commit 9c0c62e, mostly from the SKY130 operating-point and ac runs of tests/block.test and tests/opmodel.test, about 4 s each on one core. The sizing step judges the committed SKY130 sizing again (`make size-check`).

The tables step sweeps all 35 gm/ID tables of both kits into build/gmid with `make -j2`, and sign-off compares them with the committed ones in under a second. Sign-off ran 100 ngspice simulations on the extracted netlists: 25 of the ac bench (five corners at five loads), 25 of the op bench (the headroom rows at two temperatures and two supplies, and the op rows at the five corners), 30 mismatch samples of the offset bench at tt, 5 each of the cc, step and slew benches, and 5 ac runs for the planted fault cc_cut. On commit a190ed4 the spec check took 1261 s and the faults 64 s. On commit 7a8160b they took 612 s and 43 s, and on commit 9c0c62e 919 s and 50 s, with a total of 1120 s.

The first table of this file, from commit 29d97cd before the sizing tool, gave 1043 s in all, of which 1040 s were sign-off.
