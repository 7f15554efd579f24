# Helpers of the bench tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set ngspice ngspice

# List the figures that each bench prints
set printed {
    ac {gain_db gbw_mhz pm_deg gm_db crossings}
    step {overshoot_pct settle_ns}
    slew {rise_vus fall_vus}
    op {idd_ua fb_tail_mv tail1_mv pair1_mv fb_pair_mv sink_mv stage2_gain stage3_gain}
    offset {vos_mv}
    cc {cap_pf}
    psrr {psrr_db psrr_f3_hz}
    cmrr {cmrr_db}
    noise {vn_nv vn_uv}
}

# Build a deck from a bench and a model
# The model takes the place of the cells that signoff would add, and vdd and cload follow the
# bench because the last .param wins.
proc deck {bench model} {
    set channel [open $::root/designs/ota/benches/$bench.spice]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set body [lmap line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        set line
    }]
    return [join [list [lindex $lines 0] \
        ".include \"$::cases/$model.spice\"" \
        ".option seed=1" \
        {*}$body \
        ".param vdd=1.8" \
        ".param cload=100p" \
        ".end"] \n]
}

# Run a deck in its own folder and return what ngspice printed
proc simulate {run text} {
    set program [auto_execok $::ngspice]
    if {$program eq ""} {
        error "ngspice not found: '$::ngspice' is not on PATH, so no bench can be simulated"
    }
    set folder $::root/build/tests/$run
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/deck.spice w]
    puts $channel $text
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset numdgt=10"
    close $channel

    set saved [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set code [catch {tool {*}$program -b deck.spice 2>@1} output]
    cd $saved
    set channel [open $folder/run.log w]
    puts $channel $output
    close $channel

    set faults [ravgm::sweep::faults $output]
    if {$code || [llength $faults]} {
        set shown [expr {[llength $faults] ? [lindex $faults 0] : [lindex [split $output \n] end]}]
        error "ngspice failed in $folder: [string trim $shown]"
    }
    return $output
}

# Read the figures that a bench prints
# Every line that starts with one of the names must carry exactly one number, once.
proc figures {output names} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![regexp "^$number\$" $value]} {
            error "garbled figure line: '$line'"
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

proc figure {found name} {
    if {![dict exists $found $name]} {
        error "figure $name was not printed"
    }
    return [dict get $found $name]
}

# Run one bench on one model and read its figures
proc measure {run bench model} {
    set output [simulate $run [deck $bench $model]]
    return [list [figures $output [dict get $::printed $bench]] $output]
}

# Compare a figure with its expected value
proc near {found name expected tolerance} {
    set value [figure $found $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected within $tolerance"
    }
    return ""
}

proc relative {found name expected fraction} {
    return [near $found $name $expected [expr {abs($expected)*$fraction}]]
}

# Accept a gain margin within 2 percent in dB or 0.2 dB
proc margin {found expected} {
    return [near $found gm_db $expected [expr {max(0.02*abs($expected), 0.2)}]]
}

proc absent {found name} {
    if {[dict exists $found $name]} {
        return "$name = [dict get $found $name] is printed, but must not be"
    }
    return ""
}

proc report {args} {
    return [join [lsearch -all -inline -not -exact $args ""] \n]
}
