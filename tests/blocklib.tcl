# Helpers of the opmodel and block tests

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

# Run a deck of a kit in a fresh folder under build/tests/opmodel
# The result is the log and the seconds that ngspice took.
proc runDeck {kit run text} {
    set folder $::root/build/tests/opmodel/$run
    file delete -force $folder
    file mkdir $folder
    set start [clock milliseconds]
    set log [ravgm::sweep::simulate $kit $folder $text]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "  %s: ngspice took %.1f s" $run $seconds]
    flush stdout
    return [list $log $seconds $folder]
}

# Read the numbers that a deck prints as name = value
proc printedValues {log names} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![ravgm::gmid::Number $value]} {
                error "garbled value '$value' of $name"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "the deck printed no $name"
        }
    }
    return $found
}

# Measure devices of an opmodel result on their own
# Copies of each device sit at its bias in the OTA, each copy with its own four
# sources. Copies at plus and minus 1 mV on one terminal give gm, gds and gmbs
# from the drain current. In one ac run at 1 MHz one copy has its gate driven,
# one its drain, one its source and one its bulk, and the currents of the
# other terminals give the capacitances. The result maps each device to its
# figures.
proc deviceBench {result devices} {
    set kit [dict get $result kit]
    set corner [dict get $result corner]
    set data [ravgm::kit::load $kit]
    set place [ravgm::kit::corner $kit $corner]
    set step 1e-3
    set copies {o {} {} gp g + gn g - dp d + dn d - bp b + bn b - g g ac d d ac s s ac b b ac}
    set names {id_fd gm_fd gds_fd gmbs_fd cgg_ac cgd_ac cdd_ac cgs_ac csb_ac cgb_ac cdg_ac}

    # Place the copies
    set lines [list "* Small-signal bench of [join $devices {, }] at $corner ($kit)"]
    lappend lines [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data models]]]
    lappend lines ".temp [dict get $place temp]"
    foreach device $devices {
        set words [dict get $result instances $device]
        lassign [ravgm::opmodel::Instance $words] nodes master
        set parameters [lrange $words [expr {[llength $nodes] + 2}] end]
        foreach {copy moved how} $copies {
            set tag ${device}_$copy
            lappend lines "x$tag d_$tag g_$tag s_$tag b_$tag $master [join $parameters]"
            foreach terminal {d g s b} node $nodes {
                set value [dict get $result voltages $node]
                set tail ""
                if {$terminal eq $moved} {
                    switch -- $how {
                        + {set value [expr {$value + $step}]}
                        - {set value [expr {$value - $step}]}
                        ac {set tail " ac 1"}
                    }
                }
                lappend lines "v${terminal}_$tag ${terminal}_$tag 0 dc $value$tail"
            }
        }
    }

    # Work out each figure from the terminal currents
    set operating {}
    set small {}
    foreach device $devices {
        set d $device
        lappend operating \
            "let ${d}_id_fd = abs(i(vd_${d}_o))" \
            "let ${d}_gm_fd = abs(i(vd_${d}_gp) - i(vd_${d}_gn))/[expr {2 * $step}]" \
            "let ${d}_gds_fd = abs(i(vd_${d}_dp) - i(vd_${d}_dn))/[expr {2 * $step}]" \
            "let ${d}_gmbs_fd = abs(i(vd_${d}_bp) - i(vd_${d}_bn))/[expr {2 * $step}]" \
            "print [join [lmap name [lrange $names 0 3] {set _ ${d}_$name}]]"
        lappend small \
            "let ${d}_cgg_ac = -imag(i(vg_${d}_g))/omega" \
            "let ${d}_cgd_ac = imag(i(vg_${d}_d))/omega" \
            "let ${d}_cdd_ac = -imag(i(vd_${d}_d))/omega" \
            "let ${d}_cgs_ac = imag(i(vg_${d}_s))/omega" \
            "let ${d}_csb_ac = imag(i(vb_${d}_s))/omega" \
            "let ${d}_cgb_ac = imag(i(vg_${d}_b))/omega" \
            "let ${d}_cdg_ac = imag(i(vd_${d}_g))/omega" \
            "print [join [lmap name [lrange $names 4 end] {set _ ${d}_$name}]]"
    }
    lappend lines ".control" "op" {*}$operating "ac lin 1 1meg 1meg" "let omega = 2*pi*real(frequency)" {*}$small ".endc" ".end"
    lassign [runDeck $kit ${kit}_${corner}_[join $devices _] [join $lines \n]\n] log
    set wanted [concat {*}[lmap device $devices {lmap name $names {set _ ${device}_$name}}]]
    set found [printedValues $log $wanted]
    set figures {}
    foreach device $devices {
        foreach name $names {
            dict set figures $device $name [dict get $found ${device}_$name]
        }
    }
    return $figures
}

# Run the ac bench on the SKY130 OTA netlist
# The deck is that of the agreement test, with the block's two cells. The
# result holds the printed figures and the loop gain as points of frequency
# in Hz, magnitude in dB and phase in degrees.
proc blockAc {cload {corner tt}} {
    set cells [lmap cell {ota ota_cc} {file join $::root designs ota sky130 $cell.spice}]
    set text [ravgm::agree::deck sky130 $corner ac $cells $cload]
    lassign [runDeck sky130 ac_${corner}_$cload $text] log seconds folder
    set points [ravgm::agree::loop $folder/loop.txt]
    return [dict create figures [figures $log [dict get $::printed ac]] points $points seconds $seconds]
}
