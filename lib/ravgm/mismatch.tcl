# Threshold mismatch

namespace eval ravgm::mismatch {
    variable script [file normalize [info script]]
    variable pairs 30
    variable corner tt

    # Length, current and seed of each device kind
    # Every current sets gm/ID near 10 /V in a 5 um finger at L = 2 um, as the
    # tt gm/ID tables give it. Each kind has its own seed, so that the sampling
    # errors of the kinds are independent. Note that dVGS of a diode pair also
    # carries the current-factor mismatch divided by gm/ID, which the SG13G2
    # models draw as well (0.5 mV um for the NMOS at gm/ID = 10).
    variable bias {
        sky130 {
            nfet_01v8     {l 2 id 12e-6  seed 1}
            pfet_01v8     {l 2 id 3e-6   seed 2}
            pfet_01v8_lvt {l 2 id 1.6e-6 seed 3}
        }
        sg13g2 {
            sg13_lv_nmos  {l 2 id 14e-6  seed 1}
            sg13_lv_pmos  {l 2 id 3.5e-6 seed 2}
        }
    }
    variable rows {model w l id gm_id seed mean sigma avt}
}

# Name the mismatch file of a kit
proc ravgm::mismatch::path {kit {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $ravgm::kit::root data mismatch]
    }
    return [file join $folder $kit.tsv]
}

# Look up the bias of one device kind
proc ravgm::mismatch::Bias {kit device} {
    variable bias
    variable script
    ravgm::kit::device $kit $device
    if {![dict exists $bias $kit $device]} {
        error "no mismatch bias is set for $device of kit $kit in $script"
    }
    return [dict get $bias $kit $device]
}

# Load a kit that has a mismatch model line
proc ravgm::mismatch::Load {kit} {
    set data [ravgm::kit::load $kit]
    if {![dict exists $data mismatch]} {
        error "kit $kit sets no 'mismatch' model line"
    }
    return $data
}

# Write the deck of one device kind
# Every pair is two diodes fed by the same current, with source and bulk at
# ground. The gate of a PMOS diode is below ground, so its current is drawn
# out of the gate node.
proc ravgm::mismatch::deck {kit device} {
    variable pairs
    variable corner
    set data [Load $kit]
    set entry [ravgm::kit::device $kit $device]
    set place [ravgm::kit::corner $kit $corner]
    set settings [Bias $kit $device]
    set model [dict get $entry model]
    set width [dict get $data finger_width]
    set current [dict get $settings id]

    set lines [list "* Threshold mismatch of $device at $corner ($kit)"]
    lappend lines ".option seed=[dict get $settings seed]"
    lappend lines [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data mismatch]]]
    lappend lines ".temp [dict get $place temp]"
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            set node $side$pair
            lappend lines [string map [list <name> $node <d> $node <g> $node <s> 0 <b> 0 <model> $model \
                <w> $width <l> [dict get $settings l]] [dict get $entry instance]]
            if {[dict get $entry polarity] eq "p"} {
                lappend lines "i$node $node 0 dc $current"
            } else {
                lappend lines "i$node 0 $node dc $current"
            }
        }
    }

    lappend lines ".control" "set numdgt=15" "op"
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend lines "print v(a$pair) v(b$pair)"
    }
    lappend lines "print [join [dict values [Probes $kit $device]]]" ".endc" ".end"
    return [join $lines \n]\n
}

# Name the probes of the gm and ID of the first device
proc ravgm::mismatch::Probes {kit device} {
    set data [ravgm::kit::load $kit]
    set entry [ravgm::kit::device $kit $device]
    set probes {}
    foreach quantity {gm id} {
        foreach term [dict get $data quantities $quantity] {
            set name [string range $term 1 end]
            dict set probes $name [string map [list <name> a1 <model> [dict get $entry model] <quantity> $name] \
                [dict get $entry probe]]
        }
    }
    return $probes
}

# Read the values that ngspice printed as name = value
proc ravgm::mismatch::Printed {log} {
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set printed [string tolower $name] $value
        }
    }
    return $printed
}

# Work out the mean, sigma and AVT of samples in mV
# Sigma is that of a sample, with n - 1, and AVT is that of one device.
proc ravgm::mismatch::Figures {samples width length} {
    set count [llength $samples]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + $sample}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create mean $mean sigma $sigma avt [expr {$sigma / sqrt(2) * sqrt($width * $length)}]]
}

# Run the pairs of one device kind and return its entry
# The samples are the text written to the file, in mV. The mean, sigma and
# AVT are worked out from that text, so that a reader of the file gets exactly
# the same figures.
proc ravgm::mismatch::measure {kit device {folder ""}} {
    variable pairs
    set data [ravgm::kit::load $kit]
    set entry [ravgm::kit::device $kit $device]
    set settings [Bias $kit $device]
    if {$folder eq ""} {
        set folder [file join $ravgm::kit::root build mismatch $kit $device]
    }
    set text [deck $kit $device]
    file delete -force $folder
    file mkdir $folder
    puts "mismatch $kit $device: $pairs pairs at seed [dict get $settings seed] in $folder"
    flush stdout
    set printed [Printed [ravgm::sweep::simulate $kit $folder $text]]

    # Take the difference of the two |VGS| of each pair
    set sign [expr {[dict get $entry polarity] eq "p" ? -1 : 1}]
    set samples {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set first [ravgm::opmodel::Value $printed v(a$pair) "gate voltage of pair $pair"]
        set second [ravgm::opmodel::Value $printed v(b$pair) "gate voltage of pair $pair"]
        lappend samples [format %.6f [expr {$sign * ($first - $second) * 1e3}]]
    }

    # Refuse samples that the models did not draw
    # A model line that loads the nominal models gives every pair a dVGS of
    # zero, and pairs that share one draw give equal samples.
    set zeros [lsearch -all -real -exact $samples 0]
    if {[llength $zeros] || [llength [lsort -unique -real $samples]] != $pairs} {
        error "the $pairs pairs of $device do not all differ, so the kit's mismatch models drew no sample for each device; see $folder/run.log"
    }

    # Work out gm/ID of the first device
    set probes [Probes $kit $device]
    set gm [ravgm::opmodel::Sum $printed $probes [dict get $data quantities gm] a1]
    set id [ravgm::opmodel::Sum $printed $probes [dict get $data quantities id] a1]

    set width [dict get $data finger_width]
    set length [dict get $settings l]
    set figures [Figures $samples $width $length]
    set result [dict create device $device model [dict get $entry model] \
        w [format %g $width] l [format %g $length] id [format %g [expr {[dict get $settings id] * 1e6}]] \
        gm_id [format %.3g [expr {abs($gm / $id)}]] seed [dict get $settings seed] \
        mean [format %.4f [dict get $figures mean]] sigma [format %.4f [dict get $figures sigma]] \
        avt [format %.4f [dict get $figures avt]] samples $samples]
    puts "mismatch $kit $device: sigma(dVGS) [dict get $result sigma] mV, AVT [dict get $result avt] mV um"
    flush stdout
    return $result
}

# Measure every device kind of a kit and write its file
proc ravgm::mismatch::table {kit {out ""}} {
    variable pairs
    variable corner
    variable rows
    set data [Load $kit]
    set place [ravgm::kit::corner $kit $corner]
    set devices [ravgm::kit::devices $kit]
    foreach device $devices {
        Bias $kit $device
    }
    set target [path $kit $out]

    # Remove the old file first, so that a failed run leaves none
    file delete -force $target
    set version [ravgm::sweep::version]
    set results [lmap device $devices {measure $kit $device}]

    set lines [list \
        "# Threshold mismatch of the $kit devices at corner $corner" \
        "# Generated by ravgm sweep --mismatch, do not edit. Remake it with the command below." \
        "# kit: $kit" \
        "# corner: $corner" \
        "# process: [dict get $place process]" \
        "# temperature: [dict get $place temp]" \
        "# models: [string map [list <process> [dict get $place process]] [dict get $data mismatch]]" \
        "# pairs: $pairs" \
        "# ngspice: $version" \
        "# command: ravgm sweep --kit $kit --mismatch" \
        "# units: w um, l um, id uA, gm_id 1/V, mean mV, sigma mV, avt mV um, dvgs mV" \
        [join [concat name $devices] \t]]
    foreach row $rows {
        lappend lines [join [concat $row [lmap result $results {dict get $result $row}]] \t]
    }
    for {set index 0} {$index < $pairs} {incr index} {
        lappend lines [join [concat dvgs_[expr {$index + 1}] [lmap result $results {lindex [dict get $result samples] $index}]] \t]
    }
    ravgm::kit::save "[join $lines \n]\n" $target
    puts "mismatch $kit: wrote [llength $devices] device kinds to $target"
    flush stdout
    return $target
}

# Read the entry of one device kind from a kit's mismatch file
# Lengths are in um and voltages in V, so that avt is in V um. The mean, sigma
# and AVT of the file are held against those of its samples, to catch an edit.
proc ravgm::mismatch::entry {kit device {folder ""}} {
    variable rows
    ravgm::kit::device $kit $device
    set file [path $kit $folder]
    if {![file isfile $file]} {
        error "no mismatch data of kit $kit: $file is missing; make it with 'ravgm sweep --kit $kit --mismatch'"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set columns {}
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^#\s*(\w+):\s*(.*?)\s*$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {![llength $columns]} {
            set columns $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$file line $number: garbled row of [llength $fields] fields where the header has [llength $columns]"
        }
        if {[dict exists $found [lindex $fields 0]]} {
            error "$file line $number: row [lindex $fields 0] is given twice"
        }
        dict set found [lindex $fields 0] [list $number $fields]
    }
    if {[lindex $columns 0] ne "name"} {
        error "$file has no header row of device names"
    }
    if {![dict exists $header kit] || [dict get $header kit] ne $kit} {
        error "$file is not the mismatch file of kit $kit"
    }
    set column [lsearch -exact $columns $device]
    if {$column < 1} {
        error "$file holds no entry of $device"
    }

    # Take the device's column
    set entry [dict create device $device]
    set samples {}
    set names $rows
    for {set index 1} {[dict exists $found dvgs_$index]} {incr index} {
        lappend names dvgs_$index
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$file has no row $name"
        }
        lassign [dict get $found $name] number fields
        set value [lindex $fields $column]
        if {$name eq "model"} {
            dict set entry model $value
            continue
        }
        if {![ravgm::gmid::Number $value]} {
            error "$file line $number: garbled value '$value' of $name of $device"
        }
        if {[string match dvgs_* $name]} {
            lappend samples $value
        } else {
            dict set entry $name $value
        }
    }
    set count [llength $samples]
    if {[dict exists $header pairs] && $count != [dict get $header pairs]} {
        error "$file holds $count samples of $device where its header gives [dict get $header pairs] pairs"
    }
    if {$count < 2} {
        error "$file holds $count samples of $device, too few for a sigma"
    }

    # Check the file's figures against its samples
    set figures [Figures $samples [dict get $entry w] [dict get $entry l]]
    foreach name {mean sigma avt} {
        if {abs([dict get $entry $name] - [dict get $figures $name]) > 1e-4} {
            error "$file gives $name [dict get $entry $name] of $device, but its samples give [format %.4f [dict get $figures $name]]"
        }
    }

    dict set entry file $file
    dict set entry samples [lmap sample $samples {expr {$sample * 1e-3}}]
    foreach name {mean sigma avt} {
        dict set entry $name [expr {[dict get $entry $name] * 1e-3}]
    }
    dict set entry id [expr {[dict get $entry id] * 1e-6}]
    return $entry
}

# Read the AVT of one device kind in V um
proc ravgm::mismatch::avt {kit device {folder ""}} {
    return [dict get [entry $kit $device $folder] avt]
}
