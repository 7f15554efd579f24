# Stand-ins for the sizer's tables and checks

# Load nothing and check at no point
proc ravgm::size::Setup {kit path folder} {
    return [list [ravgm::size::spec $path] {}]
}

# Keep the choice as it is and count each pick
proc ravgm::size::pick {kit spec choice points {folder ""}} {
    lappend ::picks [dict get $choice tail]
    return [dict replace $choice sink 12 ratio_a3 5 pair_l 1 load_l 2 load_gm_id 14 m6 5]
}

# Give one device, and keep the choice for the check that follows
proc ravgm::size::design {kit spec choice} {
    set ::designed $choice
    return {m1 {device nfet_01v8 w 5 l 1 nf 1}}
}

# Judge a choice by a fixed table of its feedback tail and B
# A feedback tail of 7 stops at the DC stage and one of 9 with B of 7 at
# the window. The rest reach stability with a damping shortfall from the
# table, 0.5 more at a tail of 4, so candidates 3 and 4 tie.
proc ravgm::size::check {kit spec sizes points {cc ""} {folder ""} {quick 0}} {
    set choice $::designed
    if {$quick} {
        lappend ::judged $choice
    }
    set tail [dict get $choice tail]
    set key [list [dict get $choice fb_tail] [dict get $choice ratio_out]]
    set supply [expr {200e-6 + 10e-6 * $tail}]
    set verdicts [list [Stub gbw tt spec 6e6 min 5e6]]
    set stage stability
    if {[lindex $key 0] == 7} {
        set stage dc
        lappend verdicts [Stub n2_low ff_hot_high dc 0.04 min 0.05]
    } elseif {$key eq {9 7}} {
        set stage window
        lappend verdicts [Stub cc_window both dc 0.05 min 0.1]
    } else {
        set shortfall [expr {[dict get {{8 10} 2.0 {8 7} 1.0 {9 10} 1.0} $key] + ($tail == 4 ? 0.5 : 0.0)}]
        lappend verdicts [Stub robust_damping tt stability [expr {0.4 * (1 - $shortfall)}] min 0.4 50e-12]
    }
    return [dict create sizes $sizes verdicts $verdicts ops [dict create p1 [dict create supply $supply]] \
        figures {} stage $stage cc 1e-12 window {least 0.9e-12 greatest 1.1e-12}]
}

proc ravgm::size::Stub {rule point kind value sense bound {load ""}} {
    set verdict [expr {($sense eq "min" ? $value >= $bound : $value <= $bound) ? "pass" : "fail"}]
    return [dict create rule $rule point $point load $load kind $kind verdict $verdict value $value bound $bound \
        sense $sense figure [format %.3g $value] limit [format %g $bound]]
}
