# gm/ID sweeps

namespace eval ravgm::sweep {
    variable ngspice ngspice
    variable columns {l vgs vds vsb gm_id id_w gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat vth gmbs_id csb_w
        cdg_w cds_w csg_w csd_w css_w}
    variable faulty {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|failed!|no such vector|undefined parameter|unable to open|warning from checkvalid|unknown subckt|could not find|no convergence|misplaced operator|formula\(\) error}
    variable units {l um vgs V vds V vsb V gm_id 1/V id_w uA/um gm_gds V/V ft GHz
        cgg_w fF/um cgs_w fF/um cgd_w fF/um cdd_w fF/um vdsat V vth V gmbs_id 1/V csb_w fF/um
        cdg_w fF/um cds_w fF/um csg_w fF/um csd_w fF/um css_w fF/um}

    # Quantities that the kit file must form, the transcapacitances last
    variable transcaps {cdg cds csg csd css}
    variable needed [concat {id gm gds vth vdsat cgg cgs cgd cdd gmbs csb} $transcaps]
}

# Name the table of a device at a corner
proc ravgm::sweep::path {out kit device corner} {
    return [file join $out $kit ${device}_$corner.tsv]
}

# List the VGS points of a kit's grid
proc ravgm::sweep::steps {kit} {
    lassign [dict get [ravgm::kit::load $kit] vgs] start stop step
    set points {}
    for {set index 0} {$index <= round(($stop - $start) / $step)} {incr index} {
        lappend points [expr {$start + $index * $step}]
    }
    return $points
}

# Name the probe of each raw quantity of each length
# The result maps an instance number to a dict of quantity and probe.
proc ravgm::sweep::Probes {kit device} {
    set entry [ravgm::kit::device $kit $device]
    set names {}
    foreach {quantity terms} [dict get [ravgm::kit::load $kit] quantities] {
        foreach term $terms {
            set name [string range $term 1 end]
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set probes {}
    set index 0
    foreach length [dict get $entry lengths] {
        incr index
        foreach name $names {
            dict set probes $index $name \
                [string map [list <name> $index <model> [dict get $entry model] <quantity> $name] [dict get $entry probe]]
        }
    }
    return $probes
}

# Write the deck of one device at one corner
# One instance per length shares the gate, drain and body sources, so the
# models load once for the whole table. A PMOS has its gate, drain and body
# voltages mirrored about its source.
proc ravgm::sweep::deck {kit device corner} {
    set data [ravgm::kit::load $kit]
    set entry [ravgm::kit::device $kit $device]
    set place [ravgm::kit::corner $kit $corner]
    set model [dict get $entry model]
    set sign [expr {[dict get $entry polarity] eq "p" ? -1 : 1}]
    set width [dict get $data finger_width]
    lassign [dict get $data vgs] start stop step

    set lines [list "* gm/ID sweep of $device at $corner ($kit)"]
    lappend lines [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data models]]]
    lappend lines ".temp [dict get $place temp]" "vg g 0 0" "vd d 0 0" "vb b 0 0"
    set index 0
    foreach length [dict get $entry lengths] {
        incr index
        lappend lines [string map [list <name> $index <d> d <g> g <s> 0 <b> b <model> $model <w> $width <l> $length] \
            [dict get $entry instance]]
    }
    set probes [concat {*}[lmap names [dict values [Probes $kit $device]] {dict values $names}]]

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save [join $probes]"
    set run 0
    foreach vsb [dict get $data vsb] {
        foreach vds [dict get $data vds] {
            incr run
            lappend lines "alter vb dc = [expr {-$sign * $vsb}]" "alter vd dc = [expr {$sign * $vds}]" \
                "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
                "wrdata sweep_$run.txt [join $probes]" "echo progress $run vsb $vsb vds $vds"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read the ngspice version
proc ravgm::sweep::version {} {
    variable ngspice
    if {[catch {exec {*}$ngspice -v 2>@1} text] && ![regexp {ngspice-\S+} $text]} {
        error "ngspice could not be run to read its version: $text"
    }
    if {![regexp {(ngspice-[^\s:]+)} $text -> version]} {
        error "ngspice -v printed no version"
    }
    return $version
}

# List the lines of an ngspice log that make its results worthless
# ngspice -b exits 0 after many errors, such as an alter of a missing source,
# and writes its data all the same, so the log is read line by line.
proc ravgm::sweep::faults {log} {
    variable faulty
    return [lsearch -all -inline -regexp [split $log \n] $faulty]
}

# Name the included netlist and line that the first error of a log points at
# ngspice prints "Netlist line no. N" with the line number inside the file
# that holds the card, but not the file, and echoes a bad value as |w|=|2o5|.
# The included netlists are searched for that value at line N, then at any
# line. Where nothing is found the included netlists are named. A deck that
# includes no netlist gives nothing.
proc ravgm::sweep::Place {folder deck log} {
    variable faulty
    set netlists [lmap {- path} [regexp -all -inline -line {(?i)^\s*\.include\s+"?([^"\s]+)"?} $deck] {
        file join $folder $path
    }]
    if {![llength $netlists]} {
        return ""
    }
    set lines [split $log \n]
    set first [lsearch -regexp $lines $faulty]
    set number ""
    regexp {^\s*Netlist line no\. (\d+):} [lindex $lines $first-1] -> number

    # Take the echoed value from the rest of the same card's messages
    set value ""
    foreach line [lrange $lines $first $first+8] {
        if {[regexp {^\s*Netlist line no\. (\d+):} $line -> other] && $other ne $number} break
        if {[regexp {\|(\w+)\|=\|([^|]*)\|\s*$} $line -> name given]} {
            set value [string tolower "$name=$given"]
            break
        }
    }

    # Search the line that ngspice names first, then every line
    if {$value ne ""} {
        foreach exact {1 0} {
            foreach netlist $netlists {
                set at [Card $netlist $value [expr {$exact ? $number : ""}]]
                if {$at ne ""} {
                    return " at $value in line $at of $netlist"
                }
            }
        }
    }
    set where [expr {$number eq "" ? "" : " at netlist line $number"}]
    if {$value ne ""} {
        return "$where ($value), held by none of the included netlists [join $netlists {, }]"
    }
    return "$where (included netlists [join $netlists {, }])"
}

# Find the line of a netlist whose card holds a parameter value
# The card is its line with the continuation lines below it, in lower case
# and with no spaces around an equals sign, and the value must be one of its
# words. number limits the search to one line. The result is the line
# number, or nothing.
proc ravgm::sweep::Card {netlist value number} {
    if {[catch {open $netlist} channel]} {
        return ""
    }
    set lines [split [read $channel] \n]
    close $channel
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        if {$number ne "" && $index != $number - 1} continue
        set card [lindex $lines $index]
        set next [expr {$index + 1}]
        while {$next < $count && [string index [string trimleft [lindex $lines $next]] 0] eq "+"} {
            append card " " [string range [string trimleft [lindex $lines $next]] 1 end]
            incr next
        }
        set card [string trim [regsub -all {\s+} [regsub -all {\s*=\s*} [string tolower $card] =] " "]]
        set words [lmap word [split $card " "] {regsub {=['"\{]+} [string trim $word "'\"\{\}"] =}]
        if {$value in $words} {
            return [expr {$index + 1}]
        }
    }
    return ""
}

# Run a deck of a kit in its own folder and return the log
# Lines that start with "progress" are shown as the run goes.
proc ravgm::sweep::simulate {kit folder text {label ""}} {
    variable ngspice
    set data [ravgm::kit::load $kit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set source [open [ravgm::kit::expand [dict get $data spiceinit]]]
    set init [read $source]
    close $source
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $init
    puts $channel "set num_threads=1"
    close $channel

    # Set the kit's environment for this run only
    set saved {}
    foreach {name value} [dict get $data environment] {
        dict set saved $name [array get ::env $name]
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    set failed [catch {
        set pipe [open |[list {*}$ngspice -b deck.sp 2>@1] r]
        set log {}
        while {[gets $pipe line] >= 0} {
            append log $line \n
            if {[regexp {^progress \d+ vsb (\S+) vds (\S+)} $line -> vsb vds]} {
                puts "  $label: VSB $vsb V, VDS $vds V swept"
                flush stdout
            }
        }
        close $pipe
    } message]
    cd $here
    dict for {name old} $saved {
        unset -nocomplain ::env($name)
        array set ::env $old
    }
    if {![info exists log]} {
        set log ""
    }
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $log
    close $channel

    # Take the first error line of the log, or else the exit status
    set faults [faults $log]
    if {[llength $faults]} {
        error "ngspice failed on $folder/deck.sp: [string trim [lindex $faults 0]][Place $folder $text $log]"
    }
    if {$failed} {
        error "ngspice failed on $folder/deck.sp: [string trim $message]"
    }
    return $log
}

# Read one wrdata file into a dict of columns
proc ravgm::sweep::Columns {file names points} {
    if {![file isfile $file]} {
        error "ngspice printed no data: $file is missing"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "ngspice printed [llength $rows] points in $file where the sweep has $points"
    }
    set found {}
    foreach name [concat [list v-sweep] $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "ngspice printed no column $name in $file"
        }
        dict set found $name [lmap row $rows {
            set value [lindex $row $index]
            if {![ravgm::gmid::Number $value]} {
                error "garbled value '$value' in $file"
            }
            set value
        }]
    }
    return $found
}

# Sweep one device at one corner and write its table
proc ravgm::sweep::table {kit device corner out {folder ""}} {
    variable columns
    variable units
    variable needed
    set data [ravgm::kit::load $kit]
    set entry [ravgm::kit::device $kit $device]
    set place [ravgm::kit::corner $kit $corner]
    if {$folder eq ""} {
        set folder [file join $ravgm::kit::root build sweep $kit ${device}_$corner]
    }
    set target [path $out $kit $device $corner]
    foreach quantity $needed {
        if {![dict exists $data quantities $quantity]} {
            error "kit file of $kit gives no '$quantity' in its quantities, so no table can be swept"
        }
    }

    # Remove the old outputs first, so that a failed run leaves no table
    file delete -force $folder $target
    file mkdir $folder [file dirname $target]
    set version [version]
    puts "sweep $kit $device $corner: [llength [dict get $entry lengths]] lengths in $folder"
    flush stdout
    simulate $kit $folder [deck $kit $device $corner] "$kit $device $corner"
    set rows [Rows $kit $device $folder]

    # Write to a scratch file and rename it, so that no half-written table is left
    set model [dict get $entry model]
    set lines [list \
        "# gm/ID table of $device ($model) at corner $corner" \
        "# Generated by ravgm sweep, do not edit. Remake it with the command below." \
        "# kit: $kit" \
        "# device: $device" \
        "# model: $model" \
        "# polarity: [dict get $entry polarity]" \
        "# corner: $corner" \
        "# process: [dict get $place process]" \
        "# temperature: [dict get $place temp]" \
        "# supply: [dict get $place vdd]" \
        "# finger_width: [dict get $data finger_width]" \
        "# ngspice: $version" \
        "# command: ravgm sweep --kit $kit --device $device --corner $corner" \
        "# units: [join [lmap {name unit} $units {set _ "$name $unit"}] {, }]" \
        [join $columns \t]]
    set text "[join $lines \n]\n"
    foreach row $rows {
        append text [join $row \t] \n
    }
    ravgm::kit::save $text $target
    puts "sweep $kit $device $corner: wrote [llength $rows] rows to $target"
    flush stdout
    return $target
}

# Turn each run's raw quantities into the table's rows
proc ravgm::sweep::Rows {kit device folder} {
    set data [ravgm::kit::load $kit]
    set entry [ravgm::kit::device $kit $device]
    set width [dict get $data finger_width]
    set points [llength [steps $kit]]
    set quantities [dict get $data quantities]
    set probes [Probes $kit $device]
    set names [concat {*}[lmap names [dict values $probes] {dict values $names}]]
    set rows {}
    set run 0
    foreach vsb [dict get $data vsb] {
        foreach vds [dict get $data vds] {
            incr run
            set found [Columns [file join $folder sweep_$run.txt] $names $points]
            set gates [dict get $found v-sweep]
            set index 0
            foreach length [dict get $entry lengths] {
                incr index
                for {set point 0} {$point < $points} {incr point} {
                    set value {}
                    foreach {quantity terms} $quantities {
                        set sum 0.0
                        foreach term $terms {
                            set part [lindex [dict get $found [dict get $probes $index [string range $term 1 end]]] $point]
                            set sum [expr {[string index $term 0] eq "-" ? $sum - $part : $sum + $part}]
                        }
                        dict set value $quantity $sum
                    }
                    lappend rows [Row $length [expr {abs([lindex $gates $point])}] $vds $vsb $value $width \
                        "$device L $length um, VDS $vds V, VSB $vsb V"]
                }
            }
        }
    }
    return $rows
}

# Work out one row of the table from the device's quantities
# The transcapacitances may be zero or negative, so only id, gds and cgg are
# held non-zero.
proc ravgm::sweep::Row {length vgs vds vsb value width where} {
    variable transcaps
    set id [expr {abs([dict get $value id])}]
    foreach quantity {id gds cgg} {
        if {[dict get $value $quantity] == 0} {
            error "ngspice gave $quantity = 0 for $where at VGS $vgs V, so the table's ratios cannot be formed"
        }
    }
    set twopi [expr {2 * acos(-1)}]
    set row [list [format %g $length] [format %g $vgs] [format %g $vds] [format %g $vsb]]
    foreach figure [list \
        [expr {[dict get $value gm] / $id}] \
        [expr {$id * 1e6 / $width}] \
        [expr {[dict get $value gm] / [dict get $value gds]}] \
        [expr {[dict get $value gm] / ($twopi * [dict get $value cgg]) / 1e9}] \
        [expr {[dict get $value cgg] * 1e15 / $width}] \
        [expr {[dict get $value cgs] * 1e15 / $width}] \
        [expr {[dict get $value cgd] * 1e15 / $width}] \
        [expr {[dict get $value cdd] * 1e15 / $width}] \
        [dict get $value vdsat] \
        [dict get $value vth] \
        [expr {[dict get $value gmbs] / $id}] \
        [expr {[dict get $value csb] * 1e15 / $width}] \
        {*}[lmap quantity $transcaps {expr {[dict get $value $quantity] * 1e15 / $width}}]] {
        lappend row [format %.4g $figure]
    }
    return $row
}
