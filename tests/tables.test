# Transcapacitances of the gm/ID tables

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/tables
file delete -force $scratch
file mkdir $scratch
set sizing $root/designs/ota/sky130/sizing.tcl

# Run ravgm and return its exit code and output
proc ravgm {args} {
    set code [catch {tool [info nameofexecutable] $::root/bin/ravgm {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

# Table columns and optrans entries
# Each transcapacitance column must be summed from the same terms as the
# optrans entry that ravgm opmodel reads.
set pairs {cdg dg cds ds csg sg csd sd css ss}

foreach kit [ravgm::kit::names] {
    test tables-1.$kit "the $kit quantities form each transcapacitance as its optrans entry does" -body {
        set data [ravgm::kit::load $kit]
        set problems {}
        foreach {quantity key} $pairs {
            set mine [lsort [dict get $data quantities $quantity]]
            set theirs [lsort [dict get $data optrans $key]]
            if {$mine ne $theirs} {
                lappend problems "$quantity {$mine} is not optrans $key {$theirs}"
            }
        }
        join $problems \n
    } -result ""
}

test tables-1.columns {every transcapacitance column is swept, read by a lookup and given a unit} -body {
    list [lmap {quantity key} $pairs {expr {"${quantity}_w" in $ravgm::sweep::columns}}] \
        [lmap {quantity key} $pairs {expr {"${quantity}_w" in $ravgm::gmid::values}}] \
        [lmap {quantity key} $pairs {dict get $ravgm::sweep::units ${quantity}_w}]
} -result {{1 1 1 1 1} {1 1 1 1 1} {fF/um fF/um fF/um fF/um fF/um}}

test tables-1.kit {a kit file that forms no css stops the sweep before ngspice runs} -body {
    set data [ravgm::kit::load sky130]
    set saved $ravgm::kit::loaded
    dict set ravgm::kit::loaded sky130 [dict set data quantities [dict remove [dict get $data quantities] css]]
    set out $scratch/nocss
    set code [catch {ravgm::sweep::table sky130 nfet_01v8 tt $out $out/run} message]
    set ravgm::kit::loaded $saved
    list $code $message [file exists $out/run]
} -result {1 {kit file of sky130 gives no 'css' in its quantities, so no table can be swept} 0}

# Broken copies of the committed tables
# The edit is a command prefix that gets a table's lines and returns them changed.
proc brokenTables {name edit} {
    set folder $::scratch/$name
    file delete -force $folder
    file mkdir $folder
    file copy $::root/data/gmid/sky130 $folder/sky130
    set path $folder/sky130/pfet_01v8_lvt_ff_cold_high.tsv
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set changed [{*}$edit $lines]
    if {$changed eq $lines} {
        error "the edit $name did not change $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $changed \n]
    close $channel
    return $folder
}

# Drop one column from the header and every row
proc dropColumn {name lines} {
    set header [lsearch -regexp $lines {^[a-z]}]
    set index [lsearch -exact [split [lindex $lines $header] \t] $name]
    return [lmap line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} {
            set line
        } else {
            join [lreplace [split $line \t] $index $index] \t
        }
    }]
}

# Garble one value of a column in the 100th row
proc garbleColumn {name lines} {
    set header [lsearch -regexp $lines {^[a-z]}]
    set index [lsearch -exact [split [lindex $lines $header] \t] $name]
    set row [expr {$header + 100}]
    set fields [split [lindex $lines $row] \t]
    lset fields $index "[lindex $fields $index]x"
    return [lreplace $lines $row $row [join $fields \t]]
}

foreach {number column} {1 css_w 2 csg_w} {
    test tables-2.$number "a table without its $column column stops the sizer with the table's name" -body {
        set tables [brokenTables no_$column [list dropColumn $column]]
        set out $scratch/sized_no_$column
        lassign [ravgm size --kit sky130 --spec $root/designs/ota/spec.tcl --tables $tables --out $out] code output
        list $code [string match "*$tables/sky130/pfet_01v8_lvt_ff_cold_high.tsv has no column $column*" $output] \
            [file exists $out]
    } -result {1 1 0}
}

foreach {number column} {3 cds_w 4 csd_w} {
    test tables-2.$number "a garbled $column value stops the sizer with the table's name and line" -body {
        set tables [brokenTables garbled_$column [list garbleColumn $column]]
        set out $scratch/sized_garbled_$column
        lassign [ravgm size --kit sky130 --spec $root/designs/ota/spec.tcl --tables $tables --out $out] code output
        list $code [regexp "$tables/sky130/pfet_01v8_lvt_ff_cold_high.tsv line \\d+: garbled value '\\S+x'" $output] \
            [file exists $out]
    } -result {1 1 0}
}

# Compare the table-built model with the opmodel-built one
# The bands are 1 degree of phase margin, 0.5 dB of gain margin and 0.05 of
# damping. A figure missing on either side, damping included, is a miss.
set bands {pm_deg 1.0 gm_db 0.5 damping 0.05}

proc compare {tables opmodel} {
    set misses {}
    foreach {key band} $::bands {
        set mine ""
        set theirs ""
        if {[dict exists $tables $key]} {
            set mine [dict get $tables $key]
        }
        if {[dict exists $opmodel $key]} {
            set theirs [dict get $opmodel $key]
        }
        if {![ravgm::gmid::Number $mine] || ![ravgm::gmid::Number $theirs]} {
            lappend misses "$key: tables '$mine', opmodel '$theirs', a figure is missing"
        } elseif {abs($mine - $theirs) > $band} {
            lappend misses [format "%s: tables %.3f, opmodel %.3f, %.3f apart where %g is allowed" \
                $key $mine $theirs [expr {$mine - $theirs}] $band]
        }
    }
    return $misses
}

test tables-3.1 {a figure just inside its band agrees and one just past misses, in both orders} -body {
    set base {pm_deg 60 gm_db 10 damping 0.4}
    lmap {key step} {pm_deg 0.99 pm_deg 1.01 gm_db 0.49 gm_db 0.51 damping 0.049 damping 0.051} {
        set other [dict replace $base $key [expr {[dict get $base $key] + $step}]]
        list [llength [compare $base $other]] [llength [compare $other $base]]
    }
} -result {{0 0} {1 1} {0 0} {1 1} {0 0} {1 1}}

test tables-3.2 {a missing, empty or garbled figure on either side is a miss} -body {
    set base {pm_deg 60 gm_db 10 damping 0.4}
    list [llength [compare [dict remove $base gm_db] $base]] [llength [compare $base [dict replace $base damping ""]]] \
        [llength [compare [dict replace $base pm_deg 6O] $base]] [llength [compare $base [dict replace $base pm_deg NaN]]]
} -result {1 1 1 1}

# Build both models of the committed sizing at tt
# The table side is the sizer's own, with Cc at the sizing's value and
# without the wiring allowance, because the schematic has none. The opmodel
# side reads the xschem netlist of the committed schematic, whose instance
# names are in upper case, so they are lowered to the nodal model's names.
puts "tables: table-built model of the committed SKY130 sizing at tt"
set sized [ravgm::schematic::sizing sky130 $sizing]
set spec [ravgm::size::spec [file join $root [dict get $sized spec]]]
set plan [ravgm::size::Plan $spec sky130]
set tt [ravgm::size::Point [ravgm::size::points sky130 $spec] tt]
ravgm::size::tables sky130 $spec [list $tt]
set op [ravgm::size::operate sky130 $tt [dict get $sized devices] $spec]
set built [dict remove [ravgm::size::values sky130 $op [expr {[dict get $sized cc] * [dict get $tt cap]}] \
    [dict get $spec fixed load] $plan] wiring coupling]

puts "tables: opmodel-built model of the committed SKY130 schematic at tt"
set netlist [ravgm::schematic::netlist sky130 $root/designs/ota/sky130/ota.sch $scratch/netlist]
set measured [ravgm::opmodel::measure sky130 $netlist {} tt $scratch/opmodel]
set read [ravgm::nodal::values [scratchFile ota_tt.tcl [ravgm::opmodel::text $measured 100e-12]]]
dict set read devices [dict map {device entry} [dict get $read devices] {
    set device [string tolower $device]
    set entry
}]

# Print both models' figures at one load and compare them
proc both {load} {
    set figures {}
    foreach {name values} [list tables $::built opmodel $::read] {
        dict set values cl $load
        dict set figures $name [ravgm::nodal::analyse $values]
    }
    foreach key {gbw_mhz pm_deg gm_db damping crossings} {
        puts [format "  %5.0f pF  %-9s tables %10s  opmodel %10s" [expr {$load * 1e12}] $key \
            [dict get $figures tables $key] [dict get $figures opmodel $key]]
    }
    return [compare [dict get $figures tables] [dict get $figures opmodel]]
}

test tables-4.1 {every device of the table-built model carries the five transcapacitances} -body {
    set problems {}
    dict for {device entry} [dict get $built devices] {
        set transcap [dict get $entry transcap]
        if {[dict keys $transcap] ne {dg ds sg sd ss} || [dict get $transcap dg] >= 0} {
            lappend problems "$device: $transcap"
        }
    }
    join $problems \n
} -result ""

puts [format "tables: Cc %.4g F in the sizing, %.4g F in the schematic" [dict get $built cc] [dict get $read cc]]
test tables-4.2 {the table-built model agrees with the opmodel-built one at tt and 100 pF} -body {
    join [both 100e-12] \n
} -result ""

# Every table holds the junctions of one finger with diffusion of its own,
# where the drawn device shares them between fingers. Cdb of the multi-finger
# devices then reads 1.35 to 1.74 times and Csb up to 1.41 times the
# operating point's, and the table side reads the gain margin low: 14.42 dB
# against 15.16 dB at 50 pF. The transcapacitances agree within 2 percent
# device by device, and with the operating point's Cdb and Csb put in, the
# table side reads 15.34 dB.
miss tables-4.3 {the table-built model agrees with the opmodel-built one at tt and 50 pF} ravgm \
    "result: gm_db: tables *, opmodel *apart where 0.5 is allowed*" -body {
    join [both 50e-12] \n
} -result ""

cleanupTests
