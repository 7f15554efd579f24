# Local Miller loop gain of the OTA

# Name the elements that can be the Miller capacitor
# signoff runs this script once per corner and sample. The loop through Cc,
# stages 2 and 3, the feedback pair and the output mirrors is cut at the n1
# end of Cc, while the follower's outer loop stays closed at DC only.
namespace eval localloop {
    variable capacitors {sky130_fd_pr__cap_mim_m3_1 cap_cmim ota_cc}
}

# Read a file whole
proc localloop::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Join continuation lines, keeping comments as they are
proc localloop::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Find the one Miller capacitor of subcircuit ota and cut it from n1
# Returns the netlist with two more ports on ota: the n1 piece that Cc
# touched, then the plate that the probe now drives.
proc localloop::cut {text} {
    variable capacitors
    set lines [joined $text]
    set inside 0
    set header -1
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "ota"}]
            if {$inside} {set header $index}
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] in {x c}} {
            set names [lmap word $words {
                if {[string first = $word] >= 0} continue
                set word
            }]
            if {[lindex $names end] in $capacitors} {
                lappend found $index [lrange $names 1 2]
            }
        }
        incr index
    }
    if {$header < 0} {error "no subcircuit ota in the netlist"}
    if {[llength $found] != 2} {
        error "expected one Miller capacitor in ota, found [expr {[llength $found]/2}]"
    }

    # Tell the plate on n1 from the one on out
    lassign $found line nodes
    set n1 ""
    set out ""
    foreach node $nodes {
        if {[regexp {^n1(__|$)} $node]} {set n1 $node}
        if {[regexp {^out(__|$)} $node]} {set out $node}
    }
    if {$n1 eq "" || $out eq ""} {
        error "the Miller capacitor joins [join $nodes { and }], not n1 and out"
    }

    # Move the n1 plate onto a node of its own
    set words [regexp -all -inline {\S+} [lindex $lines $line]]
    set position [lsearch -exact [string tolower $words] $n1]
    lset words $position local_plate
    lset lines $line [join $words]
    lset lines $header "[lindex $lines $header] $n1 local_plate"
    return [join $lines \n]
}

# Write the deck around the header and the cut netlist
proc localloop::deck {header cells vdd cload} {
    return [join [list \
        "* OTA local Miller loop" \
        ".include \"$header\"" \
        ".include \"$cells\"" \
        ".param vdd=$vdd" \
        ".param cload=$cload" \
        ".param ibias=5u" \
        ".param vinput=\{vdd/2\}" \
        ".param vac=1" \
        ".param iac=0" \
        "" \
        "* follower closed at DC only, Tian probe between Cc and n1" \
        "xdut vdd 0 inp inn out ibias local_n1 local_plate ota" \
        "vsupply vdd 0 \{vdd\}" \
        "ib vdd ibias \{ibias\}" \
        "vin inp 0 \{vinput\}" \
        "cl out 0 \{cload\}" \
        "rdc out inn 1g" \
        "cdc inn 0 1" \
        "vprobe local_plate local_n1 dc 0 ac \{vac\}" \
        "iinj 0 local_n1 dc 0 ac \{iac\}" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac dec 100 1k 10g" \
        "let i1 = i(vprobe)" \
        "let v1 = v(local_n1)" \
        "set first = \$curplot" \
        "alterparam vac=0" \
        "alterparam iac=1" \
        "reset" \
        "ac dec 100 1k 10g" \
        "let i2 = i(vprobe)" \
        "let v2 = v(local_n1)" \
        "let i1 = \{\$first\}.i1" \
        "let v1 = \{\$first\}.v1" \
        "let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))" \
        "let tdb = db(loop)" \
        "let tph = cph(loop)*180/pi" \
        "wrdata loop.txt tdb tph" \
        ".endc" \
        ".end"] \n]
}

# Read the loop gain that ngspice wrote as frequency, dB and degrees
proc localloop::curve {path} {
    set points {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 4} {error "unexpected line in $path: $line"}
        lassign $words frequency gain - phase
        foreach value [list $frequency $gain $phase] {
            if {![string is double -strict $value]} {error "unexpected line in $path: $line"}
        }
        lappend points [list $frequency $gain $phase]
    }
    if {[llength $points] < 2} {error "no loop gain in $path"}
    return $points
}

# Judge the loop gain
# The loop is a band pass, because Cc blocks DC, so it must start above
# 0 dB. The margin is read at the first crossing from above, and the phase
# there is wrapped into (-360, 0] degrees, since the probe's phase may
# start a turn away.
proc localloop::judge {points} {
    lassign [lindex $points 0] - start
    if {$start < 0} {
        return [list note "the loop gain starts at $start dB, below 0 dB, so no figure is given"]
    }

    # Count the crossings and keep the first
    set crossings 0
    set first -1
    for {set k 1} {$k < [llength $points]} {incr k} {
        set g0 [lindex $points $k-1 1]
        set g1 [lindex $points $k 1]
        if {($g0 >= 0) != ($g1 >= 0)} {
            incr crossings
            if {$first < 0} {set first $k}
        }
    }
    set result [list local_crossings $crossings]
    if {$first < 0} {
        lappend result note "the loop gain never falls through 0 dB, so no margin is given"
        return $result
    }

    # Interpolate the crossing in log frequency
    lassign [lindex $points $first-1] f0 g0 p0
    lassign [lindex $points $first] f1 g1 p1
    set a [expr {double($g0)/($g0 - $g1)}]
    set frequency [expr {10**(log10($f0) + $a*(log10($f1) - log10($f0)))}]
    set phase [expr {$p0 + $a*($p1 - $p0)}]
    set turn [expr {360*ceil($phase/360.0)}]
    set phase [expr {$phase - $turn}]
    lappend result local_f0_mhz [expr {$frequency/1e6}] local_pm_deg [expr {180 + $phase}]

    # Find where the phase first reaches -180 degrees above the crossing
    if {$phase <= -180} {
        lappend result local_gm_db 0.0
        return $result
    }
    set before [list 0.0 $phase]
    foreach point [lrange $points $first end] {
        lassign $point - g1 p1
        set p1 [expr {$p1 - $turn}]
        lassign $before g0 p0
        if {$p1 <= -180} {
            set b [expr {($p0 + 180)/($p0 - $p1)}]
            lappend result local_gm_db [expr {-($g0 + $b*($g1 - $g0))}]
            return $result
        }
        set before [list $g1 $p1]
    }
    lappend result local_gm_db [expr {-[lindex $points end 1]}] \
        note "the loop phase stays above -180 degrees up to 10 GHz, so local_gm_db is the distance below 0 dB at 10 GHz"
    return $result
}

# Run one corner and sample in SIGNOFF_DIR
proc localloop::run {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CLOAD} {
        if {![info exists ::env($name)]} {error "$name is not set"}
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set cells [file join $folder local_cells.spice]
    set channel [open $cells w]
    puts $channel [cut [slurp $::env(SIGNOFF_NETLIST)]]
    close $channel

    set deck [file join $folder local.spice]
    set channel [open $deck w]
    puts $channel [deck [file normalize $::env(SIGNOFF_HEADER)] $cells $::env(SIGNOFF_VDD) $::env(SIGNOFF_CLOAD)]
    close $channel

    # Simulate, and fail on any ngspice error
    set program [auto_execok ngspice]
    if {$program eq ""} {error "ngspice is not on PATH"}
    file delete [file join $folder loop.txt]
    set saved [pwd]
    cd $folder
    set code [catch {exec {*}$program -b local.spice 2>@1} output]
    cd $saved
    set channel [open [file join $folder local.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^\s*(Error|ERROR)\y.*$} $output error] || $code} {
        set shown [expr {[info exists error] ? $error : [lindex [split [string trim $output] \n] end]}]
        error "ngspice failed: [string trim $shown]"
    }

    foreach {name value} [judge [curve [file join $folder loop.txt]]] {
        if {$name eq "note"} {
            puts "note: $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch localloop::run message]} {
        puts stderr "local_loop: $message"
        exit 1
    }
}
