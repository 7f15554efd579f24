# Threshold mismatch of the kits' devices

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/mismatch

# Read the rows of one device from a committed file as text
# This reads the file apart from ravgm::mismatch, so that the reader is held
# against a second parse.
proc committed {kit device} {
    set channel [open $::root/data/mismatch/$kit.tsv]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    set column -1
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {$column < 0} {
            set column [lsearch -exact $fields $device]
            continue
        }
        dict set rows [lindex $fields 0] [lindex $fields $column]
    }
    if {$column < 1} {
        error "data/mismatch/$kit.tsv has no column $device"
    }
    return $rows
}

proc samples {rows} {
    set found {}
    dict for {name value} $rows {
        if {[string match dvgs_* $name]} {
            lappend found $value
        }
    }
    return $found
}

# Write a copy of a committed file with some of its lines changed
# The edit is a command prefix that gets the list of lines and returns it changed.
proc variant {name kit edit} {
    set folder $::scratch/$name
    file delete -force $folder
    file mkdir $folder
    set channel [open $::root/data/mismatch/$kit.tsv]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $folder/$kit.tsv w]
    puts $channel [join [{*}$edit $lines] \n]
    close $channel
    return $folder
}

proc dropColumn {index lines} {
    return [lmap line $lines {
        if {[string index $line 0] eq "#"} {
            set line
        } else {
            join [lreplace [split $line \t] $index $index] \t
        }
    }]
}

proc setField {row index value lines} {
    set number [lsearch -regexp $lines "^$row\t"]
    set fields [lreplace [split [lindex $lines $number] \t] $index $index $value]
    return [lreplace $lines $number $number [join $fields \t]]
}

proc dropRow {row lines} {
    return [lsearch -all -inline -not -regexp $lines "^$row\t"]
}

# Committed files
foreach {kit device} {sky130 nfet_01v8 sky130 pfet_01v8 sky130 pfet_01v8_lvt sg13g2 sg13_lv_nmos sg13g2 sg13_lv_pmos} {
    test mismatch-1.1.$device "AVT of $device equals sigma of its own samples worked by hand" -body {
        set rows [committed $kit $device]
        set values [samples $rows]
        set count [llength $values]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) * ($value - $mean)}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
        set expected [expr {$sigma / sqrt(2.0) * sqrt([dict get $rows w] * [dict get $rows l])}]
        set avt [expr {[ravgm::mismatch::avt $kit $device] * 1e3}]
        puts [format "  %s %s: %d samples, sigma %.4f mV, AVT %.4f mV um" $kit $device $count $sigma $avt]
        list $count [expr {abs($avt - $expected) < 1e-4 ? "ok" : "$avt, expected $expected"}]
    } -result {30 ok}
}

test mismatch-1.2 {every committed sample differs from the others and from zero} -body {
    set faults {}
    foreach kit {sky130 sg13g2} {
        foreach device [ravgm::kit::devices $kit] {
            set values [samples [committed $kit $device]]
            if {[llength [lsort -unique -real $values]] != 30 || [llength [lsearch -all -real -exact $values 0]]} {
                lappend faults $device
            }
        }
    }
    set faults
} -result {}

test mismatch-1.3 {the entry holds the finger, the seed and the samples in V} -body {
    set entry [ravgm::mismatch::entry sg13g2 sg13_lv_pmos]
    set rows [committed sg13g2 sg13_lv_pmos]
    list [dict get $entry model] [dict get $entry w] [dict get $entry l] [dict get $entry seed] \
        [llength [dict get $entry samples]] \
        [expr {abs([lindex [dict get $entry samples] 0] - [dict get $rows dvgs_1] * 1e-3) < 1e-15}] \
        [expr {abs([dict get $entry sigma] - [dict get $rows sigma] * 1e-3) < 1e-15}] \
        [expr {abs([dict get $entry id] - [dict get $rows id] * 1e-6) < 1e-18}]
} -result {sg13_lv_pmos 5 2 2 30 1 1 1}

test mismatch-1.4 {each committed file records its corner and the command that remakes it} -body {
    lmap kit {sky130 sg13g2} {
        set channel [open $root/data/mismatch/$kit.tsv]
        set text [read $channel]
        close $channel
        list [regexp -line {^# corner: tt$} $text] [regexp -line {^# temperature: 27$} $text] \
            [regexp -line "^# command: ravgm sweep --kit $kit --mismatch\$" $text] \
            [regexp -line {^# ngspice: ngspice-\S+$} $text]
    }
} -result {{1 1 1 1} {1 1 1 1}}

# Refusals of the reader
test mismatch-2.1 {a missing file is refused with its path} -setup {
    file delete -force $scratch/missing
    file mkdir $scratch/missing
} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_nmos $scratch/missing
} -returnCodes error -match glob -result "no mismatch data of kit sg13g2: $scratch/missing/sg13g2.tsv is missing; make it with 'ravgm sweep --kit sg13g2 --mismatch'"

test mismatch-2.2 {a file without the device is refused} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_pmos [variant nopmos sg13g2 {dropColumn 2}]
} -returnCodes error -match glob -result "*/nopmos/sg13g2.tsv holds no entry of sg13_lv_pmos"

test mismatch-2.3 {a garbled sample is refused with its line} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_nmos [variant garbled sg13g2 {setField dvgs_5 1 1.2.3}]
} -returnCodes error -match glob -result "*/garbled/sg13g2.tsv line *: garbled value '1.2.3' of dvgs_5 of sg13_lv_nmos"

test mismatch-2.4 {a sample of nan is refused} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_nmos [variant nan sg13g2 {setField dvgs_7 1 nan}]
} -returnCodes error -match glob -result "*/nan/sg13g2.tsv line *: garbled value 'nan' of dvgs_7 of sg13_lv_nmos"

test mismatch-2.5 {a sample edited to another number no longer gives the file's sigma} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_nmos [variant edited sg13g2 {setField dvgs_3 1 9.000000}]
} -returnCodes error -match glob -result "*/edited/sg13g2.tsv gives mean * of sg13_lv_nmos, but its samples give *"

test mismatch-2.6 {a missing sample row is refused} -body {
    ravgm::mismatch::avt sg13g2 sg13_lv_nmos [variant short sg13g2 {dropRow dvgs_30}]
} -returnCodes error -match glob -result "*/short/sg13g2.tsv holds 29 samples of sg13_lv_nmos where its header gives 30 pairs"

test mismatch-2.7 {a device that the kit lacks is refused by the kit} -body {
    ravgm::mismatch::avt sg13g2 nfet_01v8
} -returnCodes error -match glob -result "kit sg13g2 has no device 'nfet_01v8'*"

# Command line
test mismatch-3.1 {an unknown kit stops the command and writes nothing} -setup {
    file delete -force $scratch/nokit
} -body {
    set code [catch {tool [info nameofexecutable] $root/bin/ravgm sweep --kit nokit --mismatch --out $scratch/nokit 2>@1} message]
    list $code $message [file exists $scratch/nokit] [file exists $root/data/mismatch/nokit.tsv] \
        [file exists $root/build/mismatch/nokit]
} -match glob -result {1 {ravgm sweep: unknown kit 'nokit'; the kits are: *} 0 0 0}

test mismatch-3.2 {--mismatch takes no --device} -body {
    set code [catch {tool [info nameofexecutable] $root/bin/ravgm sweep --kit sg13g2 --mismatch --device sg13_lv_nmos \
        --out $scratch/device 2>@1} message]
    list $code $message [file exists $scratch/device]
} -match glob -result {1 {ravgm sweep: --mismatch measures every device of the kit at tt, so it takes no --device or --corner*} 0}

test mismatch-3.3 {the deck sets its seed and places 30 pairs on the mismatch models} -body {
    set text [ravgm::mismatch::deck sky130 pfet_01v8]
    list [regexp -line {^\.option seed=2$} $text] \
        [regexp -line {^\.lib \S+/sky130\.lib\.spice tt_mm$} $text] \
        [llength [regexp -all -inline -line {^x[ab]\d+ } $text]] \
        [regexp -line {^ia1 a1 0 dc 3e-6$} $text]
} -result {1 1 60 1}

# Real runs
test mismatch-4.1 {a run of sg13_lv_nmos reproduces the committed samples exactly} -body {
    set header [ravgm::sweep::version]
    set channel [open $root/data/mismatch/sg13g2.tsv]
    regexp -line {^# ngspice: (\S+)$} [read $channel] -> recorded
    close $channel
    if {$header ne $recorded} {
        error "the committed samples were drawn by $recorded, but this ngspice is $header"
    }
    set result [ravgm::mismatch::measure sg13g2 sg13_lv_nmos $scratch/run]
    set rows [committed sg13g2 sg13_lv_nmos]
    list [expr {[dict get $result samples] eq [samples $rows]}] \
        [expr {[dict get $result sigma] eq [dict get $rows sigma]}] \
        [expr {[dict get $result avt] eq [dict get $rows avt]}] \
        [expr {[dict get $result gm_id] eq [dict get $rows gm_id]}]
} -result {1 1 1 1}

test mismatch-4.2 {nominal models in place of the mismatch ones stop the run} -setup {
    ravgm::kit::load sg13g2
    set saved [dict get $ravgm::kit::loaded sg13g2]
    dict set ravgm::kit::loaded sg13g2 mismatch [dict get $saved models]
} -body {
    ravgm::mismatch::measure sg13g2 sg13_lv_pmos $scratch/nominal
} -cleanup {
    dict set ravgm::kit::loaded sg13g2 $saved
} -returnCodes error -match glob -result "the 30 pairs of sg13_lv_pmos do not all differ, *"

cleanupTests
