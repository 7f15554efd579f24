# Pole-zero and loop-gain harness of the OTA macromodel

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

namespace eval pz {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable macromodel [file join $cases macro_ota.spice]
    variable bench [file join $root designs ota benches ac.spice]
    variable build [file join $root build pz]
    variable ngspice ngspice
    variable quantities {gm gds gmbs cgs cgd cgb cdb csb}

    # ngspice prints these two notes on every clean run
    variable harmless {
        {Note: No compatibility mode selected!}
        {Note: Simulation executed from .control section}
    }

    # lines that report a fault, whatever the exit code
    variable faultPattern {(?i)^\s*(warning|error|fatal)\y|warning:|error:|aborted|doanalyses|singular|gmin|source stepping|transient op|iteration limit|giving up|interrupted|aberration|no convergence|timestep too small|undefined parameter|unknown subckt|could not find|can't find|cannot find|unable to open|no such vector|^\s*pz:}
}

# Read a dict file of small-signal values
# Lines whose first character is # are comments. Every value must be a positive,
# finite number, and the devices must be exactly those of the macromodel, on the same nodes.
proc pz::values {file} {
    variable quantities
    if {![file isfile $file]} {
        error "no dict file $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "$file is not a list of key value pairs"
    }
    foreach key {cl cc devices} {
        if {![dict exists $text $key]} {
            error "$file has no $key"
        }
    }
    Positive $file cl [dict get $text cl]
    Positive $file cc [dict get $text cc]

    # compare the devices with the macromodel
    set devices [dict get $text devices]
    if {[catch {dict size $devices}]} {
        error "devices of $file is not a list of name and value pairs"
    }
    set topology [Topology]
    set missing [lsort [lmap name [dict keys $topology] {
        if {[dict exists $devices $name]} continue
        set name
    }]]
    set extra [lsort [lmap name [dict keys $devices] {
        if {[dict exists $topology $name]} continue
        set name
    }]]
    if {[llength $missing] || [llength $extra]} {
        error "$file does not match macro_ota.spice: missing {$missing}, not in the macromodel {$extra}"
    }
    dict for {name device} $devices {
        if {[catch {dict get $device nodes} nodes]} {
            error "$file gives no nodes for $name"
        }
        if {$nodes ne [dict get $topology $name]} {
            error "$file puts $name on {$nodes}, where macro_ota.spice has {[dict get $topology $name]}"
        }
        foreach quantity [concat id $quantities] {
            if {![dict exists $device $quantity]} {
                error "$file gives no $quantity for $name"
            }
            Positive $file "$name $quantity" [dict get $device $quantity]
        }
    }
    return $text
}

proc pz::Positive {file name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} good] || !$good} {
        error "$file gives $name = '$value', which is not a positive finite number"
    }
}

# Read the instances of ota_macro as drain gate source bulk
proc pz::Topology {} {
    variable macromodel
    set channel [open $macromodel]
    set text [read $channel]
    close $channel
    set topology {}
    foreach {- name nodes} [regexp -all -inline -line {^x(\w+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+ssmos\y} $text] {
        dict set topology $name [regexp -all -inline {\S+} $nodes]
    }
    if {[dict size $topology] == 0} {
        error "no ssmos instance found in $macromodel"
    }
    return $topology
}

# Copy the measurement lines of the ac bench
# They start where the bench turns the loop vector into dB and run up to .endc.
proc pz::Measurement {} {
    variable bench
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^\s*let\s+tdb\s*=\s*db\(loop\)}]
    set last [lsearch -regexp $lines {^\s*\.endc}]
    if {$first < 0 || $last < $first} {
        error "no measurement lines found in $bench"
    }
    return [lrange $lines $first $last-1]
}

# Write a deck of the macromodel in the follower, loop broken at the output
# The analysis is ac, poles, zeros, feedback followed by a gain, or points followed by a
# list of frequencies in Hz. With feedback, inn is driven at the gain times out instead.
proc pz::deck {file analysis} {
    variable macromodel
    variable quantities
    set values [values $file]

    set title "* OTA macromodel of [file tail $file] in the follower, loop broken at out"
    set source "vin inn 0 dc 0 ac 1"
    if {[lindex $analysis 0] eq "feedback"} {
        set gain [Gain [lindex $analysis 1]]
        set title "* OTA macromodel of [file tail $file] with inn driven at $gain times out"
        set source "efeedback inn 0 out 0 $gain"
    }
    set lines [list $title]
    lappend lines ".param cl=[dict get $values cl] cc=[dict get $values cc]"
    dict for {name device} [dict get $values devices] {
        lappend lines ".param [join [lmap quantity $quantities {
            string cat ${name}_$quantity = [dict get $device $quantity]
        }]]"
    }
    lappend lines ".include \"$macromodel\"" "" \
        "xdut 0 0 0 inn out ibias ota_macro" \
        $source \
        "cl out 0 {cl}" "" \
        ".control" "set num_threads=1"

    switch -- [lindex $analysis 0] {
        ac {
            lappend lines {*}[AcLines]
        }
        poles - zeros {
            lappend lines "set filetype=ascii" \
                "pz inn 0 out 0 vol [dict get {poles pol zeros zer} $analysis]" "write roots.raw"
        }
        feedback {
            lappend lines {*}[FeedbackLines]
        }
        points {
            lappend lines {*}[PointLines [lrange $analysis 1 end]]
        }
        default {
            error "unknown analysis '$analysis': use ac, poles, zeros, feedback or points"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Sweep the loop gain and measure it as the ac bench does
proc pz::AcLines {} {
    return [list "ac dec 100 0.01 10g" "let loop = -v(out)/v(inn)" {*}[Measurement] \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt tdb tph"]
}

# Search the poles of the closed loop
# The input is given as a current, because a vol pole search shorts its input port and
# with it the controlled source that drives inn. A cur pole search leaves the circuit as it is.
proc pz::FeedbackLines {} {
    return [list "set filetype=ascii" "pz inn 0 out 0 cur pol" "write roots.raw"]
}

proc pz::Gain {value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} good] || !$good} {
        error "gain '$value' is not a positive finite number"
    }
    return $value
}

# Sweep densely for the continuous phase, then solve each frequency on its own
proc pz::PointLines {frequencies} {
    if {[llength $frequencies] == 0} {
        error "no frequency given"
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency '$frequency' is not a positive number of Hz"
        }
    }
    set low [expr {min(0.01, [tcl::mathfunc::min {*}$frequencies]/10)}]
    set high [expr {max(10e9, [tcl::mathfunc::max {*}$frequencies]*10)}]
    set lines [list "ac dec 100 $low $high" \
        "let loop = -v(out)/v(inn)" \
        "let tdb = db(loop)" \
        "let tph = cph(loop)*180/pi" \
        "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt tdb tph"]
    foreach frequency $frequencies {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let loop = -v(out)/v(inn)" \
            "let pdb = db(loop)" \
            "let pph = ph(loop)*180/pi" \
            "print frequency pdb pph"
    }
    return $lines
}

# Run one deck in its own folder and return what ngspice printed
# Every line that looks like a warning or an error fails the run, because ngspice -b
# exits 0 after many of them and .pz warns where it gives up on its search.
proc pz::simulate {folder text} {
    variable ngspice
    variable harmless
    # lines that report a fault, whatever the exit code
    variable faultPattern
    set program [auto_execok $ngspice]
    if {$program eq ""} {
        error "ngspice not found: '$ngspice' is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset numdgt=10"
    close $channel

    # run in the folder with its own init file
    set saved [pwd]
    set init [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set code [catch {tool {*}$program -b deck.spice 2>@1} output]
    cd $saved
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $init
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    # take the first line that reports a fault
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line in $harmless} continue
        if {[regexp $faultPattern $line] || [string match "Note:*" $line]} {
            error "ngspice in $folder: $line"
        }
    }
    if {$code} {
        error "ngspice in $folder exited with an error: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# Read the roots from the ASCII rawfile of a .pz
# With no root found, ngspice makes no plot and writes its constants instead.
proc pz::Parse {file kind} {
    if {![file isfile $file]} {
        error "ngspice wrote no $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "Plotname: constants"] >= 0} {
        return {}
    }
    set start [lsearch -exact $lines "Variables:"]
    set middle [lsearch -exact $lines "Values:"]
    if {[lsearch -exact $lines "Plotname: Pole-Zero Analysis"] < 0 || $start < 0 || $middle < $start} {
        error "$file is not the rawfile of a pole-zero analysis"
    }
    set names [lmap line [lrange $lines $start+1 $middle-1] {lindex $line 1}]
    set values [lmap line [lrange $lines $middle+1 $middle+[llength $names]] {lindex $line end}]

    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set roots {}
    foreach name $names value $values {
        if {![regexp "^v\\($kind\\(\\d+\\)\\)\$" $name]} continue
        if {![regexp "^($number),($number)\$" $value -> real imaginary]} {
            error "garbled root '$value' of $name in $file"
        }
        lappend roots [list [expr {double($real)}] [expr {double($imaginary)}]]
    }
    return [lsort -command pz::Smaller $roots]
}

proc pz::Smaller {a b} {
    lassign $a ar ai
    lassign $b br bi
    set difference [expr {hypot($ar, $ai) - hypot($br, $bi)}]
    if {$difference == 0} {
        set difference [expr {$ai - $bi}]
    }
    return [expr {$difference < 0 ? -1 : $difference > 0}]
}

# Solve poles and zeros, one ngspice run for each
# The writer is a command prefix that returns the deck for pol or zer.
proc pz::Solve {name writer options} {
    variable build
    set expected [dict create poles "" zeros ""]
    set find both
    foreach {option value} $options {
        switch -- $option {
            -poles { dict set expected poles $value }
            -zeros { dict set expected zeros $value }
            -find { set find $value }
            default { error "unknown option $option: use -poles, -zeros or -find" }
        }
    }
    if {![dict exists {both 1 poles 1 zeros 1} $find]} {
        error "unknown -find $find: use poles, zeros or both"
    }
    set kinds [dict get {both {poles zeros} poles poles zeros zeros} $find]

    set result {}
    foreach kind $kinds {
        set folder [file join $build $name $kind]
        set text [{*}$writer [dict get {poles pol zeros zer} $kind]]
        simulate $folder $text
        set roots [Parse [file join $folder roots.raw] [string range $kind 0 end-1]]

        # A search that goes astray can also return too many roots, so any other count fails.
        set count [dict get $expected $kind]
        if {$count ne "" && [llength $roots] != $count} {
            error "ngspice .pz in $folder found [llength $roots] [Noun $kind [llength $roots]] where $count [Noun $kind $count] are expected"
        }
        dict set result $kind $roots
    }
    return $result
}

proc pz::Noun {kind count} {
    return [expr {$count == 1 ? [string range $kind 0 end-1] : $kind}]
}

# Poles and zeros of the macromodel from a dict file, in rad/s
# Options: -poles N and -zeros N set the counts expected, -find poles, zeros or both.
# The result is a dict of poles and zeros, each a list of {real imaginary} sorted by magnitude.
proc pz::roots {name file args} {
    values $file
    return [Solve $name [list apply {{file type} {
        pz::deck $file [dict get {pol poles zer zeros} $type]
    }} $file] $args]
}

# Poles and zeros of a small circuit file whose source drives the input
proc pz::circuitRoots {name file input output args} {
    if {![file isfile $file]} {
        error "no circuit file $file"
    }
    return [Solve $name [list apply {{file input output type} {
        join [list "* Pole-zero analysis of [file tail $file]" \
            ".include \"[file normalize $file]\"" \
            ".control" "set num_threads=1" "set filetype=ascii" \
            "pz $input 0 $output 0 vol $type" "write roots.raw" ".endc" ".end"] \n
    }} $file $input $output] $args]
}

# Zeros of the macromodel as the poles of a loop closed with a large gain
# With inn driven at K times out, the poles are the roots of D + K N, which lie within
# about D(z)/(K N'(z)) of the zeros z of the loop gain N/D. Options: -gain K (1e12 unless
# given) and -count N, the number of roots expected. The result lists {real imaginary}
# in rad/s, sorted by magnitude.
proc pz::feedbackZeros {name file args} {
    values $file
    return [Feedback $name [list apply {{file gain} {
        pz::deck $file [list feedback $gain]
    }} $file] $args]
}

# Zeros of a node-level netlist, found in the same way
proc pz::circuitFeedbackZeros {name file args} {
    Netlist $file
    return [Feedback $name [list apply {{file gain} {
        pz::CircuitDeck $file "Feedback pole search" "efeedback inn 0 out 0 $gain" [pz::FeedbackLines]
    }} $file] $args]
}

proc pz::Feedback {name writer options} {
    variable build
    set gain 1e12
    set count ""
    foreach {option value} $options {
        switch -- $option {
            -gain { set gain [Gain $value] }
            -count { set count $value }
            default { error "unknown option $option: use -gain or -count" }
        }
    }
    if {$count ne "" && (![string is integer -strict $count] || $count < 0)} {
        error "count '$count' is not a whole number"
    }

    # run the pole search of the closed loop
    set folder [file join $build $name feedback]
    simulate $folder [{*}$writer $gain]
    set roots [Parse [file join $folder roots.raw] pole]

    # compare the count with the one expected
    if {$count ne "" && [llength $roots] != $count} {
        error "ngspice .pz in $folder found [llength $roots] [Noun roots [llength $roots]] where $count [Noun roots $count] [expr {$count == 1 ? "is" : "are"}] expected"
    }
    return $roots
}

# Check a node-level netlist, loop broken at inn
# Only R, C and G lines are taken, as the nodal model reads them, and inn and out must be
# nodes of the netlist. The source at inn comes from the deck.
proc pz::Netlist {file} {
    if {![file isfile $file]} {
        error "no circuit file $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set nodes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* ;}} continue
        if {[regexp -nocase {^\.end\s*$} $line]} break
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [string index $line 0] {
            r - R - c - C {
                if {[llength $words] != 4} {
                    error "$file line $number: '$line' is not 'name node node value'"
                }
                lappend nodes {*}[lrange $words 1 2]
            }
            g - G {
                if {[llength $words] != 6} {
                    error "$file line $number: '$line' is not 'name node node node node value'"
                }
                lappend nodes {*}[lrange $words 1 4]
            }
            default {
                error "$file line $number: '$line' is not an R, C or G line"
            }
        }
    }
    foreach node {inn out} {
        if {$node ni $nodes} {
            error "$file has no node $node"
        }
    }
}

proc pz::CircuitDeck {file title source control} {
    return [join [list "* $title of [file tail $file]" \
        ".include \"[file normalize $file]\"" $source "" \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
}

# Poles or zeros of a node-level netlist, driven at inn
# circuitRoots cannot take these files, because inn has no DC path without a source.
# Option: -poles N or -zeros N, the number expected. The result is sorted by magnitude.
proc pz::circuitPoles {name file args} {
    return [CircuitSearch $name $file poles $args]
}

proc pz::circuitZeros {name file args} {
    return [CircuitSearch $name $file zeros $args]
}

proc pz::CircuitSearch {name file kind options} {
    Netlist $file
    foreach {option value} $options {
        if {$option ne "-$kind"} {
            error "unknown option $option: use -$kind"
        }
    }
    set found [Solve $name [list apply {{file type} {
        pz::CircuitDeck $file "Pole-zero search" "vin inn 0 dc 0 ac 1" \
            [list "set filetype=ascii" "pz inn 0 out 0 vol $type" "write roots.raw"]
    }} $file] [list {*}$options -find $kind]]
    return [dict get $found $kind]
}

# Loop-gain figures of a node-level netlist, measured as the ac bench does
# The result is a dict as from pz::loop.
proc pz::circuitLoop {name file} {
    variable build
    Netlist $file
    return [Measure [file join $build $name ac] \
        [CircuitDeck $file "Loop gain" "vin inn 0 dc 0 ac 1" [AcLines]]]
}

# Loop-gain figures of the macromodel, measured as the ac bench does
# The result is a dict of gain_db, crossings, gm_db and, where the loop crosses 0 dB,
# gbw_mhz and pm_deg. The loop gain itself is written to loop.txt in the run folder.
proc pz::loop {name file} {
    variable build
    return [Measure [file join $build $name ac] [deck $file ac]]
}

proc pz::Measure {folder text} {
    set output [simulate $folder $text]
    set figures [::figures $output {gain_db gbw_mhz pm_deg gm_db crossings}]
    foreach figure {gain_db crossings gm_db} {
        if {![dict exists $figures $figure]} {
            error "ngspice in $folder printed no $figure"
        }
    }
    return $figures
}


# Loop gain of the macromodel at given frequencies in Hz
# The result lists {frequency magnitude_db phase_deg} in the order given. The phase of each
# point is taken within 180 degrees of the continuous phase of a dense sweep, so that it
# counts from DC as the ac bench does.
proc pz::response {name file frequencies} {
    variable build
    set folder [file join $build $name points]
    set output [simulate $folder [deck $file [list points {*}$frequencies]]]
    set sweep [Sweep [file join $folder sweep.txt]]

    set pattern {(?n)^frequency = (\S+),\S+\npdb = (\S+)\npph = (\S+)$}
    set points [lmap {- frequency magnitude phase} [regexp -all -inline $pattern $output] {
        list $frequency $magnitude $phase
    }]
    if {[llength $points] != [llength $frequencies]} {
        error "ngspice in $folder printed [llength $points] points for [llength $frequencies] frequencies"
    }
    return [lmap point $points {
        lassign $point frequency magnitude phase
        set reference [Phase $sweep $frequency]
        set turns [expr {round(($reference - $phase)/360.0)}]
        list [expr {double($frequency)}] [expr {double($magnitude)}] [expr {$phase + 360.0*$turns}]
    }]
}

# Read the dense sweep written by wrdata as rows of frequency, dB and phase
proc pz::Sweep {file} {
    if {![file isfile $file]} {
        error "ngspice wrote no $file"
    }
    set channel [open $file]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return [lmap row $rows {
        lassign [regexp -all -inline {\S+} $row] frequency magnitude phase
        list $frequency $phase
    }]
}

# Interpolate the continuous phase in log frequency
proc pz::Phase {sweep frequency} {
    set previous [lindex $sweep 0]
    foreach row [lrange $sweep 1 end] {
        lassign $previous f0 p0
        lassign $row f1 p1
        if {$frequency <= $f1} {
            set a [expr {log($frequency/$f0)/log($f1/$f0)}]
            return [expr {$p0 + $a*($p1 - $p0)}]
        }
        set previous $row
    }
    return [lindex $sweep end 1]
}
