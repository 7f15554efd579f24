# gm/ID tables and their lookup

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Write a small table of nfet_01v8 at tt whose columns a lookup reproduces exactly
# ID/W goes as 1/L and fT as 1/L^2, as the lookup assumes between lengths,
# Cgg/W rises along every axis and gm/gds falls along every axis. Csb/W falls
# with VSB, and Cdg/W and Css/W are negative, as in saturation. gm/ID rises
# over the first two VGS points and falls after them, as a real curve does
# between deep weak inversion and strong inversion, unless other values of
# gm/ID at L = 0 are given. The edit is a command prefix that gets the list of
# lines and returns it changed.
proc smallTable {name {edit {}} {bases {20 26 22 18 14}}} {
    set folder $::root/build/tests/gmid/$name
    file delete -force $folder
    file mkdir $folder/sky130
    set lines {
        "# gm/ID table of nfet_01v8 (sky130_fd_pr__nfet_01v8) at corner tt"
        "# kit: sky130"
        "# device: nfet_01v8"
        "# corner: tt"
        "# finger_width: 5.0"
    }
    lappend lines [join {l vgs vds vsb gm_id id_w gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat vth gmbs_id csb_w
        cdg_w cds_w csg_w csd_w css_w} \t]
    foreach l {0.5 1 2} {
        foreach vds {0.45 0.9} {
            foreach vsb {0 0.6} {
                foreach vgs {0 0.1 0.2 0.3 0.4} base $bases {
                    lappend lines [join [list $l $vgs $vds $vsb \
                        [expr {$base + $l}] \
                        [expr {(1 + 10 * $vds + 100 * $vsb + $vgs) / $l}] \
                        [expr {100 - 10 * $l - 5 * $vds - 10 * $vsb - $vgs}] \
                        [expr {1 / ($l * $l)}] \
                        [expr {2 + $l + $vds + $vsb + $vgs}] 1.5 0.3 [expr {0.5 + $vds}] \
                        [expr {0.05 + 0.1 * $vgs}] [expr {0.5 + 0.1 * $vsb}] \
                        [expr {0.25 * ($base + $l)}] \
                        [expr {1.5 - $vsb + $vgs}] \
                        [expr {-1 - $l - $vds - $vgs}] \
                        [expr {1.2 + $l + $vgs}] \
                        [expr {1 + $l + $vsb + $vgs}] \
                        [expr {0.01 * $vds}] \
                        [expr {-1.2 - $l - $vgs}]] \t]
                }
            }
        }
    }
    if {[llength $edit]} {
        set lines [{*}$edit $lines]
    }
    set channel [open $folder/sky130/nfet_01v8_tt.tsv w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Edits of the small table
proc reverseRows {lines} {
    return [concat [lrange $lines 0 5] [lreverse [lrange $lines 6 end]]]
}

proc replaceLine {index text lines} {
    return [lreplace $lines $index $index $text]
}

proc dropLine {index lines} {
    return [lreplace $lines $index $index]
}

proc mapText {map lines} {
    return [split [string map $map [join $lines \n]] \n]
}

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) > $tolerance * max(1.0, abs($expected))} {
        return "$value, expected $expected"
    }
    return ok
}

test gmid-5.5 {a value of nan in the data that ngspice wrote stops the sweep} -body {
    ravgm::sweep::Columns $::cases/wrdata_nan.txt {@m.x1.msky130_fd_pr__nfet_01v8[gm]} 2
} -returnCodes error -match glob -result {garbled value 'nan' in *wrdata_nan.txt}

proc sameNumbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Interpolation on the small table
test gmid-1.1 {a lookup between grid points is exact for a column that rises along every axis} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    near [ravgm::lookup $table cgg_w l 0.75 vds 0.6 vsb 0.3 vgs 0.15] 3.8
} -result ok

test gmid-1.2 {a lookup between grid points is exact for a column that falls along every axis} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    near [ravgm::lookup $table gm_gds l 0.75 vds 0.6 vsb 0.3 vgs 0.15] 86.35
} -result ok

# ID/W blends on its logarithm along VGS, so halfway between two VGS points
# each block gives their geometric mean, and the blocks then blend in a
# straight line along VDS (a third of the way) and VSB (halfway).
proc geometric {vds vsb} {
    set a [expr {1 + 10 * $vds + 100 * $vsb}]
    return [expr {sqrt(($a + 0.1) * ($a + 0.2))}]
}
test gmid-1.3 {ID/W as 1/L and fT as 1/L^2 come back exactly between lengths} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set blend [expr {([geometric 0.45 0] + [geometric 0.45 0.6]) / 3 + ([geometric 0.9 0] + [geometric 0.9 0.6]) / 6}]
    list [near [ravgm::lookup $table id_w l 0.75 vds 0.6 vsb 0.3 vgs 0.15] [expr {$blend / 0.75}]] \
        [near [ravgm::lookup $table ft l 0.75 vds 0.6 vsb 0.3 vgs 0.15] [expr {1 / 0.5625}]] \
        [near [ravgm::lookup $table id_w l 1.5 vds 0.45 vsb 0 vgs 0.4] [expr {5.9 / 1.5}]]
} -result {ok ok ok}

test gmid-1.4 {rows written in the opposite order give the same answers} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable reversed reverseRows]]
    list [near [ravgm::lookup $table cgg_w l 0.75 vds 0.6 vsb 0.3 vgs 0.15] 3.8] \
        [near [ravgm::lookup $table gm_gds l 0.75 vds 0.6 vsb 0.3 vgs 0.15] 86.35] \
        [near [ravgm::lookup $table vgs l 1 vds 0.45 gm_id 21] 0.25]
} -result {ok ok ok}

test gmid-1.5 {a gm/ID lookup takes the falling side of the curve, not the rising one} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set answer [ravgm::lookup $table all l 1 vds 0.45 vsb 0 gm_id 21]
    list [near [dict get $answer vgs] 0.25] [near [dict get $answer id_w] 5.75] [near [dict get $answer gm_id] 21]
} -result {ok ok ok}

test gmid-1.6 {a gm/ID lookup between lengths blends the two lengths at their own VGS} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set answer [ravgm::lookup $table all l 0.75 vds 0.45 vsb 0 gm_id 21]
    list [near [dict get $answer vgs] 0.24375] [near [dict get $answer id_w] [expr {5.74375 / 0.75}]]
} -result {ok ok}

test gmid-1.7 {VDS defaults to half the nominal supply and VSB to zero} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    near [ravgm::lookup $table id_w l 1 vgs 0.1] 10.1
} -result ok

test gmid-1.8 {the grid points at both ends of every axis are inside the table} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    list [near [ravgm::lookup $table id_w l 0.5 vds 0.45 vsb 0 vgs 0] 11] \
        [near [ravgm::lookup $table id_w l 2 vds 0.9 vsb 0.6 vgs 0.4] 35.2] \
        [near [ravgm::lookup $table vgs l 1 vds 0.9 gm_id 27] 0.1] \
        [near [ravgm::lookup $table vgs l 1 vds 0.9 gm_id 15] 0.4]
} -result {ok ok ok ok}

# A curve with a second hump, as the SKY130 PMOS curves have
# gm/ID at L = 1 um runs 21, 27, 16, 18 and 15 /V, and at 0.5 um half a unit lower.
set hump {20 26 15 17 14}

test gmid-1.9 {below the hump's top a gm/ID lookup takes the crossing nearest strong inversion} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable hump {} $hump]]
    near [ravgm::lookup $table vgs l 1 vds 0.45 gm_id 17] [expr {0.3 + 0.1 / 3}]
} -result ok

test gmid-1.10 {above the hump's top a gm/ID lookup takes the only crossing, before the hump} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable hump {} $hump]]
    near [ravgm::lookup $table vgs l 1 vds 0.45 gm_id 20] [expr {0.1 + 0.07 / 1.1}]
} -result ok

test gmid-1.11 {a gm/ID that lies after the hump at one length and before it at the other is refused} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable hump {} $hump]]
    ravgm::lookup $table vgs l 0.75 vds 0.45 gm_id 17.8
} -returnCodes error -result {gm/ID = 17.8 1/V lies on the last falling branch at L = 1 um, VDS = 0.45 V, VSB = 0 V but before the curve's second hump at L = 0.5 um, VDS = 0.45 V, VSB = 0 V, so the points cannot be blended}

# ID/W lookups on the small table
# At VDS = 0.9 V and VSB = 0, ID/W is (10 + VGS) / L, so ID/W times L crosses
# 10.25 at the same VGS on every length, and the fraction between the rows at
# 0.2 and 0.3 V is taken on the logarithm.
set crossing [expr {0.2 + 0.1 * log(10.25 / 10.2) / log(10.3 / 10.2)}]

test gmid-1.12 {an ID/W lookup at a table length takes VGS on the logarithm of ID/W} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set answer [ravgm::lookup $table all l 1 id_w 10.25]
    list [near [dict get $answer vgs] $crossing] [near [dict get $answer id_w] 10.25] \
        [near [dict get $answer cgg_w] [expr {3.9 + $crossing}]] [near [dict get $answer cdg_w] [expr {-2.9 - $crossing}]]
} -result {ok ok ok ok}

test gmid-1.13 {an ID/W lookup between lengths reads each length at ID/W times L} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set answer [ravgm::lookup $table all l 0.75 id_w [expr {10.25 / 0.75}]]
    list [near [dict get $answer vgs] $crossing] [near [dict get $answer id_w] [expr {10.25 / 0.75}]] \
        [near [dict get $answer cgg_w] [expr {3.65 + $crossing}]]
} -result {ok ok ok}

test gmid-1.14 {the ends of the ID/W range of a block are inside the table} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    list [near [ravgm::lookup $table vgs l 1 id_w 10] 0] [near [ravgm::lookup $table vgs l 1 id_w 10.4] 0.4]
} -result {ok ok}

test gmid-1.15 {gmbs/ID, Csb/W and the transcapacitances blend between grid points, and keep their signs} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    set answer [ravgm::lookup $table all l 0.75 vds 0.6 vsb 0.3 vgs 0.15]
    list [near [dict get $answer csb_w] 1.35] [near [dict get $answer cdg_w] -2.5] \
        [near [dict get $answer gmbs_id] [expr {0.25 * 24.75}]] [near [dict get $answer cds_w] 2.1] \
        [near [dict get $answer csg_w] 2.2] [near [dict get $answer csd_w] 0.006] [near [dict get $answer css_w] -2.1]
} -result {ok ok ok ok ok ok ok}

# Lookups just past each end of each axis
set past {
    2.1  {l 0.4999 vgs 0.1}          {L = 0.4999 um is outside the table's range of 0.5 to 2 um}
    2.2  {l 2.0001 vgs 0.1}          {L = 2.0001 um is outside the table's range of 0.5 to 2 um}
    2.3  {l 1 vds 0.4499 vgs 0.1}    {VDS = 0.4499 V is outside the table's range of 0.45 to 0.9 V}
    2.4  {l 1 vds 0.9001 vgs 0.1}    {VDS = 0.9001 V is outside the table's range of 0.45 to 0.9 V}
    2.5  {l 1 vsb -0.0001 vgs 0.1}   {VSB = -0.0001 V is outside the table's range of 0 to 0.6 V}
    2.6  {l 1 vsb 0.6001 vgs 0.1}    {VSB = 0.6001 V is outside the table's range of 0 to 0.6 V}
    2.7  {l 1 vgs -0.0001}           {VGS = -0.0001 V is outside the table's range of 0 to 0.4 V}
    2.8  {l 1 vgs 0.4001}            {VGS = 0.4001 V is outside the table's range of 0 to 0.4 V}
    2.9  {l 1 gm_id 27.01}           {gm/ID = 27.01 1/V is outside the table's range of 15 to 27 1/V at L = 1 um, VDS = 0.9 V, VSB = 0 V}
    2.10 {l 1 gm_id 14.99}           {gm/ID = 14.99 1/V is outside the table's range of 15 to 27 1/V at L = 1 um, VDS = 0.9 V, VSB = 0 V}
    2.11 {l 1 id_w 10.4001}          {ID/W = 10.4001 uA/um is outside the table's range of 10 to 10.4 uA/um at L = 1 um, VDS = 0.9 V, VSB = 0 V}
    2.12 {l 1 id_w 9.9999}           {ID/W = 9.9999 uA/um is outside the table's range of 10 to 10.4 uA/um at L = 1 um, VDS = 0.9 V, VSB = 0 V}
    2.13 {l 0.75 id_w 13.9}          {ID/W = 20.85 uA/um (13.9 uA/um scaled by L) is outside the table's range of 20 to 20.8 uA/um at L = 0.5 um, VDS = 0.9 V, VSB = 0 V}
}
foreach {number known message} $past {
    test gmid-$number "a lookup at $known is refused" -body {
        ravgm::lookup [ravgm::table sky130 nfet_01v8 tt [smallTable plain]] all {*}$known
    } -returnCodes error -result $message
}

# Bad tables and bad requests
test gmid-3.1 {a garbled value names the file and line} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable garbled {mapText {"\t26.5\t" "\t26..5\t"}}]
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv line 8: garbled value '26..5'}

test gmid-3.2 {a row with a field missing names the file and line} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable short {replaceLine 9 "0.5\t0.3\t0.45\t0\t18.5"}]
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv line 10: garbled row of 5 fields where the header has 21}

test gmid-3.3 {a table with a grid point missing is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable gap {dropLine 8}]
} -returnCodes error -match glob -result {*is not a full grid*}

test gmid-3.4 {a table of another finger width is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable narrow {mapText {"finger_width: 5.0" "finger_width: 2.5"}}]
} -returnCodes error -match glob -result {*was swept at a finger width of 2.5 um, but kit sky130 draws fingers of 5.0 um}

test gmid-3.5 {a table whose header has no finger width is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable nowidth {dropLine 4}]
} -returnCodes error -match glob -result {*has no 'finger_width' in its header}

test gmid-3.6 {a table of another device under this device's name is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable other {mapText {"device: nfet_01v8" "device: pfet_01v8"}}]
} -returnCodes error -match glob -result {*holds device pfet_01v8, not nfet_01v8}

test gmid-3.7 {a missing table is named, with the command that makes it} -body {
    ravgm::table sky130 nfet_01v8 ss_hot_low [smallTable plain]
} -returnCodes error -match glob -result {no table of nfet_01v8 at corner ss_hot_low: *nfet_01v8_ss_hot_low.tsv is missing; make it with 'ravgm sweep --kit sky130 --device nfet_01v8 --corner ss_hot_low'}

test gmid-3.8 {a table with no rows is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable empty {apply {{lines} {lrange $lines 0 5}}}]
} -returnCodes error -match glob -result {*holds no rows}

test gmid-3.9 {the kit nokit is refused with the names of the kits} -body {
    ravgm::table nokit nfet_01v8 tt
} -returnCodes error -result {unknown kit 'nokit'; the kits are: sg13g2, sky130}

test gmid-3.10 {an unknown device of a kit is refused} -body {
    ravgm::table sky130 sg13_lv_nmos tt
} -returnCodes error -match glob -result {kit sky130 has no device 'sg13_lv_nmos'*}

test gmid-3.11 {an unknown corner of a kit is refused} -body {
    ravgm::table sg13g2 sg13_lv_nmos ss
} -returnCodes error -match glob -result {kit sg13g2 has no corner 'ss'*}

test gmid-3.12 {a lookup with both VGS and gm/ID is refused} -body {
    ravgm::lookup [ravgm::table sky130 nfet_01v8 tt [smallTable plain]] all l 1 vgs 0.1 gm_id 20
} -returnCodes error -result {give exactly one of vgs, gm_id and id_w}

test gmid-3.13 {a lookup with a value that is not a number is refused} -body {
    ravgm::lookup [ravgm::table sky130 nfet_01v8 tt [smallTable plain]] all l 1u vgs 0.1
} -returnCodes error -result {l = '1u' is not a number}

test gmid-3.14 {a lookup of an unknown quantity is refused} -body {
    ravgm::lookup [ravgm::table sky130 nfet_01v8 tt [smallTable plain]] gm l 1 vgs 0.1
} -returnCodes error -match glob -result {unknown quantity 'gm'*}

# Kit files that cannot be read
# Each case is a kit file in a scratch tree that takes the place of kits/.
proc brokenKit {name text} {
    set top $::root/build/tests/gmid/kits_$name
    file delete -force $top
    file mkdir $top/kits
    set channel [open $top/kits/$name.tcl w]
    puts $channel $text
    close $channel
    set saved $ravgm::kit::root
    set ravgm::kit::root $top
    set code [catch {ravgm::kit::load $name} message]
    set ravgm::kit::root $saved
    return [list $code $message]
}

set whole [apply {{} {
    set channel [open $::root/kits/sky130.tcl]
    set text [read $channel]
    close $channel
    return $text
}}]

test gmid-3.15 {a copy of the SKY130 kit file in another tree reads as a kit} -body {
    lassign [brokenKit copied $whole] code data
    list $code [dict get $data finger_width] [llength [dict get $data corners]]
} -result {0 5.0 14}

test gmid-3.16 {a kit file with a garbled line names the file} -body {
    brokenKit garbled [string map {"kit finger_width 5.0" "kit finger_width \{5.0"} $whole]
} -match glob -result {1 {kit file */kits/garbled.tcl: *}}

test gmid-3.17 {a kit file without its finger width is refused} -body {
    brokenKit nowidth [string map {"kit finger_width 5.0" ""} $whole]
} -match glob -result {1 {kit file */kits/nowidth.tcl sets no 'finger_width'}}

test gmid-3.18 {a kit file that names a corner twice is refused} -body {
    brokenKit twice "$whole\ncorner tt {process tt temp 27 vdd 1.8}"
} -match glob -result {1 {kit file */kits/twice.tcl: tt is given twice}}

test gmid-3.19 {a kit file that runs a command of its own is refused} -body {
    brokenKit command "$whole\nexec true"
} -match glob -result {1 {kit file */kits/command.tcl: invalid command name "exec"}}

test gmid-3.20 {a lookup at NaN is refused} -body {
    ravgm::lookup [ravgm::table sky130 nfet_01v8 tt [smallTable plain]] all l NaN vgs 0.1
} -returnCodes error -result {l = 'NaN' is not a number}

test gmid-3.21 {a table that holds NaN is refused} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable nan {mapText {"\t26.5\t" "\tNaN\t"}}]
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv line 8: garbled value 'NaN'}

test gmid-3.22 {a table with a row given twice names the grid point} -body {
    ravgm::table sky130 nfet_01v8 tt [smallTable twice {apply {{lines} {linsert $lines 7 [lindex $lines 6]}}}]
} -returnCodes error -match glob -result {*is not a full grid: L = 0.5 um, VDS = 0.45 V, VSB = 0 V has 6 VGS points where the table has 5}

test gmid-3.23 {a lookup with two or three of VGS, gm/ID and ID/W is refused} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    lmap known {{vgs 0.1 id_w 10.1} {gm_id 20 id_w 10.1} {vgs 0.1 gm_id 20 id_w 10.1}} {
        list [catch {ravgm::lookup $table all l 1 {*}$known} message] $message
    }
} -result [lrepeat 3 {1 {give exactly one of vgs, gm_id and id_w}}]

test gmid-3.24 {a lookup at a garbled ID/W is refused} -body {
    set table [ravgm::table sky130 nfet_01v8 tt [smallTable plain]]
    lmap value {10..2 10.2uA NaN {}} {
        list [catch {ravgm::lookup $table all l 1 id_w $value} message] $message
    }
} -result {{1 {id_w = '10..2' is not a number}} {1 {id_w = '10.2uA' is not a number}} {1 {id_w = 'NaN' is not a number}} {1 {id_w = '' is not a number}}}

# Fingers
test gmid-4.1 {a single 100 um finger on SG13G2 is refused (R5)} -body {
    ravgm::kit::finger sg13g2 100 1
} -returnCodes error -result {a finger of 100 um is wider than the 10 um that the sg13g2 models hold}

test gmid-4.2 {a finger just wider than 10 um on SG13G2 is refused for its width} -body {
    ravgm::kit::finger sg13g2 10.01 1
} -returnCodes error -result {a finger of 10.01 um is wider than the 10 um that the sg13g2 models hold}

test gmid-4.3 {a 10 um finger on SG13G2 is inside the models but not the kit's finger width} -body {
    ravgm::kit::finger sg13g2 10 1
} -returnCodes error -result {a finger of 10 um is not the kit's finger width of 5 um}

test gmid-4.4 {eight fingers of 5 um pass on both kits} -body {
    list [ravgm::kit::finger sg13g2 40 8] [ravgm::kit::finger sky130 40 8]
} -result {5.0 5.0}

test gmid-4.5 {a finger count that is not a whole number is refused} -body {
    ravgm::kit::finger sky130 40 7.5
} -returnCodes error -result {finger count '7.5' is not a whole number of at least 1}

# Sweeps that fail
proc failedSweep {name stub} {
    set out $::root/build/tests/gmid/$name
    file delete -force $out
    file mkdir $out/sky130
    set old [ravgm::sweep::path $out sky130 nfet_01v8 tt]
    set channel [open $old w]
    puts $channel "old table"
    close $channel
    set saved $ravgm::sweep::ngspice
    set ravgm::sweep::ngspice [list sh $::cases/$stub]
    set code [catch {ravgm::sweep::table sky130 nfet_01v8 tt $out $out/run} message]
    set ravgm::sweep::ngspice $saved
    return [list $code $message [glob -nocomplain -directory $out/sky130 *]]
}

test gmid-5.1 {an ngspice run that fails stops the sweep and leaves no table} -body {
    lassign [failedSweep fails ngspice_error] code message left
    list $code [string match "ngspice failed on *deck.sp*unknown subckt*" $message] $left
} -result {1 1 {}}

test gmid-5.2 {an ngspice run that prints no data stops the sweep and leaves no table} -body {
    lassign [failedSweep silent ngspice_silent] code message left
    list $code [string match "ngspice printed no data: *sweep_1.txt is missing" $message] $left
} -result {1 1 {}}

test gmid-5.3 {an error line in a run that exits 0 stops the sweep and leaves no table} -body {
    lassign [failedSweep zero ngspice_error_exit0] code message left
    list $code [string match "ngspice failed on *deck.sp: Error: no such device or model name vb" $message] $left
} -result {1 1 {}}

test gmid-5.4 {a sweep without PDK_ROOT stops before it loads any model} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    set out $::root/build/tests/gmid/nopdk
    set code [catch {ravgm::sweep::table sg13g2 sg13_lv_nmos tt $out $out/run} message]
    array set ::env $saved
    list $code $message [glob -nocomplain -directory $out/sg13g2 *]
} -result {1 {PDK_ROOT is not set, so the kit's models cannot be found} {}}

# The committed tables
# Every table of every kit is there, and its header says what made it.
foreach kit [ravgm::kit::names] {
    test gmid-6.$kit "every table of $kit is committed with its header and grid" -body {
        set data [ravgm::kit::load $kit]
        set problems {}
        foreach device [ravgm::kit::devices $kit] {
            set entry [ravgm::kit::device $kit $device]
            foreach corner [ravgm::kit::corners $kit] {
                set place [ravgm::kit::corner $kit $corner]
                set table [ravgm::table $kit $device $corner]
                set header [dict get $ravgm::gmid::tables($table) header]
                set axes [dict get $ravgm::gmid::tables($table) axes]
                set wanted [list kit $kit device $device corner $corner temperature [dict get $place temp] \
                    supply [dict get $place vdd] finger_width [dict get $data finger_width] \
                    command "ravgm sweep --kit $kit --device $device --corner $corner"]
                foreach {key value} $wanted {
                    if {![dict exists $header $key] || [dict get $header $key] != $value} {
                        lappend problems "$device $corner: $key is not $value"
                    }
                }
                if {![regexp {^ngspice-\d+} [dict get $header ngspice]]} {
                    lappend problems "$device $corner: no ngspice version"
                }
                set vgs [dict get $axes vgs]
                set high [dict get $data supply high]
                if {[lindex $vgs 1] - [lindex $vgs 0] > 0.025 + 1e-9 || [lindex $vgs end] < $high
                        || [lindex [dict get $axes vds] end] < $high
                        || ![sameNumbers [dict get $axes l] [dict get $entry lengths]] || [lindex [dict get $axes l] end] != 8
                        || ![sameNumbers [dict get $axes vds] [dict get $data vds]]
                        || ![sameNumbers [dict get $axes vsb] [dict get $data vsb]]
                        || [llength [dict get $axes vds]] < 3 || [llength [dict get $axes vsb]] < 2} {
                    lappend problems "$device $corner: the grid is not the kit's, or falls short of the plan or the highest supply"
                }
            }
        }
        join $problems \n
    } -result ""
}

# Weak inversion by hand
# In weak inversion ID grows as exp(VGS / (n UT)), so two neighbouring rows
# give n from the slope of ln(ID/W), and gm/ID must lie near 1/(n UT). This
# holds the model's gm against the table's own current, and n between 1 and 2
# holds the VGS axis. The rows are the first ones at L = 1 um with ID/W above
# 1 nA/um, at half the nominal supply and VSB = 0.
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
foreach kit [ravgm::kit::names] {
    foreach device [ravgm::kit::devices $kit] {
        test gmid-7.$device "gm/ID of $device in weak inversion lies within 10 percent of 1/(n UT)" -body {
            set table [ravgm::table $kit $device tt]
            set data $ravgm::gmid::tables($table)
            set axes [dict get $data axes]
            set key [list [lsearch -real [dict get $axes l] 1] \
                [lsearch -real [dict get $axes vds] [expr {[dict get $data supply] / 2}]] 0]
            set rows [dict get $data blocks $key]
            set index [lsearch -index 2 -real -bisect $rows 1e-3]
            lassign [lindex $rows $index+1] vgs1 gmid1 idw1
            lassign [lindex $rows $index+2] vgs2 gmid2 idw2
            set slope [expr {log($idw2 / $idw1) / ($vgs2 - $vgs1)}]
            set factor [expr {1 / ($slope * $thermal)}]
            set expected [expr {1 / ($factor * $thermal)}]
            set found [expr {($gmid1 + $gmid2) / 2}]
            puts [format "%s: n = %.3f, 1/(n UT) = %.2f /V, gm/ID = %.2f /V at ID/W = %.3g uA/um" \
                $device $factor $expected $found $idw1]
            list [expr {$factor > 1.0 && $factor < 2.0}] [expr {abs($found / $expected - 1) < 0.1}]
        } -result {1 1}
    }
}

# Fresh operating points
# A point is a device written as the OTA netlist writes it (eight fingers of
# the kit's finger width) or as one finger like the sweep's, biased at the
# table's VGS for a gm/ID, at half the nominal supply and the given VSB. The
# deck reads the drain current from the drain source, gm from a 2 mV step of
# the gate, gds from a 20 mV step of the drain, gmbs from a 5 mV step of the
# body away from the source, and the capacitances from the currents at 1 MHz
# with an ac source on the gate, the drain or the source in turn. None of
# these comes from the model's own operating-point figures.
set written {
    sky130 {x<n> <d> <g> <s> <b> sky130_fd_pr__<device> w=<w> l=<l> nf=<nf>}
    sg13g2 {x<n> <d> <g> <s> <b> <device> w=<w>u l=<l>u ng=<nf>}
}

proc freshPoints {kit points corner} {
    set data [ravgm::kit::load $kit]
    set place [ravgm::kit::corner $kit $corner]
    set supply [dict get $data supply nominal]
    set lines [list "* fresh operating points of $kit devices at $corner" \
        [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data models]]] \
        ".temp [dict get $place temp]"]
    set sources {}
    set number 0
    foreach {device l gmid width fingers vsb} $points {
        incr number
        set entry [ravgm::kit::device $kit $device]
        set vgs [ravgm::lookup [ravgm::table $kit $device $corner] vgs l $l gm_id $gmid vsb $vsb]
        set sense [expr {[dict get $entry polarity] eq "n" ? 1 : -1}]
        set source [expr {$sense > 0 ? $vsb : $supply - $vsb}]
        set gate [expr {$source + $sense * $vgs}]
        set drain [expr {$source + $sense * $supply / 2}]
        set body [expr {$source - $sense * $vsb}]
        lappend sources $number $gate $drain $body $sense
        foreach {name value} [list s $source g $gate d $drain b $body] {
            lappend lines "v$name$number $name$number 0 dc $value ac 0"
        }
        if {$fingers == 1} {
            set form [dict get $entry instance]
            set model [dict get $entry model]
        } else {
            set form [dict get $::written $kit]
            set model ""
        }
        lappend lines [string map [list <name> $number <n> $number <d> d$number <g> g$number <s> s$number \
            <b> b$number <device> $device <model> $model <w> $width <l> $l <nf> $fingers] $form]
    }

    # Four operating points, then the ac currents
    lappend lines ".control"
    foreach {step gateStep drainStep bodyStep} {0 0 0 0 1 0.002 0 0 2 0 0.02 0 3 0 0 0.005} {
        foreach {number gate drain body sense} $sources {
            lappend lines "alter vg$number dc = [expr {$gate + $sense * $gateStep}]" \
                "alter vd$number dc = [expr {$drain + $sense * $drainStep}]" \
                "alter vb$number dc = [expr {$body - $sense * $bodyStep}]"
        }
        lappend lines "op"
        foreach {number gate drain body sense} $sources {
            lappend lines "let id${number}_$step = abs(i(vd$number))" "print id${number}_$step"
        }
    }
    foreach {number gate drain body sense} $sources {
        lappend lines "alter vg$number dc = $gate" "alter vd$number dc = $drain" "alter vb$number dc = $body"
    }
    set omega "(2 * pi * 1e6)"
    foreach {driven readings} [list g {cgg "-imag(i(vg<n>))" cdg "-imag(i(vd<n>))" csg "-imag(i(vs<n>))"} \
            d {cgd "imag(i(vg<n>))" cdd "-imag(i(vd<n>))" csd "-imag(i(vs<n>))"} \
            s {cgs "imag(i(vg<n>))" csb "imag(i(vb<n>))" cds "-imag(i(vd<n>))" css "-imag(i(vs<n>))"}] {
        foreach {number gate drain body sense} $sources {
            lappend lines "alter v$driven$number acmag = 1"
        }
        lappend lines "ac lin 1 1e6 1e6"
        foreach {number gate drain body sense} $sources {
            lappend lines "alter v$driven$number acmag = 0"
            foreach {name reading} $readings {
                lappend lines "let $name$number = [string map [list <n> $number] $reading] / $omega" "print $name$number"
            }
        }
    }
    lappend lines ".endc" ".end"

    set folder $::root/build/tests/gmid/fresh_${kit}_$corner
    file delete -force $folder
    file mkdir $folder
    set log [ravgm::sweep::simulate $kit $folder [join $lines \n]\n]
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z]+)(\d+)(_\d)? = (\S+)$} $line -> name number step value]} {
            dict set found $number $name$step $value
        }
    }
    # Form the figures of each point
    # The drain's ac current from the gate is the whole of dQd/dVg, of which the
    # two-terminal Cgd is one part and the kit's entry dg the rest, so Cgd is
    # added back to it. The source's rows are formed alike: Cgs is added back
    # to dQs/dVg, and Cgs and Csb are taken from dQs/dVs. No two-terminal
    # capacitance joins drain and source, so dQd/dVs and dQs/dVd are the
    # entries ds and sd as they are.
    set figures {}
    set number 0
    foreach {device l gmid width fingers vsb} $points {
        incr number
        set reading [dict get $found $number]
        set current [dict get $reading id_0]
        dict set figures $number [dict create \
            id_w [expr {$current * 1e6 / $width}] \
            gm_id [expr {([dict get $reading id_1] - $current) / 0.002 / (([dict get $reading id_1] + $current) / 2)}] \
            gm_gds [expr {([dict get $reading id_1] - $current) / 0.002 / (([dict get $reading id_2] - $current) / 0.02)}] \
            cgg_w [expr {[dict get $reading cgg] * 1e15 / $width}] \
            cgs_w [expr {[dict get $reading cgs] * 1e15 / $width}] \
            cgd_w [expr {[dict get $reading cgd] * 1e15 / $width}] \
            cdd_w [expr {[dict get $reading cdd] * 1e15 / $width}] \
            gmbs_id [expr {($current - [dict get $reading id_3]) / 0.005 / (([dict get $reading id_3] + $current) / 2)}] \
            csb_w [expr {[dict get $reading csb] * 1e15 / $width}] \
            cdg_w [expr {([dict get $reading cdg] + [dict get $reading cgd]) * 1e15 / $width}] \
            cds_w [expr {[dict get $reading cds] * 1e15 / $width}] \
            csg_w [expr {([dict get $reading csg] + [dict get $reading cgs]) * 1e15 / $width}] \
            csd_w [expr {[dict get $reading csd] * 1e15 / $width}] \
            css_w [expr {([dict get $reading css] - [dict get $reading cgs] - [dict get $reading csb]) * 1e15 / $width}]]
    }
    return $figures
}

# Hold a value against a wanted one within a fraction
proc within {value wanted fraction} {
    return [expr {abs($value / double($wanted) - 1) <= $fraction}]
}

# Compare the table with fresh points and list what differs by more than the fraction
proc freshCompare {kit points names fraction {corner tt}} {
    set figures [freshPoints $kit $points $corner]
    set problems {}
    set number 0
    foreach {device l gmid width fingers vsb} $points {
        incr number
        set table [ravgm::lookup [ravgm::table $kit $device $corner] all l $l gm_id $gmid vsb $vsb]
        foreach name $names {
            set value [dict get $figures $number $name]
            set wanted [dict get $table $name]
            set line [format "%s at %s, L %g um, %d x %g um, gm/ID %g, VSB %g V: %s %.4g where the table gives %.4g" \
                $device $corner $l $fingers [expr {double($width) / $fingers}] $gmid $vsb $name $value $wanted]
            puts $line
            if {![within $value $wanted $fraction]} {
                lappend problems $line
            }
        }
    }
    return [join $problems \n]
}

test gmid-8.1 {the comparison passes 4.9 percent and fails 5.1 percent, above and below} -body {
    list [within 1.049 1 0.05] [within 0.951 1 0.05] [within 1.051 1 0.05] [within 0.949 1 0.05]
} -result {1 1 0 0}

test gmid-8.2 {SKY130 tables give ID/W and gm/ID of 8 fingers of 5 um within 5 percent (R5)} -body {
    freshCompare sky130 {
        nfet_01v8 1 15 40 8 0   nfet_01v8 0.5 8 40 8 0
        pfet_01v8 1 15 40 8 0   pfet_01v8 0.5 8 40 8 0
        pfet_01v8_lvt 1 15 40 8 0   pfet_01v8_lvt 0.5 8 40 8 0
    } {id_w gm_id} 0.05
} -result ""

test gmid-8.3 {SG13G2 tables give ID/W and gm/ID of 8 fingers of 5 um within 5 percent (R5)} -body {
    freshCompare sg13g2 {
        sg13_lv_nmos 1 15 40 8 0   sg13_lv_nmos 0.5 8 40 8 0
        sg13_lv_pmos 1 15 40 8 0   sg13_lv_pmos 0.5 8 40 8 0
    } {id_w gm_id} 0.05
} -result ""

test gmid-8.4 {the same comparison tells a single 100 um finger on SG13G2 from the table} -body {
    string match "*sg13_lv_pmos at tt, L 1 um, 1 x 100 um, gm/ID 15, VSB 0 V: id_w*" \
        [freshCompare sg13g2 {sg13_lv_pmos 1 15 100 1 0} {id_w gm_id} 0.05]
} -result 1

test gmid-8.5 {tables give ID/W, gm/ID and gmbs/ID at the largest VSB of every device within 5 percent} -body {
    set problems {}
    foreach {kit devices} {sky130 {nfet_01v8 pfet_01v8 pfet_01v8_lvt} sg13g2 {sg13_lv_nmos sg13_lv_pmos}} {
        set vsb [lindex [dict get [ravgm::kit::load $kit] vsb] end]
        set points [concat {*}[lmap device $devices {list $device 1 12 40 8 $vsb}]]
        lappend problems [freshCompare $kit $points {id_w gm_id gmbs_id} 0.05]
    }
    string trim [join $problems \n]
} -result ""

test gmid-8.6 {tables at the slow hot and fast cold corners give ID/W and gm/ID within 5 percent} -body {
    set problems {}
    foreach {kit devices} {sky130 {nfet_01v8 pfet_01v8 pfet_01v8_lvt} sg13g2 {sg13_lv_nmos sg13_lv_pmos}} {
        foreach corner {ss_hot_low ff_cold_high} {
            set points [concat {*}[lmap device $devices {list $device 1 12 40 8 0}]]
            lappend problems [freshCompare $kit $points {id_w gm_id} 0.05 $corner]
        }
    }
    string trim [join $problems \n]
} -result ""

# gm/gds, gmbs/ID and the capacitances of one finger against a second simulation
foreach {kit devices} {sky130 {nfet_01v8 pfet_01v8 pfet_01v8_lvt} sg13g2 {sg13_lv_nmos sg13_lv_pmos}} {
    test gmid-9.$kit "$kit tables give gm/gds, gmbs/ID and every capacitance of one finger within 10 percent" -body {
        set points {}
        foreach device $devices {
            lappend points $device 1 15 5 1 0 $device 0.5 8 5 1 0
        }
        freshCompare $kit $points {gm_gds gmbs_id cgg_w cgs_w cgd_w cdd_w csb_w cdg_w cds_w csg_w css_w} 0.1
    } -result ""
}

# Lookups between lengths against fresh points
# ID/W and Cgg/W are held within 10 percent, which a straight line in L would
# miss for ID/W. The SKY130 models are binned in L and bend gm/gds between the
# table's lengths, where fresh points read up to 17 percent above the table
# (nfet_01v8 at 0.6 um) and 12 percent (pfet_01v8 at 6 um). gm/gds is
# therefore held within 25 percent on SKY130. SG13G2 has one PSP model card
# for every length, and its fresh points lie within 4 percent of the table,
# so gm/gds is held within 10 percent there.
foreach {kit devices band} {sky130 {nfet_01v8 pfet_01v8 pfet_01v8_lvt} 0.25 sg13g2 {sg13_lv_nmos sg13_lv_pmos} 0.1} {
    test gmid-9.between_$kit "$kit lookups between lengths give ID/W and Cgg/W within 10 percent and gm/gds within [expr {round($band * 100)}] percent" -body {
        set points {}
        foreach device $devices {
            foreach l {0.6 1.25 3 6} {
                lappend points $device $l 15 5 1 0
            }
        }
        set problems [list [freshCompare $kit $points {gm_gds} $band] [freshCompare $kit $points {id_w cgg_w} 0.1]]
        string trim [join $problems \n]
    } -result ""
}

# fT, VTH and VDSsat by hand
# fT is gm / (2 pi Cgg), formed from the table's own gm/ID, ID/W and Cgg/W in
# one row near gm/ID = 15 /V, so that no interpolation comes between them.
# At VGS = VTH a device sits in moderate inversion, where gm/ID has fallen to
# between 0.4 and 0.9 of its weak-inversion peak. At gm/ID = 5 /V a device of
# L = 1 um is in strong inversion, where the square law gives VDSsat = 2 / (gm/ID);
# velocity saturation and moderate inversion lower it, so 0.5 to 1.25 of that
# is allowed.
foreach kit [ravgm::kit::names] {
    foreach device [ravgm::kit::devices $kit] {
        test gmid-10.$device "fT, VTH and VDSsat of $device agree with hand relations" -body {
            set table [ravgm::table $kit $device tt]
            set near [ravgm::lookup $table vgs l 1 gm_id 15]
            set point [ravgm::lookup $table all l 1 vgs [expr {round($near / 0.025) * 0.025}]]
            set hand [expr {[dict get $point gm_id] * [dict get $point id_w] / (2 * acos(-1) * [dict get $point cgg_w])}]
            set peak [ravgm::lookup $table gm_id l 1 vgs 0.1]
            set atThreshold [ravgm::lookup $table gm_id l 1 vgs [dict get $point vth]]
            set strong [ravgm::lookup $table all l 1 gm_id 5]
            puts [format "%s: fT %.4g GHz, by hand %.4g GHz; gm/ID at VTH %.3g of %.3g /V; VDSsat %.3f V at gm/ID 5 /V" \
                $device [dict get $point ft] $hand $atThreshold $peak [dict get $strong vdsat]]
            list [within [dict get $point ft] $hand 0.002] \
                [expr {$atThreshold > 0.4 * $peak && $atThreshold < 0.9 * $peak}] \
                [expr {[dict get $strong vdsat] > 0.5 * 2 / 5.0 && [dict get $strong vdsat] < 1.25 * 2 / 5.0}]
        } -result {1 1 1}
    }
}

# Command line
test gmid-11.1 {ravgm lookup prints one quantity as name = number} -body {
    tool tclsh $root/bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt \
        --l 0.75 --vds 0.6 --vsb 0.3 --vgs 0.15 --quantity cgg_w --tables [smallTable plain]
} -result {cgg_w = 3.8}

test gmid-11.2 {ravgm lookup prints every quantity at a gm/ID} -body {
    set output [tool tclsh $root/bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt \
        --l 1 --vds 0.45 --gm_id 21 --tables [smallTable plain]]
    list [llength [split $output \n]] [regexp -line {^vgs = 0.25$} $output]
} -result {18 1}

test gmid-11.3 {ravgm stops with a message and exit code 1 on the kit nokit} -body {
    list [catch {tool tclsh $root/bin/ravgm sweep --kit nokit 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {ravgm sweep: unknown kit 'nokit'; the kits are: sg13g2, sky130}}

test gmid-11.4 {ravgm lookup stops on a point outside the table} -body {
    list [catch {tool tclsh $root/bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt \
        --l 3 --vgs 0.1 --tables [smallTable plain] 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {ravgm lookup: L = 3 um is outside the table's range of 0.5 to 2 um}}

test gmid-11.5 {ravgm lookup takes --id_w} -body {
    tool tclsh $root/bin/ravgm lookup --kit sky130 --device nfet_01v8 --corner tt \
        --l 1 --id_w 10.25 --quantity vgs --tables [smallTable plain]
} -result [format "vgs = %.5g" $crossing]

# ID/W lookups on the committed tables
# The VGS lookup takes ID/W along a straight line, while the ID/W lookup takes
# it on the logarithm, so a round trip in weak inversion parts by up to about
# 2 mV between grid points. The round trip is held at gm/ID of 10 /V and below.
foreach kit [ravgm::kit::names] {
    foreach device [ravgm::kit::devices $kit] {
        test gmid-12.$device "VGS of $device comes back within 1 mV through ID/W at L = 1 um" -body {
            set table [ravgm::table $kit $device tt]
            set problems {}
            foreach gmid {10 8 5} {
                set vgs [ravgm::lookup $table vgs l 1 gm_id $gmid]
                set density [ravgm::lookup $table id_w l 1 vgs $vgs]
                set back [ravgm::lookup $table vgs l 1 id_w $density]
                puts [format "%s: VGS %.4f V, ID/W %.4g uA/um, VGS back %.4f V" $device $vgs $density $back]
                if {abs($back - $vgs) > 1e-3} {
                    lappend problems [format "VGS %.4f V came back as %.4f V" $vgs $back]
                }
            }
            join $problems \n
        } -result ""
    }
}

# Interpolate two rows on the logarithm of ID/W by hand
proc logBlend {first second target} {
    set fraction [expr {log($target / [lindex $first 2]) / log([lindex $second 2] / [lindex $first 2])}]
    return [lmap a $first b $second {expr {$a + ($b - $a) * $fraction}}]
}

test gmid-12.hand {an ID/W lookup in weak inversion equals a blend of two rows on the logarithm} -body {
    set table [ravgm::table sky130 nfet_01v8 tt]
    set data $ravgm::gmid::tables($table)
    set axes [dict get $data axes]
    set key [list [lsearch -real [dict get $axes l] 1] [lsearch -real [dict get $axes vds] 0.9] 0]
    set rows [dict get $data blocks $key]
    set index [lsearch -index 2 -real -bisect $rows 0.01]
    lassign [logBlend [lindex $rows $index] [lindex $rows $index+1] 0.01] vgs gmid
    lassign [lindex $rows $index] vgs1 gmid1 idw1
    lassign [lindex $rows $index+1] vgs2 gmid2 idw2
    set straight [expr {$vgs1 + ($vgs2 - $vgs1) * (0.01 - $idw1) / ($idw2 - $idw1)}]
    set answer [ravgm::lookup $table all l 1 vds 0.9 id_w 0.01]
    puts [format "nfet_01v8 at 0.01 uA/um: VGS %.5f V by hand on the logarithm, %.5f V on a straight line, %.5f V looked up" \
        $vgs $straight [dict get $answer vgs]]
    list [near [dict get $answer vgs] $vgs] [near [dict get $answer gm_id] $gmid] [near [dict get $answer id_w] 0.01] \
        [expr {abs($straight - $vgs) > 1e-3}]
} -result {ok ok ok 1}

# Between lengths the ID/W lookup and the gm/ID lookup take different paths
# through the same rows, so each is held against the other.
test gmid-12.between {an ID/W lookup between lengths agrees with the gm/ID lookup it came from} -body {
    set problems {}
    foreach kit [ravgm::kit::names] {
        foreach device [ravgm::kit::devices $kit] {
            set table [ravgm::table $kit $device tt]
            foreach l {0.6 1.25 3 6} {
                set forward [ravgm::lookup $table all l $l gm_id 12]
                set back [ravgm::lookup $table all l $l id_w [dict get $forward id_w]]
                set line [format "%s at L %g um: gm/ID 12 /V at VGS %.4f V, back through ID/W %.4g uA/um gm/ID %.3f /V at VGS %.4f V" \
                    $device $l [dict get $forward vgs] [dict get $forward id_w] [dict get $back gm_id] [dict get $back vgs]]
                puts $line
                if {![within [dict get $back gm_id] 12 0.02] || abs([dict get $back vgs] - [dict get $forward vgs]) > 2e-3} {
                    lappend problems $line
                }
            }
        }
    }
    join $problems \n
} -result ""

cleanupTests
