# Rules and verdicts of the sizer

# Tell whether a figure of the nodal model meets its limit at a Cc
proc ravgm::size::Meets {values factor cc figure limit} {
    dict set values cc [expr {$cc * $factor}]
    set value [dict get [ravgm::nodal::analyse $values] $figure]
    return [expr {$value ne "" && $value >= $limit}]
}

# Find the edge of the Cc that meets a figure's limit
# good is an end of the range where the limit may be met and bad the other.
# The search halves the ratio of the ends 14 times, which leaves under 0.05
# percent, and returns the Cc on the side that meets, or nothing where even
# good fails.
proc ravgm::size::Edge {values factor figure limit good bad} {
    if {![Meets $values $factor $good $figure $limit]} {
        return ""
    }
    if {[Meets $values $factor $bad $figure $limit]} {
        return $bad
    }
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {sqrt($good * $bad)}]
        if {[Meets $values $factor $middle $figure $limit]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    return $good
}

# Find the window of Cc
# The least Cc meets the phase margin at the fast corner, and the greatest
# meets GBW with its margin and the cc row at the slow corner. Each corner
# reads the drawn Cc at its own capacitor corner.
proc ravgm::size::window {spec fast slow} {
    set pm [dict get $spec row phase_margin min]
    set gbw [expr {[dict get $spec row gbw min] * (1 + [dict get $spec rule gbw_margin]) / 1e6}]
    set bottom 0.05e-12
    set top 8e-12

    lassign $fast values factor
    set least [Edge $values $factor pm_deg $pm $top $bottom]
    lassign $slow values factor
    set greatest [Edge $values $factor gbw_mhz $gbw $bottom [expr {min($top, [dict get $spec row cc max] / $factor)}]]
    set overlap ""
    if {$least ne "" && $greatest ne ""} {
        set overlap [expr {$greatest / $least - 1}]
    }
    return [dict create least $least greatest $greatest overlap $overlap]
}

# Judge the window of Cc
# The window must be open by the given share of its least Cc.
proc ravgm::size::overlap {window need} {
    set overlap [dict get $window overlap]
    set figure "no Cc meets the phase margin at ff_cold_high"
    if {[dict get $window greatest] eq ""} {
        set figure "no Cc meets GBW at ss_hot_low"
    }
    if {$overlap ne ""} {
        set figure [format "%.3f to %.3f pF, %.1f percent" [expr {1e12 * [dict get $window least]}] \
            [expr {1e12 * [dict get $window greatest]}] [expr {100 * $overlap}]]
    }
    return [Judge cc_window "ff_cold_high and ss_hot_low" dc $overlap min $need $figure [format "%g percent" [expr {100 * $need}]]]
}

# Place Cc in its window
# Cc goes to the top of the window, where the phase margin has the most room
# and GBW keeps its margin, or to the end that exists. It is rounded to whole
# femtofarads towards the inside of the window, so that rounding never
# carries it past an edge.
proc ravgm::size::place {window most} {
    set least [dict get $window least]
    set greatest [dict get $window greatest]
    if {$greatest ne "" && ($least eq "" || $greatest >= $least)} {
        set cc [Round $greatest down]
        if {$least ne "" && $cc < $least} {
            set cc $greatest
        }
        return $cc
    }
    if {$least ne ""} {
        return [Round $least up]
    }
    return [Round $most down]
}

# Round a capacitance to whole femtofarads, down or up
# A value within a millionth of a femtofarad of the grid is taken as on it.
proc ravgm::size::Round {cc sense} {
    set count [expr {$cc * 1e15}]
    set near [expr {round($count)}]
    if {abs($count - $near) < 1e-6} {
        return [expr {$near / 1e15}]
    }
    set whole [expr {$sense eq "up" ? ceil($count) : floor($count)}]
    return [expr {$whole / 1e15}]
}

# Make a verdict
# It passes where the value meets the bound in its sense (min, max or
# equal). A verdict with no value fails, unless empty says that a missing
# figure passes, as a loop with no complex closed-loop pair passes the
# damping rule.
proc ravgm::size::Judge {rule point kind value sense bound figure limit {load ""} {empty fail}} {
    if {$value eq ""} {
        set ok [expr {$empty eq "pass"}]
    } else {
        switch -- $sense {
            min { set ok [expr {double($value) >= double($bound)}] }
            max { set ok [expr {double($value) <= double($bound)}] }
            equal { set ok [expr {double($value) == double($bound)}] }
            default { error "rule $rule has the sense '$sense', not min, max or equal" }
        }
    }
    return [dict create rule $rule point $point load $load kind $kind verdict [expr {$ok ? "pass" : "fail"}] \
        value $value sense $sense bound $bound figure $figure limit $limit]
}

# Work out how far a verdict falls short of its bound
# The distance is a share of the bound, or of one where the bound is zero. A
# failing verdict with no figure counts as 10.
proc ravgm::size::Shortfall {verdict} {
    if {[dict get $verdict verdict] eq "pass"} {
        return 0.0
    }
    set value [dict get $verdict value]
    if {$value eq ""} {
        return 10.0
    }
    set value [expr {double($value)}]
    set bound [expr {double([dict get $verdict bound])}]
    set scale [expr {$bound == 0 ? 1.0 : abs($bound)}]
    switch -- [dict get $verdict sense] {
        min { return [expr {($bound - $value) / $scale}] }
        max { return [expr {($value - $bound) / $scale}] }
        default { return [expr {abs($value - $bound) / $scale}] }
    }
}

# Add up the shortfalls of the verdicts of some kinds
proc ravgm::size::Shortfalls {verdicts kinds} {
    set total 0.0
    foreach verdict $verdicts {
        if {[dict get $verdict kind] in $kinds} {
            set total [expr {$total + [Shortfall $verdict]}]
        }
    }
    return $total
}

# List the failing verdicts of some kinds
# The kinds are spec (a binding row of the specification), dc (the DC rules
# and the window of Cc), stability (the nodal model's rules) and stretch.
proc ravgm::size::Failing {verdicts {kinds {spec dc stability stretch}}} {
    return [lmap verdict $verdicts {
        if {[dict get $verdict verdict] eq "pass" || [dict get $verdict kind] ni $kinds} continue
        set verdict
    }]
}

# Tell whether a sizing may be written
# It must meet every binding row of the specification and every DC rule.
# A stability or stretch rule that fails is written with its verdict.
proc ravgm::size::Writable {verdicts} {
    return [expr {![llength [Failing $verdicts {spec dc}]]}]
}

# Check a sizing at every point
# The result holds every verdict, the operating points, the window of Cc and
# the figures at each sign-off corner. Cc is placed in its window unless it
# is given. A quick check stops after a stage in which a binding row or a DC
# rule fails, and otherwise runs every point, so that every candidate that
# may be written is ranked on all its verdicts.
proc ravgm::size::check {kit spec sizes points {cc ""} {folder ""} {quick 0}} {
    set plan [Plan $spec $kit]
    set load [dict get $spec fixed load]
    set result [dict create sizes $sizes verdicts {} ops {} figures {} stage none]
    lassign [Operate $kit $spec $sizes $points] ops verdicts
    dict set result ops $ops

    # DC rules
    set gains {}
    set corner [dict get $spec row dc_gain corner]
    if {[dict exists $ops $corner]} {
        set gains [gains [values $kit [dict get $ops $corner] 1e-12 $load $plan]]
    }
    set offset {}
    if {[dict exists $ops tt]} {
        set offset [offset $kit [dict get $ops tt] $folder]
        dict set result offset $offset
    }
    lappend verdicts {*}[dc $kit $spec $ops $gains $offset]
    dict set result stage dc
    set stop [expr {$quick && ![Writable $verdicts]}]
    if {$stop || ![dict exists $ops ff_cold_high] || ![dict exists $ops ss_hot_low]} {
        return [dict set result verdicts $verdicts]
    }

    # Window of Cc
    set fast [dict get $ops ff_cold_high]
    set slow [dict get $ops ss_hot_low]
    set window [window $spec \
        [list [values $kit $fast 1e-12 $load $plan] [dict get $fast point cap]] \
        [list [values $kit $slow 1e-12 $load $plan] [dict get $slow point cap]]]
    dict set result window $window
    lappend verdicts [overlap $window [dict get $spec rule window]]
    dict set result stage window
    if {$quick && ![Writable $verdicts]} {
        return [dict set result verdicts $verdicts]
    }
    if {$cc eq ""} {
        set cc [place $window [dict get $spec row cc max]]
    }
    dict set result cc $cc

    # Stability and the spec's rows at every sign-off corner
    set figures {}
    foreach point $points {
        set name [dict get $point name]
        if {![dict get $point signoff] || ![dict exists $ops $name]} continue
        lassign [Corner $kit $spec [dict get $ops $name] $cc $plan] figure found
        dict set figures $name $figure
        lappend verdicts {*}$found
        if {$quick && ![Writable $found]} break
    }
    dict set result figures $figures
    dict set result stage stability
    return [dict set result verdicts $verdicts]
}

# Solve the operating point at every point
# A point with no DC solution, or with a device off its table's grid, gets a
# failing verdict and no operating point, so nothing else is judged there.
proc ravgm::size::Operate {kit spec sizes points} {
    set margin [expr {1e3 * [dict get $spec rule headroom]}]
    set ops {}
    set verdicts {}
    foreach point $points {
        set name [dict get $point name]
        if {[catch {operate $kit $point $sizes $spec} op]} {
            lappend verdicts [Judge operating_point $name dc "" min 0 $op "a DC solution"]
            continue
        }
        if {[llength [dict get $op outside]]} {
            lappend verdicts [Judge headroom $name dc "" min 0 "off the tables, so not judged: [join [dict get $op outside] {, }]" \
                "VDSsat + [format %g $margin] mV"]
            continue
        }
        dict set ops $name $op
    }
    return [list $ops $verdicts]
}

# The loads of a spec
# The robustness cases run at the spec's load and at the least load of its
# range, and the load-range rows at both ends of the range.
proc ravgm::size::Loads {spec} {
    set load [format %g [dict get $spec fixed load]]
    set range [lsort -real [lmap value [dict get $spec fixed loads] {format %g $value}]]
    set least [format %g [tcl::mathfunc::min $load {*}$range]]
    return [dict create load $load range [list [lindex $range 0] [lindex $range end]] \
        robust [lsort -unique -real -decreasing [list $load $least]]]
}

# Judge the nodal model at one sign-off corner
# Returns the corner's figures and its verdicts: the spec's rows at the
# spec's load, the nodal model's rules, the robustness cases at each of their
# loads and the stretch rows.
proc ravgm::size::Corner {kit spec op cc plan} {
    set name [dict get $op point name]
    set loads [Loads $spec]
    set drawn [expr {$cc * [dict get $op point cap]}]
    set model [values $kit $op $drawn [dict get $loads load] $plan]
    set nominal [ravgm::nodal::analyse $model]
    set gains [gains $model]
    set range {}
    foreach load [dict get $loads range] {
        dict set range $load [ravgm::nodal::analyse [dict replace $model cl $load]]
    }
    set robust {}
    foreach load [dict get $loads robust] {
        dict set robust $load [ravgm::nodal::robustness $model $load]
    }

    set verdicts [Rows $spec $name $nominal $drawn]
    lassign [Rules $spec $name $nominal $robust] worst found
    lappend verdicts {*}$found {*}[Stretch $spec $name $gains $range]
    set figure [dict create nominal $nominal gains $gains range $range robust $worst cc $drawn \
        supply [dict get $op supply] nodes [nodes $model]]
    return [list $figure $verdicts]
}

# Judge the spec's rows at a corner
proc ravgm::size::Rows {spec name nominal drawn} {
    set verdicts {}
    set gbw [dict get $nominal gbw_mhz]
    set limit [dict get $spec row gbw min]
    lappend verdicts [Judge gbw $name spec [expr {$gbw eq "" ? "" : $gbw * 1e6}] min $limit \
        [Show $gbw "%.2f MHz"] [format "%g MHz" [expr {$limit / 1e6}]]]
    foreach {row key unit} {phase_margin pm_deg deg gain_margin gm_db dB} {
        set value [dict get $nominal $key]
        set limit [dict get $spec row $row min]
        lappend verdicts [Judge $row $name spec $value min $limit [Show $value "%.1f $unit"] "$limit $unit"]
    }
    set limit [dict get $spec row cc max]
    lappend verdicts [Judge cc $name spec $drawn max $limit [Si $drawn F 4] [Si $limit F]]
    return $verdicts
}

# Judge the nodal model's rules at a corner
# The robustness rules take the worst of the 17 cases at each load, and the
# phase and gain margins take the limits of the spec's rows. Returns the
# worst case of each figure at each load and the verdicts.
proc ravgm::size::Rules {spec name nominal robust} {
    set verdicts {}
    set count [dict get $nominal crossings]
    lappend verdicts [Judge crossings $name stability $count equal 1 $count 1]
    set routh [dict get $nominal routh]
    set changes [expr {[dict get $routh verdict] eq "undecided" ? "" : [dict get $routh changes]}]
    set text [expr {$changes eq "" ? "a zero in row [dict get $routh zero_row] of the first column, undecided" \
        : "$changes sign changes"}]
    lappend verdicts [Judge routh $name stability $changes max 0 $text "no sign change"]
    set count [llength [dict get $nominal rhp_poles]]
    lappend verdicts [Judge local_loop $name stability $count max 0 "$count open-loop poles in the right half plane" none]

    set limits [dict create pm_deg [list [dict get $spec row phase_margin min] min " deg"] \
        gm_db [list [dict get $spec row gain_margin min] min " dB"] crossings {1 equal ""} damping {0.4 min ""}]
    set worst {}
    dict for {load cases} $robust {
        dict for {key rule} {pm_deg robust_pm gm_db robust_gm crossings robust_crossings damping robust_damping} {
            lassign [ravgm::nodal::worst $cases $key] case value
            lassign [dict get $limits $key] bound sense unit
            dict set worst $load $key [list $case $value]
            set text [expr {$value eq "" ? "none" : [format "%.3g%s" $value $unit]}]
            lappend verdicts [Judge $rule $name stability $value $sense $bound "$text in case $case" "$bound$unit" \
                $load [expr {$key eq "damping" ? "pass" : "fail"}]]
        }
    }
    return [list $worst $verdicts]
}

# Judge the stretch rows at a corner
# The load-range rows take the lesser figure of the range's two ends.
proc ravgm::size::Stretch {spec name gains range} {
    set verdicts {}
    foreach edge {slew_rise slew_fall} {
        set value [dict get $gains $edge]
        set limit [dict get $spec row $edge min]
        set shown [Show [expr {$value eq "" ? "" : $value / 1e6}] "%.2f V/us"]
        lappend verdicts [Judge $edge $name stretch $value min $limit $shown \
            [format "%g V/us" [expr {$limit / 1e6}]]]
    }
    foreach {row key unit} {pm_load_range pm_deg deg gm_load_range gm_db dB} {
        set limit [dict get $spec row $row min]
        set values [lmap load [dict keys $range] {dict get $range $load $key}]
        set least [expr {"" in $values ? "" : [tcl::mathfunc::min {*}$values]}]
        set text [join [lmap load [dict keys $range] value $values {
            format "%s at %s" [Show $value "%.1f $unit"] [Si $load F]
        }] {, }]
        lappend verdicts [Judge $row $name stretch $least min $limit $text "$limit $unit"]
    }
    return $verdicts
}

# Judge the DC rules of a sizing
# ops holds the operating point of every point that has one, gains the stage
# gains at the dc_gain row's corner and offset the prediction at tt; either
# is empty where its point has no operating point. Each rule that is held at
# several points gets a verdict at each.
proc ravgm::size::dc {kit spec ops gains offset} {
    set margin [dict get $spec rule headroom]
    set verdicts {}

    # Headroom of the device with the least to spare at each point
    dict for {name op} $ops {
        lappend verdicts [Spare headroom $name [Least [headroom $op $margin]] $margin ""]
    }

    # Two limits on n2
    foreach {rule device process temp} {n2_low ms ff 125 n2_high mf5 ss -40} {
        set found 0
        dict for {name op} $ops {
            set point [dict get $op point]
            if {[dict get $point process] ne $process || [dict get $point temp] != $temp} continue
            if {$rule eq "n2_high" && [dict get $point vdd] != [lindex [dict get $spec fixed supply $kit] 0]} continue
            set spare [dict replace [dict get [headroom $op $margin] $device] device $device]
            lappend verdicts [Spare $rule $name $spare $margin [format "n2 at %.0f mV: " [expr {1e3 * [dict get $op nodes n2]}]]]
            set found 1
        }
        if {!$found} {
            lappend verdicts [Judge $rule "$process, $temp C" dc "" min 0 "no operating point at $process, $temp C" \
                "VDSsat + [format %g [expr {1e3 * $margin}]] mV"]
        }
    }

    # Supply current at every point
    set limit [dict get $spec row supply_current max]
    dict for {name op} $ops {
        set supply [dict get $op supply]
        lappend verdicts [Judge supply_current $name spec $supply max $limit [format "%.1f uA" [expr {1e6 * $supply}]] \
            [format "%.0f uA" [expr {1e6 * $limit}]]]
    }

    # DC gain at its corner
    set corner [dict get $spec row dc_gain corner]
    set limit [dict get $spec row dc_gain min]
    if {![dict size $gains]} {
        lappend verdicts [Judge dc_gain $corner spec "" min $limit "no operating point at $corner" "$limit dB"]
    } else {
        lappend verdicts [Judge dc_gain $corner spec [dict get $gains a0_db] min $limit [Gain $gains $limit] "$limit dB"]
    }

    # Offset at the typical corner
    set limit [dict get $spec row offset_3sigma max]
    set text [format "%g mV" [expr {1e3 * $limit}]]
    if {![dict size $offset]} {
        lappend verdicts [Judge offset_3sigma tt spec "" max $limit "no operating point at tt" $text]
    } else {
        lappend verdicts [Judge offset_3sigma tt spec [dict get $offset three_sigma] max $limit \
            [format "%.2f mV (mean %.2f mV, sigma %.3f mV)" [expr {1e3 * [dict get $offset three_sigma]}] \
                [expr {1e3 * [dict get $offset mean]}] [expr {1e3 * [dict get $offset sigma]}]] $text]
    }
    return $verdicts
}

# Judge the headroom of one device
# The value is its VDS and the bound its VDSsat plus the margin.
proc ravgm::size::Spare {rule point spare margin prefix} {
    set device [dict get $spare device]
    set value [dict get $spare spare]
    set text [expr {$value >= 0 ? "keeps %.0f mV over" : "is %.0f mV short of"}]
    set figure [format "%s%s $text VDSsat + %.0f mV" $prefix $device [expr {1e3 * abs($value)}] [expr {1e3 * $margin}]]
    return [Judge $rule $point dc [dict get $spare vds] min [expr {[dict get $spare vdsat] + $margin}] $figure \
        "VDSsat + [format %g [expr {1e3 * $margin}]] mV"]
}

# Describe the DC gain and, where it falls short, where the conductance comes from
proc ravgm::size::Gain {gains limit} {
    set a0 [dict get $gains a0_db]
    set figure [format "%.1f dB (A1 %.1f dB, A2 (1 + A3) %.1f dB, Af %.1f dB)" $a0 \
        [expr {20 * log10([dict get $gains a1])}] [expr {20 * log10([dict get $gains a2] * (1 + [dict get $gains a3]))}] \
        [expr {20 * log10([dict get $gains af])}]]
    if {$a0 < $limit} {
        append figure [format ", short by %.1f dB; M2 gives %.0f percent of the conductance at n1 and Mo2 %.0f percent of that at out" \
            [expr {$limit - $a0}] [expr {100 * [dict get $gains share_m2]}] [expr {100 * [dict get $gains share_mo2]}]]
    }
    return $figure
}

proc ravgm::size::Show {value format} {
    if {$value eq ""} {
        return none
    }
    return [format $format $value]
}
