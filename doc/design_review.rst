Design review
=============

The plan of ravgm was reviewed once before any design work (findings R1 to
R8), and a second review of the plan raised four more cases (S1 to S4). The
amplifier as built was then reviewed (A1 to A5), and so was the SG13G2 output
cascode before it is built (B1 to B5). The local loop was reviewed after the
first run of ``ravgm size`` refused SKY130 (C1 to C6), and a study of the
signed-off netlist added C7. The PT100 read-out of release two was reviewed
before any design work (D1 to D5), and the SG13G2 margin study after it (E1
and E2). The settling row at 50 pF, added to the SKY130 sign-off after the
block was signed off, found F1, and a check of the datasheet's input
range found F2. The table gives each
finding, the fix, and the test or run that covers it in this repository. A
pending row is named where the cover is not written yet; such a row stays in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The feedback pair's gates sit one NMOS gate-source voltage above
       ground, so a pfet_01v8 pair leaves its tail source Mf5 without
       headroom, worst at ss, -40 C, low supply.
     - high
     - The pair is pfet_01v8_lvt at L = 0.5 um, the diodes M7 and M9 are
       in weak inversion. The tail and mirror drain voltages must stay
       VDSsat plus 50 mV above their limit at every corner and crossing.
     - ``op`` bench figures fb_tail_mv, fb_pair_mv, tail1_mv and pair1_mv,
       held by the rows fb_tail_headroom, fb_pair_headroom, tail1_headroom and
       pair1_headroom of ``signoff/ota_sky130.toml`` at every process corner
       and at -40 C and 125 C with 1.62 V and 1.98 V, after extraction. The
       crossing run in ``doc/crossings.md``. ``ravgm size`` holds every
       device that is not diode-connected, and Mo3, to VDSsat plus 50 mV at
       every sign-off corner and at ss and ff at -40 C and 125 C with both
       supplies, from the tables of each at the device's own VDS and VSB,
       with a verdict at every point (``tests/size.test`` size-1.2 just
       past the limit on each side, size-1.3 the device with the least to
       spare in both orders, size-4.7 a point off the tables).
       Its operating points of the SKY130 schematic agree with the op
       bench's fb_tail_mv, tail1_mv, pair1_mv and fb_pair_mv within 20 mV
       at the five sign-off corners and six crossings (size-6.1), and M1's
       VDS worked by hand from the nodes agrees with pair1_mv at tt within
       15 mV (size-3.5). The VDS of M5, M1 and M2, Mf5, Mf1 and Mf2 that the
       sizer works out is held against the op bench's own figures at all 11
       stored points within 15 mV (size-3.8), Mf5's gm and gds against a
       lookup at the bench's VSD (size-3.7), and every device's VDS and VSB
       against its own nodes within 10 mV (size-3.10, a known miss on the
       present netlist, where Mf5, Mf1 and Mf2 lie 17 mV from their nodes
       at ff, 125 C, 1.62 V). The planted bug
       mf5_drain_node, which looks Mf5 up with its drain at the wrong node,
       must fail size.test.
   * - R2
     - The paper's P2, Z and slew rate miss a clean design by more than the
       agreement band, so the planted GBW fault has no passing baseline.
     - high
     - P2 is held against GBW / tan(90 - PM), the nodal roots against a
       pole-zero run, and the paper's Z and slew rate are printed as known
       misses.
     - ``tests/paper.test`` works the paper's A0, GBW, P2, Z, closed-loop
       denominator and slew rate by hand (paper-1.1 to paper-1.6), and
       ``bin/ravgm analyse`` prints them beside the nodal model's figures.
       The nodal model's effective P2 agrees with GBW / tan(90 - PM) of the
       ac bench within 0.6 percent at 100 pF and 0.8 percent at 1 nF at
       tt, ss_hot_low and ff_cold_high (``tests/block.test`` block-1.1,
       ``doc/model.md``, commit 84f0ffc). Its roots agree with
       ngspice .pz on linear macromodels (``tests/nodal.test`` nodal-8.1 and
       nodal-8.3); the zeros of the 12-node macromodel are a known miss,
       because ngspice's zero search stops at its iteration limit (nodal-8.2).
       ``ravgm agree`` holds the committed SKY130 sizing against the ac, op
       and slew benches of its xschem netlist at tt and judges A0, GBW, the
       effective P2, the loop gain, the phase margin, the supply current and
       each slew edge each on its own, requires the predicted slower edge to
       be the simulated one, and prints the paper's P2, Z and slew equation
       with their ratios as known misses that do not gate (``tests/agree.test``
       agree-4.1 and agree-4.2 on a clean copy, agree-1.1 to agree-3.11 for
       the judge, and the CI step agree sky130). Each gating figure in turn
       at 1.41 times or 10.1 degrees off misses alone and by name, and at
       1.39 times or 9.9 degrees agrees (agree-2.9, agree-2.10); the planted
       bug gbw_degree_band of ``tests/faults.test``, which judges GBW in the
       degrees band, must fail agree.test.
       The fault gbw_cc_doubled of ``signoff/ota_sky130.toml`` plants the
       doubled Cc and must make it print MISS GBW. The SG13G2 side waits for
       a sizing (ravgm:agreement:sg13g2).
   * - R3
     - Capacitance on n2 and n3 puts poles inside the local Miller loop, which
       can ring or oscillate while the first 0 dB crossing of the outer loop
       reads a large phase margin.
     - high
     - C2 and C3 are kept small (short M7 to M9, the pair at L = 0.5 um), and
       the outer loop is judged by gain margin, crossings and step overshoot
       as well as phase margin.
     - Rows gain_margin and overshoot (binding) and gm_load_range (stretch)
       after extraction. ``tests/benches.test`` cases ac-1.2 and ac-1.3 hold
       the crossing count on models with three crossings. The case held on
       this design: with output mirrors of ratio 12 the extracted OTA read
       68 degrees of phase margin at 50 pF and ff_cold_high but -0.7 dB of
       gain margin (-10.9 dB at sf), so the ratio is 10 (design iterations
       in ``doc/ota_sky130.md``). ``tests/nodal.test``: the plan's macromodel
       with A2 = A3 = 30 reads 89.9 degrees but has a right-half-plane pair
       and fails the Routh and local-loop rules, with A2 = A3 = 3 it passes
       at 70.3 degrees and 6.25 MHz (nodal-5.1, nodal-5.2, figures confirmed
       by ngspice ac and .pz in nodal-8.3 and nodal-8.6); a loop with three
       crossings fails on crossings while its first reads 110 degrees
       (nodal-5.3); a lightly damped pair whose three crossings lie between
       two points of the plain grid is found only with the grid's extra
       points near the root, against a fine ngspice sweep (nodal-12.1 to
       nodal-12.3, planted bug crossing_points_misplaced); the sizer's Routh
       rule fails an undecided result that carries a sign-change count of 0
       (``tests/size.test`` size-14.13, planted bug routh_undecided_count);
       the rules just past each limit and the worst case in both
       orders (nodal-6.1 to nodal-6.3); the 17 robustness cases
       (nodal-9.1 to nodal-9.3). The SKY130 schematic fails the robustness
       phase margin at 100 pF and the robustness damping at 50 pF at every
       corner that was run (``doc/model.md``).
       ``ravgm size`` judges every candidate by these rules at every
       sign-off corner with the wiring allowance, at 100 pF and 50 pF (C1),
       and refuses both kits: no candidate of its search, and none of the
       attempts of
       ``doc/size_study.tcl`` up to 521 uA, meets both the robust_pm and the
       robust_damping cases (``doc/ota_sky130.md``, Sizing with ravgm size).
       The most robust SKY130 sizing of the study is committed with its
       verdict (robust_damping 0.060 and robust_pm 52.3 degrees at worst),
       each failing rule stands in ``signoff/pending`` (C4), and its worst
       case simulated on the written schematic with the case's elements
       added agrees with the model without wiring on the gain margin and
       the crossings (``tclsh doc/robust_sim.tcl``, ``doc/ota_sky130.md``,
       Robustness case in simulation).
   * - R4
     - The output stage is class A, so it slews at its quiescent range into
       CL plus Cc, not at I5 / Cc.
     - medium
     - The prediction is min(I5 / Cc, B I_Mf5 / (CL + Cc)), with B the
       output mirror ratio.
     - Stretch rows slew_rise and slew_fall after extraction, with the
       prediction beside them in ``doc/ota_sky130.md``. Both stay unmet inside
       300 uA. ``tests/paper.test`` paper-1.5 gives each edge its own side's
       ratio. ``ravgm agree`` judges each edge against its own prediction and
       the slower edge by name, so a swapped or doubled edge misses
       (``tests/agree.test`` agree-2.4 to agree-2.8 and agree-4.4). The slew
       bench gives no figure where the output moved by more than 5 mV in the
       2 us before an edge or the end, so an oscillating follower fails the
       rows (``tests/benches.test`` slew-5.2 to slew-5.5 just inside and
       past the limit, slew-6.1 and slew-6.2 the SKY130 OTA without Cc at tt
       and sf, slew-6.3 the committed OTA unchanged within 0.1 percent). ``ravgm size`` searches the feedback tail current and lists,
       for every candidate, the slowest predicted edge beside the worst
       supply current (``designs/ota/sky130/sizing.md``, Candidates).
   * - R5
     - The IHP models do not scale past about 10 um per finger, and ngspice
       gives no warning.
     - medium
     - Every device is drawn and simulated in 5 um fingers with an integer
       finger count. Every gm/ID table is swept at the kit's finger width and
       records it, the lookup refuses a table of another width, and the kit
       refuses a finger wider than 10 um on SG13G2.
     - ``tests/gmid.test``: gmid-8.2 and gmid-8.3 hold each table's ID/W and
       gm/ID against a fresh operating point of eight fingers of 5 um at two
       bias points of every device at tt, within 5 percent, and gmid-8.5 and
       gmid-8.6 do the same at the largest VSB and at ss_hot_low and
       ff_cold_high (worst 2.2 percent, ``doc/gmid.md``);
       gmid-8.4 shows that the same comparison tells a single 100 um
       sg13_lv_pmos finger from the table; gmid-4.1 and gmid-4.2 refuse a
       single finger of 100 um and of 10.01 um on SG13G2; gmid-3.4 refuses a
       table swept at 2.5 um. ``layout.tcl`` stops on any device whose width
       is not 5 um times nf.
   * - R6
     - 90 dB at ss_hot_low conflicts with a short feedback pair.
     - medium
     - Stage 1 carries the gain with the input pair at L = 1 um and its
       mirror at L = 2 um, and the output mirrors give the feedback stage
       a gain of about 28 at tt.
     - Row dc_gain at ss_hot_low after extraction (``doc/ota_sky130.md``).
       ``ravgm size`` refuses A1 A2 (1 + A3) Af under 90 dB at ss_hot_low,
       naming the shortfall and the shares of M2 and Mo2 in the output
       conductances (``tests/size.test`` size-1.7, just past the limit), and
       reports every stage gain at every sign-off corner. Its A2 and A3
       of the SKY130 schematic agree with the op bench within 5 percent at
       tt, ss_hot_low and ff_cold_high, and its A0 agrees with the ac
       bench's within the 1.5 dB band of size-6.2, from 0.06 dB low at
       ss_hot_low to 1.27 dB high at ff_cold_high. The case stays a known
       miss on the gain margin (``doc/ota_sky130.md``, The sizer's model of
       the signed-off schematic).
   * - R7
     - At 1 nF the phase margin falls far below 45 degrees.
     - medium
     - None inside the current budget.
     - Stretch row pm_load_range, printed at 50 pF to 1 nF. No attempt is
       recorded yet.
   * - R8
     - SKY130 model loading makes CI slow on 2 cores.
     - medium
     - The combined library is used, every ngspice run has one thread, and
       the offset samples run at tt only.
     - ``.ci/run`` prints the time of each step and the number of sign-off
       simulations. ``doc/ci-time.md`` keeps the table.
   * - S1
     - With M7 in weak inversion and no other branch at n2, A2 is the ratio of
       two gm/ID values, near 1.
     - high
     - The sink Ms beside M7 takes most of M6's current. The schematic at tt
       gave A2 = 0.89 without Ms and 4.1 with it, in a run outside the
       repository.
     - Row stage2_gain (at least 3) of ``signoff/ota_sky130.toml`` at every
       corner after extraction.
   * - S2
     - With out at vdd/2 on the drain of Mf2, Mf2 leaves saturation. In the
       plan's topology the schematic put it in triode at every specified
       corner.
     - high
     - The feedback pair drives out through NMOS and PMOS mirrors of ratio 10,
       so the pair's drains sit at the gate voltage of the mirror diodes.
     - Row fb_pair_headroom, as R1, including ff at 125 C and 1.98 V.
   * - S3
     - The local Miller loop crosses at a higher frequency at light load. At
       10 pF and tt the extracted follower does not settle: the step bench
       finds out at 0.929 V before the step and a move of 25 mV for a
       10 mV step, while the ac bench reads 76.6 degrees and 68.9 dB of
       margin (``signoff sim signoff/ota_sky130.toml ac step --corner tt
       --at cload=10p --samples 0`` on commit 84f0ffc). The first
       signed-off block (commit c46df0c) read 0.979 V, -143 mV, 75.6
       degrees and 52.4 dB.
     - high
     - The OTA needs at least 50 pF on its output, the lower end of the
       specified load range. The read-out must state its load range and keep
       50 pF or more on the OTA.
     - Rows gain_margin and overshoot at 100 pF, gm_load_range from 50 pF.
       The read-out's own step and loop-gain benches are not written yet
       (ravgm:release2:rtd_bridge_sky130, ravgm:release2:rtd_bridge_sg13g2).
   * - S4
     - The sweep writes no table at ss, -40 C, the crossing that sets the
       feedback headroom, so the sizer would judge headroom from a 125 C
       table.
     - medium
     - The sweep must write tables at every process and temperature that the
       headroom check names, and the sizer must stop when one is missing.
     - The sweep writes tables at ss, -40 C (ss_cold_low) and ff, 125 C
       (ff_hot_high) beside the sign-off corners on both kits, and
       ``tests/gmid.test`` cases gmid-6.sky130 and gmid-6.sg13g2 hold every
       table of each kit committed with its corner's temperature and supply.
       The lookup stops with the table's name when one is missing
       (gmid-3.7). ``ravgm size`` loads every table of every point before it
       sizes, and stops with the missing table's name and writes nothing
       (``tests/size.test`` size-4.3).
   * - A1
     - On SG13G2, n2 is the drain of the sink Ms and the gate of the feedback
       pair, and the diode M7 moves it by more than the room between the
       headroom of Ms at ff, 125 C and that of Mf5 at ss, -40 C, 1.08 V.
     - high
     - The sizer checks both limits on the same candidate, longer diodes
       narrow n2's spread, and the op bench prints ``sink_mv``, held by a row
       at both temperatures.
     - The tables of both crossings exist (S4). ``ravgm size`` holds the
       headroom of Ms at ff, 125 C with both supplies (n2_low) and that of
       Mf5 at ss, -40 C, low supply (n2_high) on the same candidate
       (``tests/size.test`` size-1.4 and size-1.5, each just past its limit,
       the worse of two points in both orders, and a failing Mf5 at the high
       supply left to the headroom rule). The SG13G2 sizing without the
       cascode fails n2_high (``doc/ota_sg13g2.md``). The op bench prints
       ``sink_mv``, the drain voltage of Ms, and the rows sink_headroom_cold
       (at least 110 mV at -40 C) and sink_headroom_hot (at least 145 mV at
       125 C) of ``signoff/ota_sky130.toml`` hold it after extraction at
       every process corner and both supply ends. Each limit is the largest
       VDSsat of Ms on the schematic at that temperature plus 50 mV. The
       extracted SKY130 block keeps at least 658.8 mV and 554.7 mV
       (``signoff sim signoff/ota_sky130.toml op`` on commit 84f0ffc).
       SG13G2 has no sign-off configuration yet, so its rows are not
       written.
   * - A2
     - A fault in the GBW equation stops the sizer, so the agreement test
       never sees it and never names GBW.
     - high
     - The agreement test reads the committed sizing and netlist and never
       sizes again, and the fault has no build step that sizes.
     - The fault gbw_cc_doubled of ``signoff/ota_sky130.toml`` has no build
       step, and its command ``make agree KIT=sky130`` netlists the committed
       schematic and reads the committed sizing, so the patched equation
       reaches the judge. Under the patch the predicted GBW is 3.92 MHz
       against 7.67 MHz simulated, a ratio of 1.96, and only GBW misses
       (``make agree KIT=sky130`` on a copy of commit 07b0a56 with
       ``tests/faults/gbw_cc_doubled.patch`` applied). The clean copy passes
       (``tests/agree.test`` agree-4.1). On SG13G2 the fault waits for the
       kit's configuration (ota_sg13g2:faults).
   * - A3
     - A pole-zero analysis of the transistor netlist returns extra poles,
       stops at its iteration limit and changes with one bias node, so it
       cannot judge the nodal model.
     - high
     - The nodal model gains d1 and pbias, its roots are held against .pz on
       linear macromodels only, and on the transistor netlist its loop gain
       is held against the ac bench point by point.
     - The nodal model has d1, pbias, tail, ftail and ibias as nodes and
       puts the pbias pole at 7.48 MHz with its zero at 7.45 MHz at tt
       (``bin/ravgm analyse`` on the signed-off schematic, commit 84f0ffc).
       Its roots are held against .pz only on linear macromodels, with any .pz
       warning failing the run (``tests/nodal.test`` nodal-8.1 to nodal-8.7,
       ``tests/pz.test``). On the SKY130 schematic its loop gain is held
       against the ac bench at 10 points a decade from GBW / 100 to 10 GBW
       at tt (``tests/block.test`` block-1.1 and block-1.2). The agreement
       test holds the sizer's own model, built from the tables, against the ac
       bench of the written schematic at 31 points from GBW / 100 to 10 GBW,
       within 1.4 times and 10 degrees (``tests/agree.test`` agree-3.1 to
       agree-3.3 for the judge, agree-4.1 on the committed sizing). It uses no
       .pz of the transistor netlist.
   * - A4
     - Each microampere of the feedback tail costs 7.5 uA of supply, and the
       SG13G2 bias mirrors spread with VDS.
     - medium
     - The budget uses 7.5 uA per microampere of Mf5, and the sizer takes the
       supply current from the tables at every corner and crossing.
     - Row supply_current of ``signoff/ota_sky130.toml`` after extraction.
       ``ravgm size`` takes the supply current from the tables at every point,
       every source at its own VDS, and refuses above 300 uA
       (``tests/size.test`` size-1.6, just past the limit and the worse of two
       points in both orders). On the SKY130 schematic it agrees with the op
       bench within 3 percent at eleven points (size-6.1). The SG13G2 block is
       not built (ota_sg13g2:spec:supply_current); its best sizing is over
       300 uA at ff, 125 C (``doc/ota_sg13g2.md``).
   * - A5
     - On SG13G2 the amplifier as built reaches 78 to 86 dB at ss_hot_low,
       short of 90 dB.
     - high
     - An NMOS cascode Mo2c on the output mirror Mo2 with a stacked bias
       branch.
     - ``ravgm size`` without the cascode refuses SG13G2 on dc_gain at
       ss_hot_low and names the shortfall and the stage that carries it
       (``doc/ota_sg13g2.md``, ``designs/ota/sg13g2/sizing.md``). The cascode is
       not built yet, nor is it an option of the sizer (ota_sg13g2:spec:dc_gain).
   * - B1
     - At the high MIM corner no Cc meets both the cc row and the phase margin
       at ff_cold_high on SG13G2.
     - high
     - The Cc window uses each corner's own capacitor corner and the extracted
       wiring.
     - ``ravgm size`` reads the drawn Cc at each sign-off corner's capacitor
       corner, with factors in the kit files that agree with a fresh ngspice
       run of each kit's MIM capacitor (``tests/size.test`` size-5.2), and
       refuses a window open by less than 10 percent (size-2.1 to size-2.4).
       The extracted wiring and the case in which the window closes only when
       the capacitor corners are counted are not written yet
       (ota_sg13g2:spec:cc, ota_sg13g2:spec:phase_margin).
   * - B2
     - The local Miller loop keeps no gain margin for layout, and the follower
       oscillates at 50 pF with a little wiring.
     - high
     - A2 and A3 stay at 3 to 4, the robustness cases carry the wiring
       allowance, and each block holds one 0 dB crossing and 20 percent
       overshoot at 50 pF after extraction.
     - The nodal model takes a wiring allowance per node and a coupling
       between nodes, which the robustness cases scale with the node
       (``doc/model.md``); A2 and A3 are scaled by the gm of M6 and M8
       (``tests/nodal.test`` nodal-9.1 and nodal-9.2), and each of the 17
       cases is held element by element against its scales, with every gds
       and every other element unchanged (nodal-10.1 to nodal-11.17, and the
       planted bugs robust_scales_one and robust_gds_scaled of
       ``tests/faults.test``). ``ravgm size`` adds
       the allowance of ``designs/ota/spec.tcl`` (41 fF on n2 and n3 and 14 fF
       between them) before it judges the robustness cases, and picks A2 and
       A3 inside 3 to 4. The 50 pF rows are not written yet
       (ota_sg13g2:spec:gain_margin, ota_sg13g2:spec:overshoot).
   * - B3
     - The study's sizing uses fingers narrower than 5 um, whose ID/W a 5 um
       table misses by more than 5 percent, and an L beyond the model's range.
     - high
     - The kit file lists the finger widths that the sizer may use, each with
       its own table and R5 test, and the model's length range.
     - The kit files list one finger width, 5 um, and the R5 tests cover it
       (see R5). The narrow widths, their tables and the length range are not
       written yet; they come with the SG13G2 sizing (ota_sg13g2:spec).
   * - B4
     - With Mo2 cascoded, the paper's A0 with Rf = ro(Mo2) in parallel with
       ro(Mo4) is ten times low, and B differs between the two sides.
     - medium
     - Rf uses the cascoded output conductance, and gf and the slew use each
       side's ratio.
     - ``tests/paper.test`` paper-3.2: a cascode of 1 mS on a Mo2 of 92 uS
       lifts the paper's A0 by 19.0 dB, the step from 78.1 to 97.1 dB, and
       paper-1.5 gives each edge its own side's ratio in both orders. The
       SG13G2 block is not built (ota_sg13g2:spec:dc_gain).
   * - B5
     - The supply current reaches 303 uA at ff, 125 C, 1.32 V on SG13G2.
     - medium
     - The bias mirrors that feed the output get the VDS of their diode, or a
       cascode, and the crossing is held as a row.
     - Not built yet (ota_sg13g2:spec:supply_current).
   * - C1
     - The robustness cases at 100 pF pass a design that rings at 50 pF,
       because the local loop crosses higher as the load halves.
     - high
     - The 17 cases run at the spec's load and again at the least load of
       its range (50 pF), with the same limits.
     - ``ravgm::nodal::robustness`` takes the load (``tests/nodal.test``
       nodal-9.6 and nodal-9.7), and a linear macromodel passes every
       robustness rule at 100 pF and fails robust_damping at 50 pF
       (nodal-9.8). ``ravgm size`` gives a verdict of each robustness rule at
       both loads, and a case that passes at 100 pF and fails at 50 pF fails
       at 50 pF only (``tests/size.test`` size-11.1). Every load of the rules
       and of the report comes from the spec file (size-11.2, size-11.4).
       ``ravgm analyse`` prints the verdicts at both loads (nodal-9.4); the
       signed-off schematic fails robust_damping at 50 pF (0.16 to 0.22 at
       tt, ss_hot_low and ff_cold_high), where the first signed-off block
       also failed robust_gm and robust_crossings (``bin/ravgm analyse`` on
       the files of ``doc/model_accuracy.tcl``, commit 84f0ffc,
       ``doc/model.md``).
   * - C2
     - The table-built model reads the margins high by more than the
       sizer's best candidate passes by.
     - high
     - The tables carry every transcapacitance that ``ravgm opmodel`` uses,
       and a test holds the table-built model of the committed sizing against
       the opmodel-built one at tt within 1 degree and 0.5 dB.
     - The tables hold every transcapacitance of the kit file's optrans
       entries (dg, ds, sg, sd and ss as cdg_w, cds_w, csg_w, csd_w and
       css_w, ``doc/gmid.md``), and the sizer fills the nodal model with
       all five. ``tests/tables.test`` tables-4.2 holds the table-built model
       of the committed sizing against the opmodel-built one of its xschem
       netlist at tt and 100 pF within 1 degree, 0.5 dB and 0.05 of damping
       (66.51 against 66.69 degrees, 15.10 against 15.59 dB, 0.814 against
       0.813 on the sizing of commit d9da90f), with the band checked just
       inside and past each limit in both orders. At 50 pF the gain margin
       misses by 0.66 dB, because the tables give each finger its own
       junctions (known miss tables-4.3). A missing
       or garbled transcapacitance column stops ``ravgm size`` with the
       table's path (tables-2.1 to tables-2.4), and the planted bug
       transcap_one_finger of ``tests/faults.test`` must fail tables.test.
   * - C3
     - A PTAT bias law wins nothing at the supply limit, because the GBW and
       supply rows both bind at 125 C, and it was judged with an ideal
       source.
     - medium
     - The law is dropped with the bias suggestion of B1. The bias stays a
       fixed ibias.
     - This record. No PTAT bias is built, so no test covers one. The
       SKY130 datasheet (``doc/ota_sky130.md``, Why no candidate meets the
       robustness cases) gives why neither a bias law nor a bias of stage 1
       alone helps, and its cost analysis of the local loop assumes the fixed
       ibias of ``designs/ota/spec.tcl``.
   * - C4
     - A written refused sizing hides a rule that gets worse at another
       point, and the headroom check clamps a point outside the table.
     - medium
     - Every rule gets a verdict at every point (and load), kept in
       sizing.tcl with its figure. CI judges the committed choice again and
       fails on a verdict that is new or worse. Each device is read at its
       own VDS and VSB, and a point off the tables fails.
     - ``ravgm size`` ranks by shortfall, never by supply, and writes the
       closest candidate that meets every binding row and DC rule with its
       verdict (``tests/size.test`` size-8.1 to size-8.5, size-9.1 to
       size-9.3). Each verdict of a sign-off corner is held just past its
       limit on both sides and the load-range rows with the failing load in
       both orders (size-14.1 to size-14.11), and the ranking and the
       search's picks with unequal values in both orders (size-15.1 to
       size-15.11). The planted bugs gbw_limit_ignored, crossings_two_pass,
       load_range_greater and better_inverted of ``tests/faults.test`` must
       each fail ``tests/size.test``. ``ravgm size --choice`` compares each verdict with the
       file's and fails on one that is new, worse or no longer judged
       (size-10.1 to size-10.7), and ``make size-check`` runs it in
       ``.ci/run`` on the committed SKY130 sizing. A point below the tables'
       VDS fails headroom and names the device and the voltage (size-4.7);
       the tables now reach VDS of 0.1 V and VSB of 1.2 V (0.8 V on SG13G2,
       ``doc/gmid.md``), so the committed sizing has no point off the grid.
       At ff, 125 C, 1.62 V, the case of the finding, Mf1 is read at its own
       VSD and the least spare there is that of Mo3 (59 mV on the sizing of
       commit d9da90f, ``designs/ota/sky130/sizing.md``). Every failing rule of each kit's
       sizer stands in ``signoff/pending`` as ravgm:size:KIT:RULE with its
       points and worst figure, held to the reports by size-13.1 to
       size-13.3.
   * - C5
     - The wider search does not fit CI.
     - medium
     - CI never searches. ``ravgm size --choice`` judges one candidate in
       seconds, and the search runs outside CI.
     - ``make size-check`` judges the committed SKY130 choice in 9 s on
       one core (``doc/size.md``). On commit 58067ef the search took 227 s
       on SKY130 and 160 s on SG13G2, and it is not run in CI. The wider search of the local loop
       (13,824 candidates on SKY130) runs outside CI in worker processes that
       each take a fixed share of the grid (candidate index modulo the
       worker count), started by ``make size KIT=sky130 JOBS=N``, and a merge
       ranks every part as one worker would (``doc/size.md``). ``tests/search.test``
       holds the shares (every candidate judged exactly once by two workers,
       in both orders of finishing), the merged report against one worker's,
       the stage counts adding up to the candidate count, and a missing or
       garbled part, with the planted bugs merge_unsorted and share_overlap
       of ``tests/faults.test``. It judges about 0.13 candidates per
       core-second, so the whole SKY130 grid takes 8 to 9 core-hours and has
       not been run.
   * - C6
     - The damping figure takes the closed-loop pair nearest the imaginary
       axis, which on the first signed-off schematic (commit c46df0c) at tt
       reads 0.96 while the local loop's pair has 0.47.
     - high
     - The damping is the least damping of every complex pair of the
       follower's closed-loop poles.
     - ``tests/nodal.test`` nodal-4.3: two pairs in both orders of their
       real parts, the lightly damped one farther from the axis, read the
       lighter one's damping; nodal-8.7 holds the figure against the least
       damping of the ngspice .pz poles. The first signed-off schematic read
       0.47 at tt and 100 pF, and the present one reads 0.82 there and 0.47
       at 50 pF (``bin/ravgm analyse`` on commit 84f0ffc,
       ``doc/model.md``).
   * - C7
     - The plan put C2 and C3 at 0.3 to 0.5 pF and aimed at the n2 and n3
       poles, while the operating point of the first signed-off schematic
       (commit c46df0c) at tt gave 139 fF on n2 and 78 fF on n3, and the
       lowest pole inside the local loop was fc at 77 MHz (596 fF of Mo3
       and Mo4).
     - medium
     - The plan's table of node capacitances and poles. The sizer's report
       gives every node inside the loop (n2, n3, fa, fb, fc) with its
       capacitance and own pole at tt and both extreme corners.
     - ``ravgm size`` reports n2, n3, fa, fb and fc with capacitance,
       conductance and own pole at every sign-off corner and marks the lowest
       (``designs/ota/sky130/sizing.md``, section "Nodes of the local loop",
       made by ``ravgm size --choice`` on commit d9da90f). On the committed
       sizing the lowest is n2 at 114 MHz at tt, because its wiring
       allowance is counted. ``tests/size.test`` size-17.1 holds the table
       at tt and both extreme corners, size-17.2 the mark of the lowest pole
       in both orders and a node with no capacitance, and size-17.3 the
       sizer's node totals on the signed-off netlist against a sum over
       ``ravgm opmodel``'s values within a factor of 1.4 (104, 44, 123, 45
       and 190 fF at tt on the present netlist, n2 lowest at 172 MHz,
       ``ravgm opmodel`` on commit 84f0ffc). The sizer reads n3 1.59 times
       high there, which size-17.3 keeps as a known miss. The planted bug
       nodes_pole_doubled of ``tests/faults.test`` must fail size.test.
   * - D1
     - A bridge hung from VB to ground puts the OTA's inputs near 0.13 V,
       which cuts off the NMOS input pair's tail.
     - high
     - The bridge hangs between VBL and VBH, with its common mode inside the
       OTA's input range, and the sizer holds stage 1's headroom.
     - Not built yet (rtd_sky130:*, ravgm:release2:rtd_bridge_sky130). The
       read-out's op bench rows tail1_mv and pair1_mv and a sizer case with
       a grounded bridge come with the read-out.
   * - D2
     - The gain resistors' own capacitance puts a pole inside the read-out's
       loop, and with R2 as 20 segments the loop oscillates.
     - high
     - A capacitive divider matched to the resistive one, and every resistor
       a segmented RC line in the sizer's model of the loop.
     - Not built yet (rtd_sky130:*). The ac and step rows at both loads
       after extraction and a test of the loop model against an ac run of
       the segmented resistors come with the read-out.
   * - D3
     - A probe at out breaks no feedback path inside the read-out, so the
       gain margin row passes on any block.
     - medium
     - A sense pin at the end of R2, with the probe between out and sense.
     - Not built yet (rtd_sky130:*). LVS of the sense pin and an ac bench
       run on a read-out with a known unstable loop come with the read-out.
   * - D4
     - The output noise from 0.1 Hz to 1 kHz is about 67 mK against the
       50 mK stretch row, and the resistor model has no flicker term.
     - low
     - VB up to 0.3 V within 0.25 mW of self-heating, and the row stated as
       near its limit.
     - Not built yet (rtd_sky130:*). The noise bench and the read-out's
       datasheet come with the read-out.
   * - D5
     - 0.05 percent of the span is not 0.1 C at both ends of the range, and
       the fit was not named.
     - low
     - The inl limit in percent of the span only, against the
       least-squares line over the 21 points.
     - Not built yet (ravgm:release2:linearity). The linearity bench's fit
       script and its tests come with the read-out.
   * - E1
     - With the plan's wiring allowance on n2 and n3 the SG13G2 study's
       gain margin at ff_cold_high falls from 7.6 to 5.8 dB, and at 50 pF
       four processes cross 0 dB three times.
     - high
     - The SG13G2 sizing is judged with the wiring allowance, coupling
       included, with a narrower feedback pair and a smaller fc mirror.
     - Not built yet (ota_sg13g2:spec:gain_margin*, ravgm:size:sg13g2:*).
   * - E2
     - The sink side's ratio of 7.5 caps the falling slew of the SG13G2
       study at 1.46 to 1.53 V/us, worst at sf.
     - low
     - Each edge is predicted from its own side's ratio at every corner,
       and the pending row names the worst corner.
     - Not built yet (ravgm:agreement:sg13g2, ravgm:size:sg13g2:*).
   * - F1
     - At 50 pF the follower did not settle in 5 of 30 mismatch samples
       at ss_hot_low, its local Miller loop at 4.6 degrees.
     - high
     - Two-finger 0.35 um feedback pair, shorter Mo3, Mo4, smaller
       stage 1.
     - Rows settle_50p, local_margin_50p (``signoff/ota_sky130.toml``),
       ``tests/local_loop.test``.
   * - F2
     - Below about 0.66 V the datasheet's input range at ss, -40 C,
       1.62 V held at DC only: M5 leaves saturation, and GBW and slew
       collapse.
     - medium
     - The datasheet states that level and its cause.
     - Crossing runs (tail1_mv); no row sets an input level.
