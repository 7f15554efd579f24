# Spec and points of the sizer

namespace eval ravgm::size {
    variable pi [expr {acos(-1)}]

    # Role of every device
    # Sources copy the finger of their diode, so their currents are counts of
    # fingers of the bias units.
    variable roles {
        mb1 bias_n mb2 bias_n m5 bias_n ms bias_n
        mb3 bias_p m10 bias_p mf5 bias_p
        m1 pair m2 pair m3 load m4 load
        m6 stage2 m7 diode m8 diode m9 diode
        mf1 fb_pair mf2 fb_pair mf3 fb_diode mf4 fb_diode mo1 fb_diode mo2 fb_diode
        mo3 out_p mo4 out_p
    }
    variable polarity {
        mb1 n mb2 n m5 n ms n mb3 p m10 p mf5 p m1 n m2 n m3 p m4 p
        m6 p m7 n m8 n m9 n mf1 p mf2 p mf3 n mf4 n mo1 n mo2 n mo3 p mo4 p
    }

    # Diode-connected devices that the headroom rule leaves out
    variable diodes {mb1 mb3 m3 m7 m9 mf3 mf4}

    # What the spec file must hold
    variable rows {dc_gain gbw phase_margin gain_margin overshoot supply_current cc offset_3sigma
        pm_load_range gm_load_range slew_rise slew_fall}
    variable fixed {ibias load loads supply corners}
    variable rules {headroom window gbw_margin offset_share ratio_out ratio_fc stage_gain sink ratio_a3}
    variable searches {tail stage3 fb_tail gain_target}
    variable plan {bias_n bias_p pair load stage2 diode fb_pair fb_diode out_p wiring coupling}

    # Loaded tables, by kit, device and corner
    variable tables
    array set tables {}
}

# Read a spec file into a dict
# The file runs in a safe interpreter whose only commands are row, fixed,
# rule, kit and search.
proc ravgm::size::spec {path} {
    variable rows
    variable fixed
    variable rules
    variable searches
    if {![file isfile $path]} {
        error "no spec file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set data [dict create path $path row {} fixed {} rule {} kit {} search {}]
    set reader [interp create -safe]
    foreach command {row fixed rule kit search} {
        interp alias $reader $command {} ravgm::kit::Entry data $command
    }
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "spec file $path: $message"
    }
    foreach {group names} [list row $rows fixed $fixed rule $rules search $searches] {
        foreach name $names {
            if {![dict exists $data $group $name]} {
                error "spec file $path has no $group '$name'"
            }
        }
    }
    Numbers $data
    return $data
}

# Check every limit and value of a spec as a number
# A limit that is not a number would be compared as a string, so the reader
# stops on it with the file, the row and the value.
proc ravgm::size::Numbers {data} {
    set path [dict get $data path]
    dict for {name row} [dict get $data row] {
        if {[catch {dict size $row}]} {
            error "spec file $path: row $name is not a list of names and values"
        }
        set bounds {}
        foreach key {min max} {
            if {[dict exists $row $key]} {
                lappend bounds $key
            }
        }
        if {![llength $bounds]} {
            error "spec file $path: row $name has no min or max"
        }
        foreach key $bounds {
            Number $path "row $name $key" [dict get $row $key]
        }
    }
    foreach name {ibias load} {
        Number $path "fixed $name" [dict get $data fixed $name] positive
    }
    foreach value [dict get $data fixed loads] {
        Number $path "fixed loads" $value positive
    }
    if {[catch {dict size [dict get $data fixed supply]}]} {
        error "spec file $path: fixed supply is not a list of kits and ranges"
    }
    dict for {kit range} [dict get $data fixed supply] {
        if {[llength $range] != 2} {
            error "spec file $path: fixed supply of $kit is '$range', not a low and a high supply"
        }
        foreach value $range {
            Number $path "fixed supply of $kit" $value positive
        }
    }
    dict for {name value} [dict get $data rule] {
        foreach item $value {
            Number $path "rule $name" $item
        }
    }
    if {[llength [dict get $data rule stage_gain]] != 2} {
        error "spec file $path: rule stage_gain is '[dict get $data rule stage_gain]', not a lowest and a highest gain"
    }
    dict for {name value} [dict get $data search] {
        foreach item $value {
            Number $path "search $name" $item
        }
    }
}

proc ravgm::size::Number {path where value {sign any}} {
    if {![ravgm::gmid::Number $value]} {
        error "spec file $path: $where is '$value', not a number"
    }
    if {$sign eq "positive" && $value <= 0} {
        error "spec file $path: $where is $value, not above zero"
    }
}

# Read the device plan of a kit from the spec
proc ravgm::size::Plan {spec kit} {
    variable plan
    if {![dict exists $spec kit $kit]} {
        error "spec file [dict get $spec path] has no devices for kit $kit"
    }
    set entry [dict get $spec kit $kit]
    set path [dict get $spec path]
    foreach role $plan {
        if {![dict exists $entry $role]} {
            error "spec file $path: kit $kit has no '$role'"
        }
        set values [dict get $entry $role]
        if {$role eq "wiring"} {
            set numbers [dict values $values]
        } elseif {$role eq "coupling"} {
            set numbers [lmap {a b value} $values {set value}]
        } else {
            set numbers [concat {*}[lmap key {l lengths gm_id fingers} {
                expr {[dict exists $values $key] ? [dict get $values $key] : [list]}
            }]]
        }
        foreach value $numbers {
            Number $path "kit $kit $role" $value
        }
    }
    return $entry
}

# List the points at which a sizing is checked
# The sign-off corners come first, with their capacitor corner. The
# crossings are every process corner with tables at -40 C and 125 C, each at
# both supply ends.
proc ravgm::size::points {kit spec} {
    set data [ravgm::kit::load $kit]
    if {![dict exists $spec fixed supply $kit]} {
        error "spec file [dict get $spec path] gives no supply range of kit $kit"
    }
    lassign [dict get $spec fixed supply $kit] low high
    if {abs($low - [dict get $data supply low]) > 1e-9 || abs($high - [dict get $data supply high]) > 1e-9} {
        error "the spec's supply range of $low to $high V is not that of kit $kit's corners"
    }
    set factors [expr {[dict exists $data cc corners] ? [dict get $data cc corners] : {}}]
    set points {}
    foreach corner [dict get $spec fixed corners] {
        set place [ravgm::kit::corner $kit $corner]
        set factor [expr {[dict exists $factors $corner] ? [dict get $factors $corner] : 1.0}]
        lappend points [dict create name $corner corner $corner process [dict get $place process] \
            temp [dict get $place temp] vdd [dict get $place vdd] cap $factor signoff 1]
    }
    dict for {corner place} [dict get $data corners] {
        if {[dict get $place temp] ni {-40 125}} continue
        foreach vdd [list $low $high] {
            set name [format "%s_%gC_%gV" [dict get $place process] [dict get $place temp] $vdd]
            if {abs($vdd - [dict get $place vdd]) < 1e-9} {
                set name $corner
            }
            if {$name in [lmap point $points {dict get $point name}]} continue
            lappend points [dict create name $name corner $corner process [dict get $place process] \
                temp [dict get $place temp] vdd $vdd cap 1.0 signoff 0]
        }
    }
    return $points
}
