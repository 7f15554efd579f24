# gm/ID tables

ravgm sizes every device from tables of its kit's transistors, swept with ngspice at each corner and temperature that sizing and the headroom checks need. Each table holds one device at one corner, as a single finger of the kit's finger width of 5 um, and answers lookups in tclsh, xschem and Magic.

## Devices and grid

| kit | device | lengths (um) | VGS (V) | VDS (V) | VSB (V) |
| --- | --- | --- | --- | --- | --- |
| sky130 | nfet_01v8, pfet_01v8 | 0.15 0.25 0.35 0.5 0.7 1 1.5 2 4 8 | 0 to 2.0 in 25 mV | 0.1 0.2 0.5 0.9 2.0 | 0 0.6 1.2 |
| sky130 | pfet_01v8_lvt | 0.35 0.5 0.7 1 1.5 2 4 8 | 0 to 2.0 in 25 mV | 0.1 0.2 0.5 0.9 2.0 | 0 0.6 1.2 |
| sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 0.13 0.25 0.35 0.5 0.7 1 1.5 2 4 8 | 0 to 1.35 in 25 mV | 0.1 0.15 0.35 0.6 1.35 | 0 0.4 0.8 |

Voltages are magnitudes, so you read a PMOS table with positive VGS, VDS and VSB. The shortest length of each device is the smallest that its kit allows. A SKY130 finger has drain and source areas of 0.29 um times its width, as the kit's xschem symbols give them. An SG13G2 finger takes the areas that the kit's subcircuit works out.

| corner | process | SKY130 | SG13G2 | used for |
| --- | --- | --- | --- | --- |
| tt | tt | 27 C, 1.8 V | 27 C, 1.2 V | sizing |
| ss_hot_low | ss | 125 C, 1.62 V | 125 C, 1.08 V | sign-off corner |
| ff_cold_high | ff | -40 C, 1.98 V | -40 C, 1.32 V | sign-off corner |
| sf, fs | sf, fs | 27 C, 1.8 V | 27 C, 1.2 V | sign-off corners |
| ss_cold_low | ss | -40 C, 1.62 V | -40 C, 1.08 V | headroom of the feedback tail Mf5 |
| ff_hot_high | ff | 125 C, 1.98 V | 125 C, 1.32 V | headroom of the stage 2 sink Ms |

The supply of a corner is recorded in the table's header. It does not change the table, because VGS and VDS reach past the highest supply at every corner.

The sizer reads every device at its own VDS and VSB, and a point outside the grid is an error there as it is in a lookup. The grid therefore reaches every device of the OTA at every corner and crossing. VDS starts at 0.1 V. On SKY130 that is about the least VDS that keeps VDSsat plus the 50 mV headroom margin, because BSIM4 gives a VDSsat of 26 to 53 mV in weak inversion. On SG13G2 it lies below any such VDS, because PSP gives a VDSsat of at least 79 mV, so a device that falls below the table fails headroom anyway. VSB reaches past that of the feedback pair, whose bulk is at vdd and whose VSB is largest at ff_hot_high (1.07 V on SKY130 and 0.60 V on SG13G2).

## Columns

| column | unit | content |
| --- | --- | --- |
| l, vgs, vds, vsb | um, V | the grid point |
| gm_id | 1/V | gm / ID |
| id_w | uA/um | ID per um of width |
| gm_gds | V/V | intrinsic gain gm / gds |
| ft | GHz | gm / (2 pi Cgg) |
| cgg_w | fF/um | gate capacitance, intrinsic and overlap |
| cgs_w, cgd_w | fF/um | gate-source and gate-drain capacitance, intrinsic and overlap |
| cdd_w | fF/um | drain capacitance, intrinsic, gate-drain overlap and drain junction |
| vdsat | V | the model's saturation voltage (vdsat of BSIM4, vdss of PSP) |
| vth | V | the model's threshold voltage |
| gmbs_id | 1/V | body transconductance over the drain current, gmbs / ID |
| csb_w | fF/um | source-bulk capacitance, intrinsic and source junction |
| cdg_w | fF/um | transcapacitance from the gate voltage into the drain, beyond Cgd |
| cds_w | fF/um | transcapacitance from the source voltage into the drain |
| csg_w | fF/um | transcapacitance from the gate voltage into the source, beyond Cgs |
| csd_w | fF/um | transcapacitance from the drain voltage into the source |
| css_w | fF/um | the source's own dQs/dVs, beyond Cgs and Csb |

The kit file states how each capacitance is formed from the model's operating-point figures, because BSIM4 (SKY130) and PSP (SG13G2) report them with different signs and split the overlap terms differently. gmbs_id, csb_w and the five transcapacitances are formed from the same sums as the kit's `opmodel` and `optrans` entries (`gmbs`, `csb`, `dg`, `ds`, `sg`, `sd` and `ss`), so the tables give the sizer's nodal model every figure that `ravgm opmodel` reads from a netlist. A transcapacitance is the part of a drain or source row of the charge matrix that the two-terminal capacitances leave out, and the sizer scales each column by the device's width. Cdg/W is negative wherever the device conducts. In saturation it grows with L and exceeds Cgd/W (at gm/ID = 10 /V and L = 1 um it is 7 times Cgd/W on nfet_01v8 and 4 times on sg13_lv_nmos). Cds/W and Csg/W are positive and Css/W negative in saturation. Csd/W is small there, because the source's charge depends little on the drain voltage.

## Making the tables

You rebuild every table with `make -j tables`, which runs one ngspice deck per device and corner, so that make's job count shares the cores. One deck holds every length of its device, and the models load once for the whole table. The same sweep runs by hand with

    bin/ravgm sweep --kit sky130 --device nfet_01v8 --corner ss_cold_low

where `--device` and `--corner` may be left out to sweep the whole kit. Each run works in build/sweep/KIT/DEVICE_CORNER, which holds the deck, the .spiceinit, the log and the raw data, and which is emptied before the run starts. The old table is deleted first, and the new one is written to a scratch file and renamed, so a failed run leaves no table. `--out FOLDER` writes the tables elsewhere. It is left out of the command that the header records, so that a table rebuilt elsewhere equals the committed one.

`make gmid-rebuild` builds all 35 tables into build/gmid, and sign-off holds them equal to the committed ones (the rebuilt check of signoff/ota_sky130.toml, which covers both kits). In the CI run of commit 4d18f07 on two cores this took 41 s (doc/ci-time.md).

## Looking up

In Tcl, inside tclsh, xschem or Magic:

    lappend auto_path /path/to/ravgm/lib
    package require ravgm
    set nfet [ravgm::table sky130 nfet_01v8 tt]
    ravgm::lookup $nfet id_w l 1 gm_id 15

The answer is 1.549 uA/um. The known values are given by name: `l` in um, `vds` and `vsb` in V, and exactly one of `vgs`, `gm_id` and `id_w` (in uA/um). VDS defaults to half the kit's nominal supply and VSB to 0. The quantity `all` returns a dict of every column and the VGS of the point. From the shell:

    bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt --l 1 --gm_id 15

prints each quantity as `name = number`. `--vgs` and `--id_w` take the place of `--gm_id` in the same way.

Between grid points the lookup interpolates along VDS, VSB and VGS in straight lines. Across lengths it blends ID/W times L and fT times L squared, which are nearly flat in L at a fixed gm/ID, and the other columns as they are. A point outside the table is an error that names the axis and its range. Nothing is extrapolated.

A gm/ID lookup takes the crossing nearest strong inversion, because gm/ID falls again in deep weak inversion. The SKY130 PMOS curves also have a second hump in moderate inversion (pfet_01v8 at L = 1 um, VDS = 0.2 V and ff_cold_high dips to 20.8 /V and rises to 21.4 /V before it falls for good). Below the hump's top you get the point after the hump. Above it you get the only crossing, before the hump. Where the grid points around your point fall on different sides of a hump, the lookup refuses to blend them, and you should move L, VDS or VSB onto the grid or choose another gm/ID.

ID/W rises with VGS along every curve of the tables but one, even in the leakage where gm/ID turns negative. An ID/W lookup interpolates VGS on the logarithm of ID/W, because ID grows exponentially with VGS in weak inversion and a straight line would put VGS off by up to several mV between 25 mV grid points. Between lengths it holds ID/W times L, as the blend assumes, so each of the two lengths is read at its own ID/W and the answer returns the ID/W you gave. Note that a VGS lookup still interpolates ID/W along a straight line. A round trip from VGS through ID/W and back therefore agrees within 1 mV at gm/ID of 10 /V and below, and can be off by about 2 mV in weak inversion.

The lookup refuses a table whose finger width is not the kit's, and the kit refuses a finger wider than 10 um on SG13G2, whose models are not width-scalable beyond that and give no warning.

## Accuracy

The figures below were printed by `tclsh tests/gmid.test`, on commit 4d18f07 except for the rows of gmbs/ID and the capacitances of the source and the charge matrix, which came with those columns. Each compares a lookup with a fresh ngspice run that does not read the model's operating-point figures: the drain current from the drain source, gm from a 2 mV step of the gate, gds from a 20 mV step of the drain, gmbs from a 5 mV step of the body away from the source and the capacitances from ac currents at 1 MHz. Cdg is the drain's ac current with the gate driven, plus Cgd. Csg is the source's current with the gate driven, plus Cgs, and Css the source's current with the source driven, less Cgs and Csb. Cds and Csd are the drain's current with the source driven and the source's with the drain driven. A difference is the fresh value over the table's, less one.

| comparison | worst difference |
| --- | --- |
| ID/W of 8 fingers of 5 um at L = 1 and 0.5 um, at VSB = 0 and the largest VSB, at tt, ss_hot_low and ff_cold_high (R5) | 2.2 % (pfet_01v8_lvt, ff_cold_high) |
| gm/ID of the same devices (R5) | 1.3 % (nfet_01v8, L = 0.5 um) |
| gm/gds of one finger at a table length | 2.3 % |
| Cgg, Cgs, Cgd and Cdd of one finger at a table length | 1.7 % (Cgd of pfet_01v8_lvt, 0.02 fF/um) |
| gmbs/ID of one finger at a table length, and of 8 fingers at the largest VSB | 0.9 % (pfet_01v8, L = 0.5 um) |
| Csb and Cdg of one finger at a table length | 1.4 % (Cdg of sg13_lv_nmos, L = 0.5 um) |
| Cds, Csg and Css of one finger at a table length | 1.9 % (Cds and Css of nfet_01v8, L = 0.5 um) |
| ID/W between lengths (0.6, 1.25, 3 and 6 um) | 8.8 % (pfet_01v8_lvt, 0.6 um, the table reads high) |
| Cgg/W between lengths | 1.6 % |
| gm/gds between lengths, printed and not held | 17 % (nfet_01v8, 0.6 um, the table reads low) |

Csd is not compared, because it is too small in saturation for a ratio to mean anything.

gm/gds between lengths is poor on SKY130 because the models are binned in L (bins at 0.5, 1, 2, 4 and 8 um on nfet_01v8), which bends the curve between the table's lengths. Size on the table's own lengths where the intrinsic gain matters.

A single 100 um finger of sg13_lv_pmos at the bias of gm/ID = 15 /V carries 0.0013 uA/um where the table gives 0.49 uA/um, which is the failure that the finger limit on SG13G2 guards against.

In weak inversion the model's gm/ID lies within 0.1 % of the slope of ln(ID/W) in the same table at L = 1 um, which holds gm against the current. The slope gives n of 1.48 on nfet_01v8, 1.79 on pfet_01v8, 1.69 on pfet_01v8_lvt and 1.23 on sg13_lv_nmos and sg13_lv_pmos, all between 1 and 2 as they must be. fT equals gm / (2 pi Cgg) formed from the same row, gm/ID at VGS = VTH lies between 0.4 and 0.9 of its weak-inversion peak, and VDSsat at gm/ID = 5 /V lies between 0.5 and 1.25 times 2 / (gm/ID), on every device at tt.

## Mismatch

The sizer predicts the OTA's input offset from the threshold mismatch of its input pair and stage 1 mirror. One device has sigma(VT) = AVT / sqrt(W L), so the difference of a matched pair has a sigma of sqrt(2) AVT / sqrt(W L). ravgm measures AVT for each device from the kit's own mismatch models and keeps the result in data/mismatch/KIT.tsv. You remake a file with `bin/ravgm sweep --kit sky130 --mismatch`, or both with `make mismatch`.

Each device is measured in one deck of 30 pairs of identical diodes at corner tt and 27 C. Every device is one 5 um finger at L = 2 um, and both devices of a pair carry the same current, chosen for a gm/ID near 10 /V. The mismatch models draw a new sample for every instance from the seed that `.option seed` sets, so one deck at a fixed seed gives all 30 samples, and a rebuild with the same ngspice reproduces the file exactly. AVT is the sample sigma of dVGS (with n - 1), divided by sqrt(2) and multiplied by sqrt(W L). The committed files give these figures.

| kit | device | ID (uA) | seed | AVT (mV um) | the kit's own constant (mV um) |
| --- | --- | --- | --- | --- | --- |
| sky130 | nfet_01v8 | 12 | 1 | 3.45 | 3.36 |
| sky130 | pfet_01v8 | 3 | 2 | 5.51 | 5.86 |
| sky130 | pfet_01v8_lvt | 1.6 | 3 | 9.53 | 10.89 |
| sg13g2 | sg13_lv_nmos | 14 | 1 | 4.47 | 3.9 |
| sg13g2 | sg13_lv_pmos | 3.5 | 2 | 2.17 | 2.2 |

Note that 30 samples estimate sigma only to about 13 percent. dVGS of a diode pair also carries the current-factor mismatch divided by gm/ID, which adds about 0.5 mV um in quadrature for sg13_lv_nmos. In Tcl, `ravgm::mismatch::avt sky130 nfet_01v8` returns AVT in V um, and `ravgm::mismatch::entry` the whole entry with W, L, sigma and the samples.

## What the tables leave out

- Cdd/W and Csb/W hold the drain and source junctions of one finger with diffusion of its own. A device of several fingers shares drains and sources between them and has less. The sizer takes them as they are, so on the committed SKY130 sizing at tt its Cdb reads 1.35 to 1.74 times and its Csb up to 1.41 times the operating point of its written schematic on every device of more than one finger. Mostly for that reason its nodal model reads the gain margin 0.46 dB low at 100 pF and 0.74 dB low at 50 pF against the model that `ravgm opmodel` reads from the schematic (`tclsh tests/tables.test`).
- VDS has five points, so gm/gds between 0.9 and 2.0 V on SKY130 is a straight line.
- BSIM4 reads a VDSsat of about 45 mV in weak inversion, below the 4 UT (about 100 mV) that a weak-inversion device needs to saturate. A headroom rule built on the table's VDSsat must allow for that.
- Some rows hold small negative values, as the models give them. Cgd of pfet_01v8 at L = 0.15 um is slightly negative in saturation at several corners (down to -0.040 fF/um at ff_cold_high and VSB = 1.2 V). gm/ID of sg13_lv_pmos, and of sg13_lv_nmos at ss_cold_low, turns negative at VGS of 0.2 V and below, where the current is a leakage current. gmbs/ID turns negative in the same region, and Cdg/W slightly positive (below 0.001 fF/um). gmbs/ID of nfet_01v8 and pfet_01v8 at L = 0.15 um and VSB = 1.2 V is slightly negative at VGS of 1.4 V and above (down to -0.011 /V on pfet_01v8 at ff_cold_high).
- gm/ID of pfet_01v8_lvt turns slightly negative in deep triode, at VDS = 0.1 V, VSB of 0.6 V and above and VGS of 1.975 V and above (down to -0.043 /V at L = 1.5 um and ss_cold_low). At that L, VDS = 0.1 V and VSB = 1.2 V, ID/W falls by 0.05 % over the last step of VGS. An ID/W lookup searches only the rising run that ends at the top of the sweep, so it refuses every point whose L, VDS and VSB lie next to that curve.
- On SKY130 the short devices turn some transcapacitances round in triode. Csg/W is negative at L of 0.5 um and below, VDS of 0.2 V and below and VGS of 0.825 V and above (down to -0.154 fF/um on pfet_01v8 at L = 0.15 um and ff_cold_high). Cds/W of nfet_01v8 at L = 0.15 um is negative, and Css/W positive, at VDS of 0.2 V and below and VGS of 1.075 V and above (down to -0.065 fF/um at sf). No such row is found on SG13G2.
- Csb/W of pfet_01v8_lvt is negative in triode at L of 0.5 um and above (down to -3.9 fF/um at L = 8 um, VGS = 2 V, VDS = 0.2 V and fs). That of nfet_01v8 at L = 0.5 um is slightly negative at VGS above 1.2 V, VDS of 0.2 V and below and VSB of 0.6 V and above (down to -0.13 fF/um at sf, VDS = 0.1 V and VSB = 1.2 V). That of pfet_01v8 at L of 2 and 4 um is slightly negative at VGS above 1.8 V, VDS = 0.1 V and VSB = 1.2 V (down to -0.11 fF/um at fs). BSIM4 gives the bulk charge that way. Csb/W is positive wherever a device is in saturation.
