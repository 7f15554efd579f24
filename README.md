# ravgm

ravgm sizes a three-stage CMOS OTA with a differential feedback stage and one small Miller capacitor, after the reference paper "Design of frequency compensation for a three-stage CMOS OTA, applicable to temperature measurement by RTD" (title translated from Persian). The OTA is drawn on SKY130 and SG13G2, laid out in Magic and judged after extraction by `signoff`.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the SKY130 OTA's layout (build/gds), rebuilds the gm/ID tables into build/gmid and runs `signoff run signoff/ota_sky130.toml` |
| `make test` | runs the tests (`tclsh tests/all.tcl`) |
| `make netlists` | netlists each kit's committed schematics with xschem into build/xschem/KIT |
| `make agree KIT=sky130` | holds the predictions of the kit's committed sizing against the ac, op and slew benches of its schematic at tt |

Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` runs the tests, judges the committed sizings again (`make size-check`), netlists the schematics, runs the agreement test on SKY130, rebuilds the gm/ID tables, builds the layout and runs sign-off, and prints the time of each step.

## The sizing tool

`bin/ravgm` is plain Tcl 8.6, and its package (lib/ravgm) loads in tclsh, xschem and Magic. So far it sweeps the gm/ID tables and the mismatch data of both kits, looks up a point in them, sizes the OTA from its specification, reads the small-signal values of an OTA netlist and judges them with the reference paper's equations and the nodal model, draws a sizing as xschem schematics and holds its predictions against simulation:

    make -j tables                                   # remakes data/gmid/KIT/DEVICE_CORNER.tsv
    bin/ravgm sweep --kit sg13g2 --corner tt          # the tables of one corner
    bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt --l 1 --gm_id 15
    bin/ravgm sweep --kit sky130 --mismatch            # remakes data/mismatch/sky130.tsv (AVT of each device)
    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl   # sizing.tcl and sizing.md in designs/ota/sky130
    bin/ravgm size --kit sky130 --spec designs/ota/spec.tcl \
        --choice designs/ota/sky130/sizing.tcl --out build/size/sky130   # the committed choice judged again
    bin/ravgm kit --kit sky130                        # devices, corners, supply and finger width
    bin/ravgm opmodel --kit sky130 --netlist designs/ota/sky130/ota.spice \
        --cells designs/ota/sky130/ota_cc.spice --corner tt --out build/ota_tt.tcl
    bin/ravgm analyse build/ota_tt.tcl                 # paper and nodal figures, roots, Routh array, rules
    bin/ravgm write --kit sky130                      # ota.sch, ota.sym, ota_cc.sch, ota_cc.sym and xschemrc from designs/ota/sky130/sizing.tcl
    bin/ravgm netlist --kit sky130                    # xschem netlist of designs/ota/sky130/ota.sch in build/xschem/sky130
    bin/ravgm write --kit sky130 --benches; make benches   # testbench schematics in designs/ota/sky130/benches, netlists in build/benches/sky130
    bin/ravgm agree --kit sky130                      # predictions of the sizing against the schematic's benches at tt

The kit files (kits/sky130.tcl, kits/sg13g2.tcl) hold the model loading, devices, corners, sweep grid, finger width and the rules that form each small-signal value. doc/gmid.md describes the tables, the lookup, the mismatch data and their accuracy, doc/model.md the paper's equations, the nodal model, its rules and its accuracy, and doc/size.md the sizer. `ravgm size` exits with 3 when no sizing meets every rule, after it has written its report with each failing rule, and still writes sizing.tcl with its verdict where the closest candidate meets every binding row and DC rule. With `--choice` it judges one candidate again and exits with 4 when a rule at a point is new or worse than in the file. `make size-check` does that for every committed sizing, and CI runs it. The SKY130 sizing is refused on the robustness rules (doc/ota_sky130.md), and each failing rule of each kit's sizer stands in signoff/pending.

`ravgm write` draws the committed sizing as xschem schematics with the kit's own device symbols, every device with its finger count (nf on SKY130, ng on SG13G2), and the Miller capacitor as its own cell, a square MIM capacitor of the sizing's Cc. The files say which command made them. The schematic also says, on the sheet and in its netlist, whether `ravgm size` refused the sizing and which netlist sign-off judges, and the sizing file says the same in its header. Today the written SKY130 schematic is the sizer's refused closest candidate, and the signed-off block is the hand-sized designs/ota/sky130/ota.spice. To open the written views, start xschem in their folder, where it reads the xschemrc beside them, or give that file from the project's root:

    xschem --rcfile designs/ota/sky130/xschemrc designs/ota/sky130/ota.sch

A failed `ravgm netlist` leaves no netlist behind, and a missing view stops `make netlists` with its name. `ravgm agree` recomputes the predictions of the committed sizing from the tables with the paper's equations and the nodal model, without sizing again, runs the ac, op and slew benches on the schematic's netlist at tt, and judges each figure on its own: A0 and GBW from the paper's forms within a factor of 1.4, the nodal model's effective P2 within 1.4, its loop gain at 31 points from GBW / 100 to 10 GBW within 1.4 times and 10 degrees, its phase margin within 10 degrees, the supply current within 1.4, and each slew edge within 1.4 of its own prediction, with the predicted slower edge the simulated one. The slew bench gives no figure where the follower is not settled before an edge. The schematic has no wiring, so the predictions leave out the sizer's wiring allowance. The paper's P2, Z and slew equation are printed with their ratios as known misses and do not gate. A figure that misses or is missing prints MISS or MISSING with its name, and the command exits with 1. The fault gbw_cc_doubled of signoff/ota_sky130.toml doubles Cc in the paper's GBW equation and must make it print MISS GBW.

## Tests

`make test` runs every file of tests/ in its own tclsh and prints the sum of passed and failed tests. A skipped test counts as failed. tests/helpers.tcl gives the time limits once: every tool that a test runs (ngspice, ravgm, make, xschem, Magic) is stopped after 300 s, and every test file after 1200 s. A run stopped at its limit fails and names the tool or the file.

A known miss is a test that fails today for a recorded reason. It runs with the others, prints its current failure and is listed at the end with its owner, ravgm where the tool falls short and ngspice where ngspice stops first (its pole-zero search at its iteration limit). A known miss that passes, or fails for another reason, fails the suite, so that the list stays current.

tests/faults.test applies each planted bug of tests/faults to a copy of the tool and runs the test file that must catch it. The bug list is fixed, and a planted bug that its file lets pass fails the suite.

## Tools

You need these on the PATH: `ngspice`, `magic`, `netgen`, `klayout`, `xschem`, `tclsh` (Tcl 8.6) and `signoff`, the project's sign-off command. `PDK_ROOT` must point at the folder that holds sky130A. A missing tool stops `make` with its name.

## Devices on SKY130

The OTA uses sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_lvt, every one drawn in fingers of 5 um. The core pfet_01v8 needs a source-gate voltage near 1 V even in weak inversion. The feedback pair sits with its gates one NMOS gate-source voltage above ground, so with pfet_01v8 its tail current source would be cut off at the low supply. The pair is therefore pfet_01v8_lvt. The PMOS mirror of the output stage is pfet_01v8_lvt too, because its output side carries about 100 uA, and a pfet_01v8 carrying that current in weak inversion would load its mirror node with several times the gate capacitance. Every other PMOS is pfet_01v8.

## Layout of the repository

| folder | contents |
| --- | --- |
| bin, lib/ravgm | the ravgm command and its Tcl package |
| kits | the data of each kit |
| data/gmid | the gm/ID tables, made by `make tables` |
| data/mismatch | the AVT of each device, made by `make mismatch` |
| designs/ota/spec.tcl | the specification's rows and the fixed choices that `ravgm size` reads |
| designs/ota/sky130 | the signed-off OTA netlist (ota.spice), its Miller capacitor cell (ota_cc.spice), the first sizing script, the Magic layout script, the sizing and report of `ravgm size` and the schematics that `ravgm write` made of that sizing |
| designs/ota/sg13g2 | the report of `ravgm size` |
| designs/ota/benches | the ngspice testbenches that signoff runs, and local_loop.tcl, which cuts the local Miller loop at the n1 end of Cc and reads its margin with a Tian probe |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tcltest suites, their own inputs (tests/cases) and planted faults (tests/faults) |
| doc | datasheet with its plots (doc/img, drawn by doc/plotdata.tcl and doc/plots.py), gm/ID tables, nodal model, design review table, crossing runs and CI time |
