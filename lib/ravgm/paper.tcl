# Reference paper equations

namespace eval ravgm::paper {
    variable pi [expr {acos(-1)}]
}

# Read a device value, stopping with its name when it is missing or bad
proc ravgm::paper::Device {values device key} {
    if {![dict exists $values devices $device]} {
        error "no values for device $device"
    }
    if {![dict exists $values devices $device $key]} {
        error "device $device has no $key"
    }
    return [ravgm::nodal::Number [dict get $values devices $device $key] "$key of $device"]
}

# Reduce the devices of the OTA to the paper's stage values
# The feedback pair reaches out through NMOS mirror Mf3, Mo2 on the sink side
# and through Mf4, Mo1 and Mo3, Mo4 on the source side, so each side has its
# own ratio and gf is their mean times gmf. A cascode Mo2c on Mo2 divides
# Mo2's conductance by its own gain.
proc ravgm::paper::parameters {values} {
    foreach name {cc cl} {
        if {![dict exists $values $name]} {
            error "no $name is given"
        }
    }
    set p [dict create cc [ravgm::nodal::Number [dict get $values cc] cc] cl [ravgm::nodal::Number [dict get $values cl] cl]]
    foreach device {m1 m2 m4 m5 m6 m7 ms m8 m9 m10 mf1 mf2 mf3 mf4 mf5 mo1 mo2 mo3 mo4} {
        foreach key {id gm gds} {
            set $key.$device [Device $values $device $key]
        }
    }
    dict set p gm1 [expr {(${gm.m1} + ${gm.m2}) / 2}]
    dict set p r1 [expr {1 / (${gds.m2} + ${gds.m4})}]
    dict set p gm2 ${gm.m6}
    dict set p r2 [expr {1 / (${gm.m7} + ${gds.m7} + ${gds.m6} + ${gds.ms})}]
    dict set p gm3 ${gm.m8}
    dict set p r3 [expr {1 / (${gm.m9} + ${gds.m9} + ${gds.m8} + ${gds.m10})}]
    dict set p gmf [expr {(${gm.mf1} + ${gm.mf2}) / 2}]
    dict set p bn [expr {${id.mo2} / ${id.mf3}}]
    dict set p bp [expr {${id.mo1} / ${id.mf4} * ${id.mo4} / ${id.mo3}}]
    set sink ${gds.mo2}
    if {[dict exists $values devices mo2c]} {
        set gm [Device $values mo2c gm]
        set gmbs [Device $values mo2c gmbs]
        set gds [Device $values mo2c gds]
        set sink [expr {$sink * $gds / ($gm + $gmbs + $gds)}]
    }
    dict set p rf [expr {1 / ($sink + ${gds.mo4})}]
    dict set p i5 ${id.m5}
    dict set p imf5 ${id.mf5}
    return $p
}

# Work out the paper's figures from its stage values
# The paper writes A3 where the output stage sees 1 + A3, because the pair
# takes v2 - v3 and v3 = -A3 v2. Each figure is given both ways.
# Frequencies are in Hz, slew rates in V/s, the denominators from s^0 up.
proc ravgm::paper::figures {p} {
    variable pi
    foreach name {gm1 gm2 gm3 gmf bn bp r1 r2 r3 rf cc cl i5 imf5} {
        if {![dict exists $p $name]} {
            error "no $name is given"
        }
        set $name [ravgm::nodal::Number [dict get $p $name] $name]
    }
    foreach name {cc cl r1 r2 r3 rf} {
        if {[set $name] == 0} {
            error "$name is zero"
        }
    }
    set gf [expr {($bn + $bp) / 2 * $gmf}]
    set a3 [expr {$gm3 * $r3}]
    set two [expr {2 * $pi}]

    set f [dict create gf $gf a1 [expr {$gm1 * $r1}] a2 [expr {$gm2 * $r2}] a3 $a3 af [expr {$gf * $rf}]]
    foreach {form stage3} [list "" $a3 _exact [expr {1 + $a3}]] {
        set inner [expr {$gm2 * $r2 * $stage3 * $gf}]
        set a0 [expr {$gm1 * $r1 * $inner * $rf}]
        dict set f a0$form $a0
        dict set f p2$form [expr {$inner / $cl / $two}]
        dict set f z$form [expr {$inner / $cc / $two}]
        set denominator [list $a0 [expr {$cc * $inner * $r1 * $rf}] [expr {$cc * $cl * $r1 * $rf}]]
        dict set f denominator$form $denominator
        dict set f sign$form [Signs $denominator]
    }
    dict set f gbw [expr {$gm1 / $cc / $two}]

    # Slew of the paper, and of the class-A output on each edge
    set first [expr {$i5 / $cc}]
    dict set f slew_paper $first
    dict set f slew_rise [expr {min($first, $bp * $imf5 / ($cl + $cc))}]
    dict set f slew_fall [expr {min($first, $bn * $imf5 / ($cl + $cc))}]
    dict set f slew [expr {min([dict get $f slew_rise], [dict get $f slew_fall])}]
    return $f
}

# Judge a denominator by the signs of its coefficients
# A zero coefficient leaves the test undecided, which is no pass.
proc ravgm::paper::Signs {coefficients} {
    set signs {}
    foreach a $coefficients {
        if {$a == 0} {
            return undecided
        }
        lappend signs [expr {$a > 0}]
    }
    return [expr {[llength [lsort -unique $signs]] == 1 ? "stable" : "unstable"}]
}
