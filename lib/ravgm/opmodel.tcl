# Small-signal values from an ngspice operating point

namespace eval ravgm::opmodel {
    variable ports {vdd vss inp inn out ibias}
    variable keys {id gm gds gmbs cgs cgd cgb cdb csb}
    variable bench [file join $ravgm::kit::root designs ota benches op.spice]
}

# Read the lines of a SPICE file
# Continuation lines are joined, comments are dropped and the spaces around
# an equals sign are taken out, so that every parameter is one word.
proc ravgm::opmodel::Lines {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s)[$;].*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return [lmap line $lines {regsub -all {\s*=\s*} $line =}]
}

# Split a SPICE line into words
proc ravgm::opmodel::Words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Read the subcircuits of some netlists
# The result maps a cell's name in lower case to its name, ports, elements and file.
proc ravgm::opmodel::Cells {files} {
    set cells {}
    foreach file $files {
        if {![file isfile $file]} {
            error "netlist $file does not exist"
        }
        set cell ""
        foreach line [Lines $file] {
            set words [Words $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set cell [string tolower [lindex $words 1]]
                if {[dict exists $cells $cell]} {
                    error "cell [lindex $words 1] is defined in both [dict get $cells $cell file] and $file"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || [string tolower $word] eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set cells $cell [dict create name [lindex $words 1] ports $ports elements {} file $file]
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [string index $first 0] ne "."} {
                dict with cells $cell {
                    lappend elements $words
                }
            }
        }
    }
    return $cells
}

# Split an instance into its nodes and the cell that it calls
# The cell is the last word before the parameters.
proc ravgm::opmodel::Instance {words} {
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word] || [string tolower $word] eq "params:"} {
            break
        }
        lappend rest $word
    }
    return [list [lrange $rest 0 end-1] [lindex $rest end]]
}

# Find the kit devices and the capacitors below one cell
# Devices are read in the ota cell only. Capacitors are C elements or kit
# capacitors at any depth, each with its ngspice probe.
proc ravgm::opmodel::Walk {kit cells cell path devicesName capacitorsName} {
    upvar 1 $devicesName devices $capacitorsName capacitors
    set data [ravgm::kit::load $kit]
    set models {}
    foreach device [ravgm::kit::devices $kit] {
        dict set models [string tolower [dict get [ravgm::kit::device $kit $device] model]] $device
    }
    set shown [dict get $cells $cell name]
    foreach words [dict get $cells $cell elements] {
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            c {
                lappend capacitors $path.$name "@c.$path.$name\[capacitance\]"
                continue
            }
            m {
                error "$name in cell $shown is a MOS element that no device of kit $kit describes"
            }
            x {}
            default {
                continue
            }
        }
        lassign [Instance $words] nodes master
        set key [string tolower $master]
        if {[dict exists $models $key]} {
            if {$cell ne "ota"} {
                error "$name in cell $shown is a transistor below the ota cell; only transistors of the ota cell itself are read"
            }
            if {[llength $nodes] != 4} {
                error "$name in cell ota has [llength $nodes] nodes, where a $master has drain, gate, source and bulk"
            }
            lappend devices [string range $name 1 end] [dict create nodes $nodes device [dict get $models $key] words $words]
        } elseif {[dict exists $data capacitors $key]} {
            lappend capacitors $path.$name [string map [list <path> $path.$name] [dict get $data capacitors $key]]
        } elseif {[dict exists $cells $key]} {
            Walk $kit $cells $key $path.$name devices capacitors
        } else {
            error "$name in cell $shown calls $master, which is neither a device of kit $kit nor a cell of the netlists read"
        }
    }
}

# Find the devices and the Miller capacitor of the ota cell
proc ravgm::opmodel::Parts {kit cells files} {
    variable ports
    if {![dict exists $cells ota]} {
        error "no subcircuit 'ota' in [join $files {, }]"
    }
    set found [dict get $cells ota ports]
    if {[string tolower $found] ne $ports} {
        error "subcircuit ota of [dict get $cells ota file] has the ports '$found', where the bench wants '$ports'"
    }
    set devices {}
    set capacitors {}
    Walk $kit $cells ota xdut devices capacitors
    if {![llength $devices]} {
        error "subcircuit ota of [dict get $cells ota file] holds no device of kit $kit"
    }
    set names [lmap {name probe} $capacitors {set name}]
    if {![llength $names]} {
        error "subcircuit ota of [dict get $cells ota file] holds no capacitor, so Cc cannot be read"
    }
    if {[llength $names] > 1} {
        error "subcircuit ota holds [llength $names] capacitors ([join $names {, }]), so Cc is not known"
    }
    return [list $devices [lindex $capacitors 1]]
}

# Write the deck of the follower at one corner
# The follower is that of the op bench, whose own control section is replaced.
# The corner's vdd comes last because the last .param wins.
proc ravgm::opmodel::Deck {kit corner files devices probe} {
    variable bench
    set data [ravgm::kit::load $kit]
    set place [ravgm::kit::corner $kit $corner]
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set body {}
    set skip 0
    foreach line [lrange [split $text \n] 1 end] {
        set word [string tolower [lindex [Words $line] 0]]
        if {$word eq ".control"} {
            set skip 1
        } elseif {$word eq ".endc"} {
            set skip 0
        } elseif {!$skip && $word ne ".end"} {
            lappend body $line
        }
    }

    set lines [list "* Operating point of the OTA at $corner ($kit)"]
    lappend lines [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data models]]]
    lappend lines ".temp [dict get $place temp]"
    foreach file $files {
        lappend lines ".include \"[file normalize $file]\""
    }
    lappend lines {*}$body ".param vdd=[dict get $place vdd]" ".control" "save all"
    dict for {name probes} [Probes $kit $devices] {
        lappend lines "save [join [dict values $probes]]"
    }
    lappend lines "save $probe" "op"
    dict for {name probes} [Probes $kit $devices] {
        lappend lines "print [join [dict values $probes]]"
    }
    lappend lines "print $probe" "print [join [lsort -unique [lsearch -all -inline -not -exact [dict values [Nets $devices]] 0]]]" ".endc" ".end"
    return [join $lines \n]\n
}

# Name the probe of each op parameter of each device
proc ravgm::opmodel::Probes {kit devices} {
    set data [ravgm::kit::load $kit]
    set names {}
    set sums [dict get $data opmodel]
    if {[dict exists $data optrans]} {
        lappend sums {*}[dict get $data optrans]
    }
    foreach {key terms} $sums {
        foreach term $terms {
            set name [string range $term 1 end]
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set probes {}
    dict for {device entry} $devices {
        set model [dict get [ravgm::kit::device $kit [dict get $entry device]] model]
        foreach name $names {
            dict set probes $device $name \
                [string map [list <path> xdut.x$device <model> $model <quantity> $name] [dict get $data opprobe]]
        }
    }
    return $probes
}

# Name the voltage of vdd and of each node of the devices
# A port of ota is the net that the bench's xdut line ties it to.
proc ravgm::opmodel::Nets {devices} {
    variable bench
    variable ports
    set top {}
    foreach line [Lines $bench] {
        set words [Words $line]
        if {[string tolower [lindex $words 0]] eq "xdut"} {
            foreach port $ports net [lrange $words 1 end-1] {
                dict set top $port $net
            }
        }
    }
    if {[dict size $top] != [llength $ports]} {
        error "$bench has no xdut line with the ports $ports"
    }
    set nets [dict create vdd "v([dict get $top vdd])"]
    dict for {device entry} $devices {
        foreach node [dict get $entry nodes] {
            set port [string tolower $node]
            if {[dict exists $top $port]} {
                set net [dict get $top $port]
                dict set nets $node [expr {$net in {0 gnd} ? 0 : "v($net)"}]
            } else {
                dict set nets $node "v(xdut.$node)"
            }
        }
    }
    return $nets
}

# Read one value that ngspice printed
proc ravgm::opmodel::Value {printed probe what} {
    set key [string tolower $probe]
    if {![dict exists $printed $key]} {
        error "ngspice printed no $what ($probe)"
    }
    set value [dict get $printed $key]
    if {![ravgm::gmid::Number $value]} {
        error "garbled value '$value' of $what ($probe)"
    }
    return [expr {double($value)}]
}

# Add up the signed op parameters of one device
proc ravgm::opmodel::Sum {printed probes terms device} {
    set sum 0.0
    foreach term $terms {
        set name [string range $term 1 end]
        set part [Value $printed [dict get $probes $name] "$name of device $device"]
        set sum [expr {[string index $term 0] eq "-" ? $sum - $part : $sum + $part}]
    }
    return $sum
}

# Run the operating point and read every device
# The run goes into the folder given, or else into
# build/opmodel/KIT_CORNER_NAME. The result holds the devices, cc, the node
# voltages, the instance lines, the run folder and the seconds that ngspice took. The current and conductances
# are taken as magnitudes, because their sign follows the polarity in some
# models. A capacitance below zero is refused, because the two-terminal form
# does not hold for that device.
proc ravgm::opmodel::measure {kit netlist cells corner {folder ""}} {
    variable keys
    set data [ravgm::kit::load $kit]
    ravgm::kit::corner $kit $corner
    foreach key {opmodel opprobe capacitors} {
        if {![dict exists $data $key]} {
            error "kit file of $kit sets no '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $data opmodel $key]} {
            error "kit file of $kit gives no '$key' in its opmodel"
        }
    }
    set files [concat [list $netlist] $cells]
    set all [Cells $files]
    lassign [Parts $kit $all $files] devices probe

    # Run in a fresh folder
    if {$folder eq ""} {
        set name [file rootname [file tail $netlist]]
        set folder [file join $ravgm::kit::root build opmodel ${kit}_${corner}_$name]
    }
    file delete -force $folder
    file mkdir $folder
    puts stderr "opmodel $kit $corner: [dict size $devices] devices of $netlist in $folder"
    set start [clock milliseconds]
    set log [ravgm::sweep::simulate $kit $folder [Deck $kit $corner $files $devices $probe]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts stderr [format "opmodel %s %s: ngspice took %.1f s" $kit $corner $seconds]

    # Read every printed value
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> label value]} {
            dict set printed [string tolower $label] $value
        }
    }

    # Check the supply against the corner's
    set voltages {}
    dict for {node net} [Nets $devices] {
        dict set voltages $node [expr {$net eq "0" ? 0.0 : [Value $printed $net "voltage of node $node"]}]
    }
    set vdd [dict get [ravgm::kit::corner $kit $corner] vdd]
    if {abs([dict get $voltages vdd] - $vdd) > 1e-6} {
        error "the follower ran at vdd = [dict get $voltages vdd] V, not the $vdd V of corner $corner"
    }

    # Add up each value from the op parameters
    set probes [Probes $kit $devices]
    set found {}
    dict for {device entry} $devices {
        set values [dict create nodes [dict get $entry nodes] model [dict get $entry device]]
        foreach key $keys {
            set sum [Sum $printed [dict get $probes $device] [dict get $data opmodel $key] $device]
            if {$key in {id gm gds gmbs}} {
                set sum [expr {abs($sum)}]
            }
            if {$sum <= 0} {
                error "$key of device $device comes out as $sum from [dict get $data opmodel $key], where it must be positive"
            }
            dict set values $key $sum
        }
        if {[dict exists $data optrans]} {
            set transcap {}
            foreach {key terms} [dict get $data optrans] {
                dict set transcap $key [Sum $printed [dict get $probes $device] $terms $device]
            }
            dict set values transcap $transcap
        }
        dict set found $device $values
    }
    set cc [Value $printed $probe "capacitance of the Miller capacitor"]
    if {$cc <= 0} {
        error "the Miller capacitor ($probe) is $cc F"
    }
    set instances [dict map {device entry} $devices {dict get $entry words}]
    return [dict create kit $kit corner $corner netlist $netlist cc $cc devices $found \
        voltages $voltages instances $instances folder $folder seconds $seconds]
}

# Check a load capacitance in farads
proc ravgm::opmodel::farads {cl} {
    if {![ravgm::gmid::Number $cl] || $cl <= 0} {
        error "load capacitance '$cl' is not a positive number of farads"
    }
    return [expr {double($cl)}]
}

# Write the result as the dict that the nodal model reads
proc ravgm::opmodel::text {result cl} {
    variable keys
    set cl [farads $cl]
    set lines [list \
        "# Small-signal values of [dict get $result netlist] at [dict get $result corner], written by ravgm opmodel" \
        "kit [dict get $result kit]" \
        "corner [dict get $result corner]" \
        "netlist [list [dict get $result netlist]]" \
        "cl $cl" \
        "cc [format %.7g [dict get $result cc]]" \
        "devices \{"]
    dict for {device values} [dict get $result devices] {
        set entry [list nodes [dict get $values nodes] model [dict get $values model]]
        foreach key $keys {
            lappend entry $key [format %.7g [dict get $values $key]]
        }
        if {[dict exists $values transcap]} {
            lappend entry transcap [dict map {key value} [dict get $values transcap] {format %.7g $value}]
        }
        lappend lines "    [list $device $entry]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Write the dict to a file
proc ravgm::opmodel::write {text path} {
    return [ravgm::kit::save $text $path]
}
