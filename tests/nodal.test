# Nodal model, roots, Routh array and stability rules

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/nodal
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model {name} {
    return [ravgm::nodal::figures [ravgm::nodal::loop [ravgm::nodal::netlist [slurp $::cases/$name.spice]]]]
}

# Match every found root to a wanted one and return the worst relative error
proc rootError {wanted found} {
    if {[llength $wanted] != [llength $found]} {
        return "found [llength $found] roots, wanted [llength $wanted]"
    }
    set worst 0.0
    foreach root $wanted {
        lassign $root wr wi
        set best Inf
        set index -1
        set k 0
        foreach other $found {
            lassign $other fr fi
            set error [expr {hypot($fr - $wr, $fi - $wi) / hypot($wr, $wi)}]
            if {$error < $best} {
                set best $error
                set index $k
            }
            incr k
        }
        set found [lreplace $found $index $index]
        set worst [expr {max($worst, $best)}]
    }
    return $worst
}

# Roots
test nodal-1.1 {every root of well-conditioned polynomials to 1e-9} -body {
    set sets {
        {{-1 0} {-10 5} {-10 -5} {-100 0} {-1e3 0} {-2e4 3e4} {-2e4 -3e4} {1e6 0} {-5e7 0}}
        {{-441 0} {-4.55e7 0} {-1.64e8 0} {-2.54e8 3.78e7} {-2.54e8 -3.78e7} {-1.24e8 2.66e8}
         {-1.24e8 -2.66e8} {-7e8 0} {-1.7e9 0} {-3e9 0} {-3.7e9 0} {-5.4e9 0}}
        {{1.49e9 0} {-4.5e7 0} {-1.42e9 1.76e9} {-1.42e9 -1.76e9} {-9.8e11 0}}
    }
    set results {}
    foreach wanted $sets {
        set error [rootError $wanted [ravgm::nodal::roots [ravgm::nodal::expand $wanted 3.5e-20]]]
        puts "  roots of a degree [llength $wanted] polynomial: worst relative error $error"
        lappend results [expr {$error < 1e-9}]
    }
    set results
} -result {1 1 1}

test nodal-1.2 {a garbled coefficient stops the root finder} -body {
    ravgm::nodal::roots {1 2 abc}
} -returnCodes error -result {polynomial coefficient 'abc' is not a finite number}

# Routh array
test nodal-2.1 {a polynomial with every root on the left passes} -body {
    set r [ravgm::nodal::routh [ravgm::nodal::expand {{-1 0} {-2 3} {-2 -3} {-1e6 0}}]]
    list [dict get $r verdict] [dict get $r changes]
} -result {stable 0}

test nodal-2.2 {a known pair of right-half-plane roots gives two sign changes} -body {
    set r [ravgm::nodal::routh [ravgm::nodal::expand {{-1 0} {1 2} {1 -2}}]]
    list [dict get $r verdict] [dict get $r changes]
} -result {unstable 2}

test nodal-2.3 {a zero in the first column is undecided} -body {
    # s^4 + s^3 + 2 s^2 + 2 s + 3: the s^2 row starts with 2 - 2 = 0
    set r [ravgm::nodal::routh {3 2 2 1 1}]
    list [dict get $r verdict] [dict get $r zero_row]
} -result {undecided 2}

test nodal-2.4 {a row of zeros from roots on the imaginary axis is undecided} -body {
    # (s + 1)(s^2 + 2) = s^3 + s^2 + 2 s + 2
    dict get [ravgm::nodal::routh {2 2 1 1}] verdict
} -result undecided

test nodal-2.5 {the sign changes count the right-half-plane roots} -body {
    set roots {{-3 0} {2 0} {0.5 4} {0.5 -4} {-7 1} {-7 -1}}
    dict get [ravgm::nodal::routh [ravgm::nodal::expand $roots]] changes
} -result 3

# Element lists
test nodal-3.1 {R, C and G lines with SPICE scale suffixes} -body {
    set elements [ravgm::nodal::netlist "* title\nr1 a 0 2meg\nc1 a b 1.5p\ng1 b 0 a 0 10u\n.end\nr9 x 0 1"]
    lmap element $elements {lreplace $element end-1 end-1 [format %.6g [lindex $element end-1]]}
} -result {{g a 0 5e-07 r1} {c a b 1.5e-12 c1} {gm b 0 a 0 1e-05 g1}}

test nodal-3.2 {lines that cannot be read stop with their number} -body {
    set results {}
    foreach text {"l1 a 0 1u" "r1 a 0 1kk2" "r1 a 0 abc" "c1 a 0 -1p" "r1 a 0 0" "g1 a 0 b 1m" ""} {
        catch {ravgm::nodal::netlist $text} message
        lappend results $message
    }
    join $results \n
} -result {line 1: only R, C and G elements can be read, not 'l1'
line 1: '1kk2' is not a number
line 1: 'abc' is not a number
line 1: c1 has a negative value (-1e-12)
line 1: r1 is a short
line 1: 'g1 a 0 b 1m' is not 'name node node node node value'
the netlist holds no R, C or G element}

test nodal-3.3 {a node with no DC path to ground stops with its name} -body {
    set elements [ravgm::nodal::netlist "g1 a 0 inn 0 1m\nr1 a 0 1k\nc1 a out 1p\nc2 out 0 1p"]
    ravgm::nodal::loop $elements
} -returnCodes error -result {node out has no DC path to ground}

# One pole, by hand
# gm 100 uS into 1 MOhm and 1 pF: T(0) = 100 (40 dB) and a pole at
# 1 / (2 pi R C) = 159.155 kHz. |T| = 1 where (w R C)^2 = 100^2 - 1, at
# 15.9147 MHz, with a phase of -atan(99.995) = -89.427 degrees.
test nodal-4.1 {one pole by hand} -body {
    set f [ravgm::nodal::figures [ravgm::nodal::loop [ravgm::nodal::netlist "g1 out 0 inn 0 100u\nr1 out 0 1meg\nc1 out 0 1p"]]]
    list [format %.4f [dict get $f dc_db]] [format %.4f [dict get $f gbw_mhz]] [format %.3f [dict get $f pm_deg]] \
        [dict get $f crossings] [format %.4g [lindex [dict get $f poles] 0 0]] [dict get $f routh verdict]
} -result {40.0000 15.9147 90.573 1 -1e+06 stable}

# Two poles, by hand
# Two stages of 100 uS into 1 MOhm, one with 1 pF (pole at 1e6 rad/s) and
# one with 10 fF (pole at 1e8 rad/s): T(0) = 1e4. With y = (w / 1e6)^2,
# (1 + y)(1 + y / 1e4) = 1e8 gives y = 995012.7, so the crossing is at
# 9.97503e8 rad/s (158.758 MHz) with a margin of
# 180 - atan(997.503) - atan(9.97503) = 5.7822 degrees. The phase reaches
# -180 degrees only at infinite frequency, so the gain margin is the distance
# at 10 GHz, 80 - 10 log10(1 + 62832^2) - 10 log10(1 + 628.32^2) = -71.93 dB.
# The follower's denominator s^2 + 1.01e8 s + 1e14 * 10001 has a damping of
# 1.01e8 / (2 sqrt(1.0001e18)) = 0.050497.
test nodal-4.2 {two poles by hand} -body {
    set text "g1 a 0 inn 0 -100u\nr1 a 0 1meg\nc1 a 0 1p\ng2 out 0 a 0 100u\nr2 out 0 1meg\nc2 out 0 10f"
    set f [ravgm::nodal::figures [ravgm::nodal::loop [ravgm::nodal::netlist $text]]]
    list [format %.3f [dict get $f gbw_mhz]] [format %.4f [dict get $f pm_deg]] [dict get $f crossings] \
        [format %.2f [dict get $f gm_db]] [llength [dict get $f notes]] [format %.5f [dict get $f damping]]
} -result {158.758 5.7822 1 71.93 1 0.05050}

# Two complex pairs, by hand
# The loop gain is K / (P - K), so the follower's poles are the roots of P,
# here a real pole at -7.18 MHz and two pairs. zeta = -re / |root| gives
# 18.85 / 19.6332 = 0.9601 for -18.85 +- j5.49 MHz and 19.25 / 40.6737 =
# 0.4733 for -19.25 +- j35.83 MHz, the pair farther from the axis. With the
# real parts swapped, -18.85 +- j35.83 MHz gives 18.85 / 40.4859 = 0.4656 and
# -19.25 +- j5.49 MHz gives 19.25 / 20.0176 = 0.9617.
proc follower {roots} {
    set closed [ravgm::nodal::expand [lmap root $roots {lmap x $root {expr {2e6 * $::pi * $x}}}]]
    set gain [expr {0.99999 * [lindex $closed 0]}]
    set den [lreplace $closed 0 0 [expr {[lindex $closed 0] - $gain}]]
    set f [ravgm::nodal::figures [dict create den $den num [list $gain] closed $closed]]
    return [list [format %.4f [dict get $f damping]] [lmap x [dict get $f damping_pair] {format %.2f [expr {$x / 2e6 / $::pi}]}]]
}

test nodal-4.3 {the damping is the least of every complex pair, near the axis or not} -body {
    list [follower {{-7.18 0} {-18.85 5.49} {-18.85 -5.49} {-19.25 35.83} {-19.25 -35.83}}] \
        [follower {{-7.18 0} {-18.85 35.83} {-18.85 -35.83} {-19.25 5.49} {-19.25 -5.49}}]
} -result {{0.4733 {-19.25 35.83}} {0.4656 {-18.85 35.83}}}

# The plan's macromodel (review finding R3)
test nodal-5.1 {A2 = A3 = 30 reads 90 degrees but has open-loop poles on the right} -body {
    set f [model plan_r3_a30]
    set verdicts [ravgm::nodal::rules {} $f {case {pm_deg 90 gm_db 20 crossings 1 damping 1}}]
    puts "  first crossing [format %.2f [dict get $f gbw_mhz]] MHz, [format %.1f [dict get $f pm_deg]] degrees"
    list [expr {[dict get $f pm_deg] > 85}] [llength [dict get $f rhp_poles]] \
        [lmap v $verdicts {if {[dict get $v rule] ni {routh local_loop}} continue; dict get $v verdict}]
} -result {1 2 {fail fail}}

test nodal-5.2 {A2 = A3 = 3 is stable near 71 degrees at 6.2 MHz} -body {
    set f [model plan_r3_a3]
    set verdicts [ravgm::nodal::rules {} $f {case {pm_deg 70 gm_db 17 crossings 1 damping 0.97}}]
    puts "  first crossing [format %.3f [dict get $f gbw_mhz]] MHz, [format %.2f [dict get $f pm_deg]] degrees"
    list [expr {abs([dict get $f pm_deg] - 71) < 1}] [expr {abs([dict get $f gbw_mhz] - 6.2) < 0.1}] \
        [llength [dict get $f rhp_poles]] \
        [lmap v $verdicts {if {[dict get $v rule] ni {routh local_loop}} continue; dict get $v verdict}]
} -result {1 1 0 {pass pass}}

test nodal-5.3 {three 0 dB crossings fail though the first reads a large margin} -body {
    set f [model loop_three_crossings]
    puts "  crossings at [lmap x [dict get $f crossing_mhz] {format %.2f $x}] MHz, first at [format %.1f [dict get $f pm_deg]] degrees"
    list [dict get $f crossings] [expr {[dict get $f pm_deg] > 60}] [expr {"crossings" in [ravgm::nodal::judge $f]}]
} -result {3 1 1}

# Limits of the rules
proc robust {args} {
    set results {}
    set k 0
    foreach {pm gm crossings damping} $args {
        dict set results "case [incr k]" [dict create pm_deg $pm gm_db $gm crossings $crossings damping $damping]
    }
    return $results
}

proc verdicts {results {limits {}}} {
    set nominal {routh {verdict stable changes 0 zero_row {}} rhp_poles {}}
    set line {}
    foreach verdict [ravgm::nodal::rules {} $nominal $results $limits] {
        if {[string match robust_* [dict get $verdict rule]]} {
            lappend line [dict get $verdict verdict]
        }
    }
    return $line
}

test nodal-6.1 {just past each limit} -body {
    list [verdicts [robust 59.9 6.1 1 0.41]] [verdicts [robust 60.1 5.9 1 0.41]] \
        [verdicts [robust 60.1 6.1 1 0.39]] [verdicts [robust 60.1 6.1 2 0.41]] \
        [verdicts [robust 60.1 6.1 1 0.41]] [verdicts [robust 60.1 6.1 1 {}]]
} -result {{fail pass pass pass} {pass fail pass pass} {pass pass pass fail} {pass pass fail pass} {pass pass pass pass} {pass pass pass pass}}

test nodal-6.2 {the worst case is found in both orders} -body {
    set one [robust 61 7 1 0.5 59.9 8 3 0.39]
    set two [robust 59.9 8 3 0.39 61 7 1 0.5]
    list [ravgm::nodal::worst $one pm_deg] [ravgm::nodal::worst $two pm_deg] \
        [ravgm::nodal::worst $one gm_db] [ravgm::nodal::worst $two gm_db] \
        [ravgm::nodal::worst $one crossings] [ravgm::nodal::worst $two crossings] \
        [ravgm::nodal::worst $one damping] [ravgm::nodal::worst $two damping]
} -result {{{case 2} 59.9} {{case 1} 59.9} {{case 1} 7} {{case 2} 7} {{case 2} 3} {{case 1} 3} {{case 2} 0.39} {{case 1} 0.39}}

test nodal-6.3 {no crossing is the worst margin, no complex pair the best damping} -body {
    set results [robust 61 7 1 {} {} 8 0 0.5]
    list [ravgm::nodal::worst $results pm_deg] [ravgm::nodal::worst $results damping] [verdicts $results]
} -result {{{case 2} {}} {{case 2} 0.5} {fail pass fail pass}}

test nodal-6.4 {an undecided Routh array and an open-loop pole on the right each fail their rule} -body {
    set nominal {routh {verdict undecided changes 0 zero_row 2} rhp_poles {{1e6 2e6} {1e6 -2e6}}}
    lmap verdict [lrange [ravgm::nodal::rules {} $nominal [robust 61 7 1 0.5]] 0 1] {
        list [dict get $verdict rule] [dict get $verdict verdict] [dict get $verdict figure]
    }
} -result {{routh fail {a zero in row 2 of the first column, undecided}} {local_loop fail {2 open-loop poles in the right half plane}}}

test nodal-6.5 {margin limits passed to the rules replace the namespace's} -body {
    set limits {pm_deg 70 gm_db 8}
    list [verdicts [robust 69.9 8.1 1 0.41] $limits] [verdicts [robust 70.1 7.9 1 0.41] $limits] \
        [verdicts [robust 70.1 8.1 1 0.41] $limits]
} -result {{fail pass pass pass} {pass fail pass pass} {pass pass pass pass}}

# Bad values of the OTA
proc broken {edit} {
    set values [ravgm::nodal::values $::cases/macro_ota.tcl]
    eval $edit
    set path $::scratch/broken.tcl
    set channel [open $path w]
    puts $channel $values
    close $channel
    catch {ravgm::nodal::analyse [ravgm::nodal::values $path]} message
    return $message
}

test nodal-7.1 {a missing device or value stops with its name} -body {
    list [broken {dict unset values devices m7 gds}] [broken {dict unset values devices mo3}] \
        [broken {dict unset values cc}]
} -result {{device m7 has no gds} {no values for device mo3} {no cc is given}}

test nodal-7.2 {a negative or garbled capacitance stops with its name} -body {
    list [broken {dict set values devices m8 cgd -6e-15}] [broken {dict set values devices mf1 cgs 17fF}]
} -result {{cgd of m8 is negative (-6e-15)} {cgs of mf1 is not a number (17fF)}}

test nodal-7.3 {zero conductance on out leaves it floating} -body {
    broken {dict set values devices mo2 gds 0; dict set values devices mo4 gds 0}
} -result {node out has no DC path to ground (zero: gds of mo2, gds of mo4)}

test nodal-7.4 {an empty file and an unknown kit stop} -body {
    set empty $scratch/empty.tcl
    set channel [open $empty w]
    puts $channel "# nothing"
    close $channel
    set values [ravgm::nodal::values $cases/macro_ota.tcl]
    dict set values kit nokit
    set wrong $scratch/nokit.tcl
    set channel [open $wrong w]
    puts $channel $values
    close $channel
    list [catch {ravgm::nodal::values $empty} first] $first [catch {ravgm::nodal::values $wrong} second] \
        [string match "*names the unknown kit 'nokit'*" $second] [catch {ravgm::nodal::values $scratch/none.tcl} third] $third
} -result [list 1 "$scratch/empty.tcl holds no values" 1 1 1 "no file $scratch/none.tcl"]

# The macromodel against ngspice
# tests/cases/macro_ota.spice is written apart from the model's own
# topology, with every device an ideal gm, gmbs, gds and five capacitors.
source $root/tests/pzlib.tcl
set macro $cases/macro_ota.tcl

proc matched {label mine theirs fraction} {
    set misses {}
    if {[llength $mine] != [llength $theirs]} {
        return "[llength $mine] $label in the model, [llength $theirs] from ngspice"
    }
    foreach root $theirs {
        lassign $root tr ti
        set best Inf
        set index -1
        set k 0
        foreach other $mine {
            set error [expr {hypot([lindex $other 0] - $tr, [lindex $other 1] - $ti) / hypot($tr, $ti)}]
            if {$error < $best} {
                set best $error
                set index $k
            }
            incr k
        }
        puts [format "    %-8s ngspice %12.5e %+12.5e  model %12.5e %+12.5e  %.2e" $label $tr $ti \
            {*}[lindex $mine $index] $best]
        set mine [lreplace $mine $index $index]
        if {$best > $fraction} {
            lappend misses "$label {$root} is [format %.3g [expr {100 * $best}]] percent away"
        }
    }
    return [join $misses \n]
}

test nodal-8.1 {every pole of the macromodel within 1 percent of ngspice .pz} -body {
    puts "  solving the poles of macro_ota.tcl with ngspice"
    set theirs [dict get [pz::roots nodal-8.1 $macro -poles 12 -find poles] poles]
    set mine [dict get [ravgm::nodal::analyse [ravgm::nodal::values $macro]] poles]
    matched pole $mine $theirs 0.01
} -result ""

# ngspice 45 stops its zero search on this macromodel at its iteration limit
# after 7 of the 12 zeros, so this case fails; nodal-8.3 finds the zeros
# another way.
miss nodal-8.2 {every zero of the macromodel within 1 percent of ngspice .pz} ngspice \
    {error: ngspice in */nodal-8.2/zeros: Warning: Pole-zero iteration limit reached*} -body {
    set theirs [dict get [pz::roots nodal-8.2 $macro -zeros 12 -find zeros] zeros]
    set mine [dict get [ravgm::nodal::analyse [ravgm::nodal::values $macro]] zeros]
    matched zero $mine $theirs 0.01
} -result ""

# The node-level macromodels are small enough for ngspice to find their zeros.
test nodal-8.3 {every pole and zero of the node-level macromodels within 1 percent of ngspice .pz} -body {
    set misses {}
    foreach name {plan_r3_a30 plan_r3_a3 loop_three_crossings} {
        puts "  solving $name with ngspice"
        set mine [model $name]
        set file $cases/$name.spice
        lappend misses [matched pole [dict get $mine poles] [pz::circuitPoles nodal-8.3-$name $file] 0.01] \
            [matched zero [dict get $mine zeros] [pz::circuitZeros nodal-8.3-$name $file] 0.01]
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result ""

test nodal-8.4 {GBW within 1 percent and phase margin within 0.5 degrees of ngspice ac} -body {
    puts "  running the ac measurement of the ac bench on macro_ota.tcl"
    set theirs [pz::loop nodal-8.4 $macro]
    set mine [ravgm::nodal::analyse [ravgm::nodal::values $macro]]
    puts [format "    ngspice: %.4f dB, %.5f MHz, %.3f deg, %.3f dB, %.0f crossings" \
        {*}[lmap key {gain_db gbw_mhz pm_deg gm_db crossings} {dict get $theirs $key}]]
    puts [format "    model:   %.4f dB, %.5f MHz, %.3f deg, %.3f dB, %.0f crossings" \
        {*}[lmap key {dc_db gbw_mhz pm_deg gm_db crossings} {dict get $mine $key}]]
    list [expr {abs([dict get $mine gbw_mhz] / [dict get $theirs gbw_mhz] - 1) < 0.01}] \
        [expr {abs([dict get $mine pm_deg] - [dict get $theirs pm_deg]) < 0.5}] \
        [expr {abs([dict get $mine gm_db] - [dict get $theirs gm_db]) < 0.1}] \
        [expr {abs([dict get $mine dc_db] - [dict get $theirs gain_db]) < 0.01}] \
        [expr {[dict get $mine crossings] == [dict get $theirs crossings]}]
} -result {1 1 1 1 1}

test nodal-8.5 {the loop gain from 1 kHz to 1 GHz matches ngspice ac} -body {
    set frequencies {1e3 1e5 1e6 3e6 1e7 3e7 1e8 3e8 1e9}
    set theirs [pz::response nodal-8.5 $macro $frequencies]
    set figures [ravgm::nodal::analyse [ravgm::nodal::values $macro]]
    set misses {}
    foreach point $theirs {
        lassign $point f db phase
        lassign [ravgm::nodal::response $figures $f] mydb myphase
        puts [format "    %8.3g Hz  ngspice %9.4f dB %9.3f deg  model %9.4f dB %9.3f deg" $f $db $phase $mydb $myphase]
        if {abs($mydb - $db) > 0.01 || abs($myphase - $phase) > 0.1} {
            lappend misses "$f Hz"
        }
    }
    set misses
} -result ""

test nodal-8.6 {the node-level macromodels' figures agree with ngspice ac} -body {
    set misses {}
    foreach name {plan_r3_a30 plan_r3_a3 loop_three_crossings} {
        set theirs [pz::circuitLoop nodal-8.6-$name $cases/$name.spice]
        set mine [model $name]
        puts [format "  %-22s ngspice %.5f MHz %.3f deg %.0f crossings, model %.5f MHz %.3f deg %d crossings" $name \
            [dict get $theirs gbw_mhz] [dict get $theirs pm_deg] [dict get $theirs crossings] \
            [dict get $mine gbw_mhz] [dict get $mine pm_deg] [dict get $mine crossings]]
        if {abs([dict get $mine gbw_mhz] / [dict get $theirs gbw_mhz] - 1) > 0.01 ||
            abs([dict get $mine pm_deg] - [dict get $theirs pm_deg]) > 0.5 ||
            [dict get $mine crossings] != [dict get $theirs crossings]} {
            lappend misses $name
        }
    }
    set misses
} -result ""

# The follower's poles are the roots of D + N, the loop closed with a gain of 1.
test nodal-8.7 {the follower's poles and least damping agree with ngspice .pz} -body {
    set misses {}
    foreach name {plan_r3_a3 loop_three_crossings} {
        set mine [model $name]
        set theirs [pz::circuitFeedbackZeros nodal-8.7-$name $cases/$name.spice -gain 1]
        lappend misses [matched "closed" [dict get $mine closed_poles] $theirs 0.01]
        set damping ""
        foreach pole $theirs {
            lassign $pole zr zi
            if {$zi > 0 && ($damping eq "" || -$zr / hypot($zr, $zi) < $damping)} {
                set damping [expr {-$zr / hypot($zr, $zi)}]
            }
        }
        puts "  $name: damping ngspice $damping, model [dict get $mine damping]"
        if {abs($damping - [dict get $mine damping]) > 0.01 * abs($damping)} {
            lappend misses "$name damping"
        }
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result ""

# Robustness cases of the OTA
proc diagonal {elements node} {
    set system [ravgm::nodal::system $elements inn out]
    set index [lsearch -exact [dict get $system nodes] $node]
    set n [dict get $system size]
    return [lindex [dict get $system C] [expr {$index * $n + $index}]]
}

test nodal-9.1 {a node scale multiplies that node's capacitance and no other's} -body {
    set values [ravgm::nodal::values $macro]
    set plain [ravgm::nodal::ota $values]
    set scaled [ravgm::nodal::ota $values {node {n2 1.3}}]
    list [format %.12f [expr {[diagonal $scaled n2] / [diagonal $plain n2]}]] \
        [expr {[diagonal $scaled n3] == [diagonal $plain n3]}] \
        [expr {[diagonal $scaled fa] == [diagonal $plain fa]}]
} -result {1.300000000000 1 1}

test nodal-9.2 {a gm scale multiplies A2 and leaves the n2 pole's conductance} -body {
    set values [ravgm::nodal::values $macro]
    set plain [ravgm::paper::figures [ravgm::paper::parameters $values]]
    set elements [ravgm::nodal::ota $values {gm {m6 0.7}}]
    set gm [lindex [lsearch -inline -index end $elements "gm of m6"] 5]
    list [format %.6g [expr {$gm / [dict get $values devices m6 gm]}]] [ravgm::nodal::Driver $values n2 n1] \
        [ravgm::nodal::Driver $values n3 n2]
} -result {0.7 m6 m8}

test nodal-9.3 {the robustness cases are the 16 corners of C2, C3, A2 and A3 and one of fa, fb and fc} -body {
    set results [ravgm::nodal::robustness [ravgm::nodal::values $macro]]
    list [dict size $results] [lindex [dict keys $results] 0] [lindex [dict keys $results] 15] [lindex [dict keys $results] end]
} -result {17 {C2 0.7 C3 0.7 A2 0.7 A3 0.7} {C2 1.3 C3 1.3 A2 1.3 A3 1.3} {fa 1.3 fb 1.3 fc 1.3}}

test nodal-9.4 {ravgm analyse prints both sets of figures, the roots, the Routh array and every verdict} -body {
    set output [tool [info nameofexecutable] $root/bin/ravgm analyse $macro]
    list [regexp -line {^DC gain \(dB\)\s+99\.89\s+101\.74\s+100\.89$} $output] \
        [regexp -line {^GBW \(MHz\)\s+7\.866\s+7\.771$} $output] \
        [regexp -line {^open-loop poles \(MHz\): -7\.028e-05, -7\.245,} $output] \
        [regexp -line {^Routh array, first column: } $output] \
        [llength [regexp -all -inline -line {^(routh|local_loop|robust_\w+) +(pass|fail) } $output]] \
        [llength [regexp -all -inline -line {^(?:routh|local_loop|robust_\w+) +(?:pass|fail) +100 pF } $output]] \
        [llength [regexp -all -inline -line {^(?:routh|local_loop|robust_\w+) +(?:pass|fail) +50 pF } $output]] \
        [regexp -line {^1000 +5\.408 } $output]
} -result {1 1 1 1 36 6 6 1}

test nodal-9.5 {ravgm analyse stops on a missing or empty file} -body {
    list [catch {tool [info nameofexecutable] $root/bin/ravgm analyse $scratch/none.tcl} message] $message
} -result [list 1 "ravgm analyse: no file $scratch/none.tcl"]

test nodal-9.6 {the robustness cases run at a load given to them} -body {
    set values [ravgm::nodal::values $macro]
    set case "C2 1.3 C3 1.3 A2 1.3 A3 1.3"
    set scales {node {n2 1.3 n3 1.3} gm {m6 1.3 m8 1.3}}
    set light [dict get [ravgm::nodal::robustness $values 50e-12] $case]
    set own [dict get [ravgm::nodal::robustness $values] $case]
    puts [format "  %s: %.2f degrees at 50 pF, %.2f at 100 pF" $case [dict get $light pm_deg] [dict get $own pm_deg]]
    list [expr {$light eq [ravgm::nodal::analyse [dict replace $values cl 50e-12] $scales]}] \
        [expr {$own eq [ravgm::nodal::analyse $values $scales]}] \
        [expr {[dict get $light pm_deg] != [dict get $own pm_deg]}]
} -result {1 1 1}

test nodal-9.7 {with no load given the robustness cases run at the values' own cl} -body {
    set values [dict replace [ravgm::nodal::values $macro] cl 220e-12]
    set scales {node {fa 1.3 fb 1.3 fc 1.3}}
    set case [dict get [ravgm::nodal::robustness $values] "fa 1.3 fb 1.3 fc 1.3"]
    list [expr {$case eq [ravgm::nodal::analyse $values $scales]}] \
        [expr {$case ne [ravgm::nodal::analyse [dict replace $values cl 100e-12] $scales]}]
} -result {1 1}

test nodal-9.8 {a macromodel that passes every robust rule at 100 pF fails robust_damping at 50 pF} -body {
    set values [ravgm::nodal::values $cases/robust_macro_ota.tcl]
    lmap load {100e-12 50e-12} {
        dict set values cl $load
        set verdicts [ravgm::nodal::rules $values]
        lmap verdict $verdicts {
            if {![string match robust_* [dict get $verdict rule]]} continue
            puts [format "  %g pF: %s %s, %.3f in %s" [expr {$load * 1e12}] [dict get $verdict rule] \
                [dict get $verdict verdict] [dict get $verdict figure] [dict get $verdict case]]
            dict get $verdict verdict
        }
    }
} -result {{pass pass pass pass} {pass pass pass fail}}


# Scales of every robustness case
# Each case is held against the scales written here. The gm of each stage
# driver must move by its factor, each scaled node must gain one capacitance
# to ground of (factor - 1) times its total, and every other element must stay
# as it was.
set written {
    {C2 0.7 C3 0.7 A2 0.7 A3 0.7} {node {n2 0.7 n3 0.7} gm {m6 0.7 m8 0.7}}
    {C2 0.7 C3 0.7 A2 0.7 A3 1.3} {node {n2 0.7 n3 0.7} gm {m6 0.7 m8 1.3}}
    {C2 0.7 C3 0.7 A2 1.3 A3 0.7} {node {n2 0.7 n3 0.7} gm {m6 1.3 m8 0.7}}
    {C2 0.7 C3 0.7 A2 1.3 A3 1.3} {node {n2 0.7 n3 0.7} gm {m6 1.3 m8 1.3}}
    {C2 0.7 C3 1.3 A2 0.7 A3 0.7} {node {n2 0.7 n3 1.3} gm {m6 0.7 m8 0.7}}
    {C2 0.7 C3 1.3 A2 0.7 A3 1.3} {node {n2 0.7 n3 1.3} gm {m6 0.7 m8 1.3}}
    {C2 0.7 C3 1.3 A2 1.3 A3 0.7} {node {n2 0.7 n3 1.3} gm {m6 1.3 m8 0.7}}
    {C2 0.7 C3 1.3 A2 1.3 A3 1.3} {node {n2 0.7 n3 1.3} gm {m6 1.3 m8 1.3}}
    {C2 1.3 C3 0.7 A2 0.7 A3 0.7} {node {n2 1.3 n3 0.7} gm {m6 0.7 m8 0.7}}
    {C2 1.3 C3 0.7 A2 0.7 A3 1.3} {node {n2 1.3 n3 0.7} gm {m6 0.7 m8 1.3}}
    {C2 1.3 C3 0.7 A2 1.3 A3 0.7} {node {n2 1.3 n3 0.7} gm {m6 1.3 m8 0.7}}
    {C2 1.3 C3 0.7 A2 1.3 A3 1.3} {node {n2 1.3 n3 0.7} gm {m6 1.3 m8 1.3}}
    {C2 1.3 C3 1.3 A2 0.7 A3 0.7} {node {n2 1.3 n3 1.3} gm {m6 0.7 m8 0.7}}
    {C2 1.3 C3 1.3 A2 0.7 A3 1.3} {node {n2 1.3 n3 1.3} gm {m6 0.7 m8 1.3}}
    {C2 1.3 C3 1.3 A2 1.3 A3 0.7} {node {n2 1.3 n3 1.3} gm {m6 1.3 m8 0.7}}
    {C2 1.3 C3 1.3 A2 1.3 A3 1.3} {node {n2 1.3 n3 1.3} gm {m6 1.3 m8 1.3}}
    {fa 1.3 fb 1.3 fc 1.3}        {node {fa 1.3 fb 1.3 fc 1.3}}
}

# Tell whether two sets of scales agree, part by part and number by number
proc sameScales {first second} {
    if {[catch {lsort [dict keys $first]} parts] || [catch {lsort [dict keys $second]} others] || $parts ne $others} {
        return 0
    }
    foreach part $parts {
        set one [dict get $first $part]
        set two [dict get $second $part]
        if {[catch {lsort [dict keys $one]} keys] || [catch {lsort [dict keys $two]} otherKeys] || $keys ne $otherKeys} {
            return 0
        }
        foreach key $keys {
            if {![string is double -strict [dict get $one $key]] || [dict get $one $key] != [dict get $two $key]} {
                return 0
            }
        }
    }
    return 1
}

proc near {value wanted} {
    return [expr {abs($value - $wanted) <= 1e-12 * abs($wanted)}]
}

# Sum the capacitance of every element between a node and another
proc nodeTotal {elements node} {
    set total 0.0
    foreach element $elements {
        lassign $element kind a b value
        if {$kind eq "c" && $a ne $b && $node in [list $a $b]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# List how a scaled element list departs from the unscaled one and the wanted scales
proc scaleMisses {plain scaled wanted} {
    set gains [expr {[dict exists $wanted gm] ? [dict get $wanted gm] : {}}]
    set nodes [expr {[dict exists $wanted node] ? [dict get $wanted node] : {}}]
    set misses {}
    if {[llength $scaled] != [llength $plain] + [dict size $nodes]} {
        lappend misses "[llength $scaled] elements where [llength $plain] and [dict size $nodes] added are wanted"
    }

    # Compare the unscaled elements one by one
    set moved {}
    foreach old $plain new [lrange $scaled 0 [llength $plain]-1] {
        set label [lindex $old end]
        if {[regexp {^gm of (\S+)$} $label -> device] && [dict exists $gains $device]} {
            lappend moved $device
            set want [lreplace $old 5 5 [expr {[lindex $old 5] * [dict get $gains $device]}]]
            if {[llength $new] != 7 || [lreplace $new 5 5 x] ne [lreplace $want 5 5 x] ||
                ![string is double -strict [lindex $new 5]] || ![near [lindex $new 5] [lindex $want 5]]} {
                lappend misses "{$new} where {$want} is wanted"
            }
        } elseif {$new ne $old} {
            lappend misses "{$new} where {$old} is wanted unchanged"
        }
    }
    dict for {device factor} $gains {
        if {[llength [lsearch -all -exact $moved $device]] != 1} {
            lappend misses "[llength [lsearch -all -exact $moved $device]] gm elements of $device"
        }
    }

    # Find one added capacitance to ground for each scaled node
    set seen {}
    foreach element [lrange $scaled [llength $plain] end] {
        lassign $element kind a b value
        if {$kind ne "c" || $b ne "0" || ![dict exists $nodes $a] || $a in $seen} {
            lappend misses "added {$element} is not a capacitance to ground of a scaled node"
            continue
        }
        lappend seen $a
        set total [nodeTotal $plain $a]
        set want [expr {([dict get $nodes $a] - 1) * $total}]
        if {$total <= 0} {
            lappend misses "node $a has no capacitance in the unscaled elements"
        } elseif {![string is double -strict $value] || ![near $value $want]} {
            lappend misses "added {$element} where [format %.6g $want] F is wanted"
        }
    }
    dict for {node factor} $nodes {
        if {$node ni $seen} {
            lappend misses "no capacitance is added to $node"
        }
    }
    return $misses
}

test nodal-10.1 {the stage drivers of macro_ota.tcl are m6 and m8, and a missing driver stops the cases} -body {
    set values [ravgm::nodal::values $macro]
    set moved [dict replace $values devices [dict replace [dict get $values devices] m6 \
        [dict replace [dict get $values devices m6] nodes {n2 d1 vdd vdd}]]]
    list [ravgm::nodal::Driver $values n2 n1] [ravgm::nodal::Driver $values n3 n2] \
        [catch {ravgm::nodal::cases $moved} message] $message
} -result {m6 m8 1 {no device drives n2 from n1}}

test nodal-10.2 {the case list is the written one, name by name and scale by scale} -body {
    set listed [ravgm::nodal::cases [ravgm::nodal::values $macro]]
    set misses {}
    if {[llength $listed] != [llength $written]} {
        lappend misses "[expr {[llength $listed] / 2}] cases where [expr {[llength $written] / 2}] are written"
    }
    foreach {name scales} $written {other otherScales} $listed {
        if {$name ne $other || ![sameScales $scales $otherScales]} {
            lappend misses "{$other} {$otherScales} where {$name} {$scales} is written"
        }
    }
    join $misses \n
} -result ""

# A moved gds, an unscaled gm, a capacitance 1e-9 off or of the wrong sign is
# one miss each, and a rounding of 1e-14 is none. The unscaled list in place
# of the scaled one misses every scale and the count.
test nodal-10.3 {the element comparison finds a moved gds, an unscaled gm and a capacitance just off} -body {
    set values [ravgm::nodal::values $macro]
    set wanted {node {n2 1.3 n3 1.3} gm {m6 1.3 m8 1.3}}
    set plain [ravgm::nodal::ota $values]
    set scaled [ravgm::nodal::ota $values $wanted]
    set gds [lsearch -exact -index end $scaled "gds of m6"]
    set gm [lsearch -exact -index end $scaled "gm of m8"]
    set last [expr {[llength $scaled] - 1}]
    set counts {}
    foreach edit [list {} \
            [list lset scaled $gds 3 [expr {[lindex $scaled $gds 3] * 1.3}]] \
            [list lset scaled $gm 5 [lindex $plain $gm 5]] \
            [list lset scaled $last 3 [expr {[lindex $scaled $last 3] * (1 + 1e-9)}]] \
            [list lset scaled $last 3 [expr {[lindex $scaled $last 3] * (1 + 1e-14)}]] \
            [list lset scaled $last 3 [expr {[lindex $scaled $last 3] * -1}]] \
            [list set scaled [lrange $scaled 0 end-1]] \
            [list lappend scaled {c n2 0 1e-15 extra}] \
            {set scaled $plain}] {
        set copy $scaled
        eval $edit
        lappend counts [llength [scaleMisses $plain $scaled $wanted]]
        set scaled $copy
    }
    set counts
} -result {0 1 1 1 0 1 2 2 5}

set count 0
foreach {name wanted} $written {
    incr count
    test nodal-11.$count "case $name moves exactly its own gm and node capacitances" -body {
        set values [ravgm::nodal::values $macro]
        set index [expr {2 * ($count - 1)}]
        lassign [lrange [ravgm::nodal::cases $values] $index $index+1] listedName listedScales
        set misses {}
        if {$listedName ne $name || ![sameScales $listedScales $wanted]} {
            lappend misses "case $count is {$listedName} {$listedScales} where {$name} {$wanted} is written"
        }
        set plain [ravgm::nodal::ota $values]
        set scaled [ravgm::nodal::ota $values $listedScales]
        set added [lmap element [lrange $scaled [llength $plain] end] {
            format "%s %+.4g fF" [lindex $element 1] [expr {[lindex $element 3] * 1e15}]
        }]
        puts "  $name: [llength $plain] elements, added [join $added {, }]"
        lappend misses {*}[scaleMisses $plain $scaled $wanted]
        join $misses \n
    } -result ""
}

# A narrow peak between two grid points
# crossings_narrow_peak.spice sums an integrator with its unity gain at 1.88 MHz
# and a tank at 3.35 MHz with Q = 100, which adds 1 + 1/(1 + jy) with
# y = 2 Q (f - 3.35 MHz)/3.35 MHz. At 3.35 MHz the integrator is 5.02 dB below
# 0 dB and the tank adds 6.02 dB, so the loop gain peaks at +1.0 dB. At y = 1
# (0.5 percent off, the pair's damping) the tank adds only 3.98 dB. The gain
# is 0 dB where (4 + y^2)/(1 + y^2) = 10^(5.02/10), at y = 0.62, so it crosses
# up near 3.3396 MHz and down near 3.3604 MHz, after its first crossing at
# 1.880 MHz. The grid points on either side, 3.162 and 3.548 MHz, lie 4.4 and
# 5.4 dB below 0 dB, so only the points placed at the pair find the peak.
# With the integrator 7.0 dB below 0 dB the peak reaches only -1.0 dB.
set narrow $cases/crossings_narrow_peak.spice

proc narrowBelow {} {
    set text [string map {11.8124u 9.4022u} [slurp $::narrow]]
    if {$text eq [slurp $::narrow]} {
        error "no integrator gm 11.8124u in $::narrow"
    }
    return [scratchFile narrow_peak_below.spice $text]
}

proc narrowModel {file} {
    return [ravgm::nodal::figures [ravgm::nodal::loop [ravgm::nodal::netlist [slurp $file]]]]
}

# Find the 0 dB crossings of a node-level netlist on a fine ngspice sweep
# At 20000 points a decade the samples lie 0.012 percent apart, fifty of them
# between the narrow peak's two crossings. The result is in MHz, rising.
proc fineCrossings {name file} {
    pz::Netlist $file
    set folder [file join $pz::build $name]
    set control [list "ac dec 20000 0.01 10g" "let tdb = db(-v(out)/v(inn))" \
        "set wr_singlescale" "set wr_vecnames" "wrdata fine.txt tdb"]
    pz::simulate $folder [pz::CircuitDeck $file "Fine loop gain" "vin inn 0 dc 0 ac 1" $control]
    set path [file join $folder fine.txt]
    if {![file isfile $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] < 240000} {
        error "$path holds [llength $rows] rows, not the 240001 of the sweep"
    }

    # interpolate each sign change in log frequency
    set crossings {}
    set previous {}
    foreach row [lrange $rows 1 end] {
        if {[scan $row "%g %g%s" frequency db rest] != 2} {
            error "garbled row '$row' in $path"
        }
        if {[llength $previous] && ($db >= 0) != ([lindex $previous 1] >= 0)} {
            lassign $previous f0 db0
            set a [expr {$db0 / ($db0 - $db)}]
            lappend crossings [expr {$f0 * pow($frequency / $f0, $a) / 1e6}]
        }
        set previous [list $frequency $db]
    }
    return $crossings
}

# Compare two lists of crossings in MHz to a fraction
proc sameCrossings {mine theirs fraction} {
    if {[llength $mine] != [llength $theirs]} {
        return "[llength $mine] crossings at {$mine} MHz, ngspice [llength $theirs] at {$theirs} MHz"
    }
    foreach f $mine g $theirs {
        if {abs($f / $g - 1) > $fraction} {
            return "crossing at $f MHz, ngspice $g MHz"
        }
    }
    return ""
}

test nodal-12.1 {three crossings of a narrow peak between two grid points, as a fine ngspice sweep finds them} -body {
    set mine [dict get [narrowModel $narrow] crossing_mhz]
    puts "  sweeping crossings_narrow_peak.spice at 20000 points a decade"
    set theirs [fineCrossings nodal-12.1 $narrow]
    puts "  crossings at [lmap f $mine {format %.5f $f}] MHz, ngspice [lmap f $theirs {format %.5f $f}] MHz"
    sameCrossings $mine $theirs 1e-4
} -result ""

test nodal-12.2 {a grid of 20 points a decade sees one crossing of the narrow peak} -body {
    set figures [narrowModel $narrow]
    set count 0
    set previous {}
    for {set k 0} {$k <= 240} {incr k} {
        set db [lindex [ravgm::nodal::response $figures [expr {0.01 * pow(10, $k / 20.0)}]] 0]
        if {[llength $previous] && ($db >= 0) != ($previous >= 0)} {
            incr count
        }
        set previous $db
    }
    list $count [format %.2f [lindex [ravgm::nodal::response $figures 3.35e6] 0]]
} -result {1 0.96}

test nodal-12.3 {a narrow peak that stays below 0 dB adds no crossing} -body {
    set file [narrowBelow]
    set mine [dict get [narrowModel $file] crossing_mhz]
    set theirs [fineCrossings nodal-12.3 $file]
    puts "  crossings at [lmap f $mine {format %.5f $f}] MHz, ngspice [lmap f $theirs {format %.5f $f}] MHz"
    sameCrossings $mine $theirs 1e-4
} -result ""

cleanupTests
