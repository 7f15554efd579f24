# Agreement of the predictions with simulation

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/agree
file delete -force $scratch
file mkdir $scratch
set sizing $root/designs/ota/sky130/sizing.tcl

# Give the verdict word of a judged figure
proc verdict {name predicted simulated band kind} {
    return [dict get [ravgm::agree::judge $name $predicted $simulated $band $kind] verdict]
}

test agree-1.1 {a ratio just inside 1.4 passes and one just past misses, in both directions} -body {
    lmap simulated {1.39 1.41 0.71942446 0.70921986} {verdict GBW 1.0 $simulated 1.4 ratio}
} -result {pass miss pass miss}

test agree-1.2 {a phase just inside 10 degrees passes and one just past misses, in both directions} -body {
    lmap simulated {69.9 70.1 50.1 49.9} {verdict "phase margin" 60 $simulated 10 degrees}
} -result {pass miss pass miss}

test agree-1.3 {a missing or garbled figure on either side is never a pass} -body {
    list [verdict GBW 7.8 "" 1.4 ratio] [verdict GBW "" 7.8 1.4 ratio] \
        [verdict GBW 7.8 "garbled: 'gbw_mhz = abc'" 1.4 ratio] [verdict GBW 7.8 -7.8 1.4 ratio] \
        [verdict GBW 7.8 NaN 1.4 ratio]
} -result {missing missing missing miss missing}

test agree-1.4 {the bench reader keeps a garbled or doubled figure as garbled and leaves out a missing one} -body {
    set log "gain_db = 1.0088e+02\ngbw_mhz = abc\npm_deg = 6.6e+01\npm_deg = 6.7e+01\nnote: gm_db is not printed\n"
    set found [ravgm::agree::figures $log {gain_db gbw_mhz pm_deg gm_db}]
    list [dict get $found gain_db] [dict get $found gbw_mhz] [dict get $found pm_deg] [dict exists $found gm_db]
} -result {100.88 {garbled: 'gbw_mhz = abc'} {garbled: pm_deg is printed twice} 0}

# Predict the committed sizing once, from the tables alone
puts "agree: predictions of the committed SKY130 sizing"
set predicted [ravgm::agree::predict sky130 $sizing]
set model [dict get $predicted model]

# Make a bench's loop gain from the model's own response, 100 points a decade
# turn is added to the phase near the frequency at, and shift to every point.
proc ownLoop {model low high {turn 0} {at ""} {shift 0}} {
    set points {}
    for {set k [expr {round(100 * log10($low))}]} {$k <= round(100 * log10($high))} {incr k} {
        set f [expr {pow(10, $k / 100.0)}]
        lassign [ravgm::nodal::response $model $f] db phase
        if {$at ne "" && abs($f / $at - 1) < 0.03} {
            set phase [expr {$phase + $turn}]
        }
        lappend points [list $f $db [expr {$phase + $shift}]]
    }
    return $points
}

# Give simulated figures that equal the predictions
proc echoed {predicted} {
    set paper [dict get $predicted paper]
    set model [dict get $predicted model]
    set gbw [dict get $model gbw_mhz]
    return [dict create errors {} loop [ownLoop $model [expr {$gbw * 1e4}] [expr {$gbw * 2e7}]] figures [dict create \
        ac [dict create gain_db [expr {20 * log10([dict get $paper a0_exact])}] gbw_mhz [expr {[dict get $paper gbw] / 1e6}] \
            pm_deg [dict get $model pm_deg] gm_db 10 crossings 1] \
        op [dict create idd_ua [expr {[dict get $predicted supply] * 1e6}]] \
        slew [dict create rise_vus [expr {[dict get $paper slew_rise] / 1e6}] fall_vus [expr {[dict get $paper slew_fall] / 1e6}]]]]
}

proc words {compared} {
    lmap verdict [dict get $compared verdicts] {list [dict get $verdict name] [dict get $verdict verdict]}
}

test agree-2.1 {the predictions held against themselves agree in every figure} -body {
    set simulated [echoed $predicted]
    dict set simulated figures ac gbw_mhz [expr {[dict get $model gbw_mhz]}]
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 pass} {GBW pass} {P2 pass} {{loop gain} pass} {{phase margin} pass} {{supply current} pass} {{rising slew} pass} {{falling slew} pass} {{slower slew edge} pass}}

test agree-2.2 {a missing GBW is named with the figures that need it, and the others are judged on their own} -body {
    set simulated [echoed $predicted]
    dict unset simulated figures ac gbw_mhz
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 pass} {GBW missing} {P2 missing} {{loop gain} missing} {{phase margin} pass} {{supply current} pass} {{rising slew} pass} {{falling slew} pass} {{slower slew edge} pass}}

test agree-2.3 {a failed ac bench leaves its figures missing and the op and slew figures judged} -body {
    set simulated [echoed $predicted]
    dict unset simulated figures ac
    dict set simulated errors ac "ngspice failed"
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 missing} {GBW missing} {P2 missing} {{loop gain} missing} {{phase margin} missing} {{supply current} pass} {{rising slew} pass} {{falling slew} pass} {{slower slew edge} pass}}

# Judge predicted slew edges against simulated ones, in V/us
# The result is the verdict of the rising edge, the falling edge and their order.
proc slewWords {predicted myrise myfall rise fall} {
    dict set predicted paper slew_rise [expr {$myrise * 1e6}]
    dict set predicted paper slew_fall [expr {$myfall * 1e6}]
    set simulated [echoed $predicted]
    dict set simulated figures slew [dict create rise_vus $rise fall_vus $fall]
    lmap verdict [lrange [dict get [ravgm::agree::compare $predicted $simulated] verdicts] end-2 end] {
        dict get $verdict verdict
    }
}

test agree-2.4 {each slew edge is judged against its own prediction, whichever edge is slower} -body {
    list [slewWords $predicted 1.5 2.0 1.5 2.0] [slewWords $predicted 2.0 1.5 2.0 1.5] \
        [slewWords $predicted 1.5 2.0 1.5 2.85] [slewWords $predicted 2.0 1.5 2.85 1.5] \
        [slewWords $predicted 1.5 2.0 1.06 2.0] [slewWords $predicted 2.0 1.5 2.0 1.06]
} -result {{pass pass pass} {pass pass pass} {pass miss pass} {miss pass pass} {miss pass pass} {pass miss pass}}

test agree-2.5 {a missing, garbled or zero slew edge is never a pass} -body {
    list [slewWords $predicted 1.5 2.0 1.5 ""] [slewWords $predicted 1.5 2.0 "" 2.0] \
        [slewWords $predicted 1.5 2.0 "garbled: 'rise_vus = x'" 2.0] [slewWords $predicted 1.5 2.0 0 2.0]
} -result {{pass missing missing} {missing pass missing} {missing pass missing} {miss pass miss}}

test agree-2.6 {swapped slew edges that each stay in the band miss on their order, in both orders} -body {
    list [slewWords $predicted 2.0 2.5 2.5 2.0] [slewWords $predicted 2.5 2.0 2.0 2.5]
} -result {{pass pass miss} {pass pass miss}}

test agree-2.7 {a doubled slew edge misses on its own edge} -body {
    list [slewWords $predicted 4.0 2.0 2.0 1.6] [slewWords $predicted 1.6 4.0 1.6 2.0]
} -result {{miss pass pass} {pass miss pass}}

test agree-2.8 {slew edges predicted equal name no slower edge and say so} -body {
    set verdict [ravgm::agree::Slower {2.0 2.0} {2.1 1.9}]
    list [dict get $verdict verdict] [ravgm::agree::Line $verdict ""]
} -result {pass {agrees slower slew edge: predicted neither, simulated fall (both edges are predicted equal)}}

# Give simulated figures that equal the predictions except for one
# A ratio figure is moved by factor and the phase margin or the loop phase
# by turn. The bench forms P2 from GBW and the phase margin, so a move of
# either is shared with the other to keep P2 in its band.
proc nudged {predicted figure factor turn} {
    set pi $ravgm::nodal::pi
    set paper [dict get $predicted paper]
    set model [dict get $predicted model]
    set simulated [echoed $predicted]
    set gbw [dict get $simulated figures ac gbw_mhz]
    set p2 [expr {[dict get $model gbw_mhz] * tan([dict get $model pm_deg] * $pi / 180)}]
    switch -- $figure {
        A0 {
            dict set simulated figures ac gain_db [expr {20 * log10([dict get $paper a0_exact] * $factor)}]
        }
        GBW {
            set gbw [expr {$gbw * $factor}]
            dict set simulated figures ac gbw_mhz $gbw
            dict set simulated figures ac pm_deg [expr {atan($p2 / $gbw) * 180 / $pi}]
        }
        P2 {
            dict set simulated figures ac pm_deg [expr {atan($factor * $p2 / $gbw) * 180 / $pi}]
        }
        "phase margin" {
            set pm [expr {[dict get $model pm_deg] + $turn}]
            dict set simulated figures ac pm_deg $pm
            dict set simulated figures ac gbw_mhz [expr {$gbw * sqrt($p2 / ($gbw * tan($pm * $pi / 180)))}]
        }
        "loop gain" {
            dict set simulated loop [lmap point [dict get $simulated loop] {
                lassign $point f db phase
                list $f [expr {$db + 20 * log10($factor)}] [expr {$phase + $turn}]
            }]
        }
        "supply current" {
            dict set simulated figures op idd_ua [expr {[dict get $simulated figures op idd_ua] * $factor}]
        }
        "rising slew" {
            dict set simulated figures slew rise_vus [expr {[dict get $simulated figures slew rise_vus] * $factor}]
        }
        "falling slew" {
            dict set simulated figures slew fall_vus [expr {[dict get $simulated figures slew fall_vus] * $factor}]
        }
    }
    return $simulated
}

# Name the gating figures that do not agree when each figure in turn is moved
# The slower falling edge is moved down and the rising edge up, so that
# their order holds.
proc strays {predicted ratio degrees} {
    set found {}
    foreach {figure factor turn} [list A0 $ratio 0 GBW $ratio 0 P2 $ratio 0 "loop gain" $ratio 0 "loop gain" 1 -$degrees \
            "phase margin" 1 -$degrees "supply current" $ratio 0 "rising slew" $ratio 0 "falling slew" [expr {1 / $ratio}] 0] {
        set compared [ravgm::agree::compare $predicted [nudged $predicted $figure $factor $turn]]
        lappend found [lmap verdict [dict get $compared verdicts] {
            if {[dict get $verdict verdict] eq "pass"} continue
            dict get $verdict name
        }]
    }
    return $found
}

test agree-2.9 {each gating figure just outside its own band misses alone and by name} -body {
    strays $predicted 1.41 10.1
} -result {A0 GBW P2 {{loop gain}} {{loop gain}} {{phase margin}} {{supply current}} {{rising slew}} {{falling slew}}}

test agree-2.10 {each gating figure just inside its own band agrees with all the others} -body {
    strays $predicted 1.39 9.9
} -result {{} {} {} {} {} {} {} {} {}}

test agree-3.1 {the loop gain compares 31 points from GBW / 100 to 10 GBW} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set verdict [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}]] $gbw]
    list [dict get $verdict verdict] [dict get $verdict measure]
} -result {pass {31 points, worst 1 times and 0.0 deg}}

test agree-3.2 {one point turned by 10.1 degrees misses, and by 9.9 passes, on either side} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    lmap turn {9.9 10.1 -9.9 -10.1} {
        dict get [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}] $turn $gbw] $gbw] verdict
    }
} -result {pass miss pass miss}

test agree-3.3 {a bench curve that stops below 10 GBW leaves the loop gain missing} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set verdict [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 5}]] $gbw]
    list [dict get $verdict verdict] [string match "the bench's loop gain does not reach*" [dict get $verdict reason]]
} -result {missing 1}

test agree-3.4 {a garbled row of the loop gain file stops its reading} -body {
    ravgm::agree::loop [scratchFile loop.txt "frequency tdb tph\n1e3 90 -1\n2e3 abc -2\n"]
} -returnCodes error -match glob -result {garbled row '2e3 abc -2' in *loop.txt}

test agree-3.5 {a missing loop gain file is named} -body {
    ravgm::agree::loop $scratch/none.txt
} -returnCodes error -match glob -result {the ac bench wrote no loop gain: */none.txt is missing}

test agree-3.6 {the loop gain agrees with its phase moved by any whole turn from -1080 to 1080 degrees} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    lmap shift {-1080 -720 -360 0 360 720 1080} {
        dict get [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}] 0 "" $shift] $gbw] verdict
    }
} -result {pass pass pass pass pass pass pass}

# Pick the point of the 31 where the model's phase is nearest -180 degrees
proc crossover {model gbw} {
    set best ""
    for {set k 0} {$k <= 30} {incr k} {
        set f [expr {$gbw / 100 * pow(10, $k / 10.0)}]
        set away [expr {abs([lindex [ravgm::nodal::response $model $f] 1] + 180)}]
        if {$best eq "" || $away < $nearest} {
            set best $f
            set nearest $away
        }
    }
    return $best
}

test agree-3.7 {a point turned by 10.1 degrees misses after any whole turn, at GBW and at the phase crossover} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set found {}
    foreach at [list $gbw [crossover $model $gbw]] {
        foreach turn {10.1 -10.1} {
            foreach shift {-1080 -720 -360 0 360 720 1080} {
                set curve [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}] $turn $at $shift]
                lappend found [dict get [ravgm::agree::points $model $curve $gbw] verdict]
            }
        }
    }
    lsort -unique $found
} -result {miss}

test agree-3.8 {the phase is interpolated across a jump of 360 degrees between two points, either way} -body {
    list [ravgm::agree::Interpolate {{1e6 0 170} {1e7 -20 -170}} [expr {pow(10, 6.5)}]] \
        [ravgm::agree::Interpolate {{1e6 0 -170} {1e7 -20 170}} [expr {pow(10, 6.25)}]]
} -result {{-10.0 180.0} {-5.0 -175.0}}

test agree-3.9 {a bench curve wrapped into one turn at every point agrees} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set curve [lmap point [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}]] {
        lassign $point f db phase
        list $f $db [ravgm::agree::Wrap $phase]
    }]
    set coarse [lmap point $curve {
        if {[incr count] % 10} continue
        set point
    }]
    dict get [ravgm::agree::points $model $coarse $gbw] verdict
} -result pass

# Give the printed line of the loop gain of a comparison
proc loopLine {predicted simulated} {
    lassign [ravgm::agree::report [ravgm::agree::compare $predicted $simulated] [dict get $simulated errors]] text
    lsearch -inline [split $text \n] "MISSING loop gain*"
}

test agree-3.10 {a missing loop gain prints its reason} -body {
    set simulated [echoed $predicted]
    dict set simulated loop {}
    set lines [list [loopLine $predicted $simulated]]
    dict set simulated errors loop "the ac bench wrote no loop gain: run/ac/loop.txt is missing"
    lappend lines [loopLine $predicted $simulated]
    dict unset simulated figures ac
    dict set simulated errors [dict create ac "ngspice failed"]
    lappend lines [loopLine $predicted $simulated]
} -result {{MISSING loop gain: no simulated loop gain, band 1.4, 10 deg} {MISSING loop gain: the ac bench wrote no loop gain: run/ac/loop.txt is missing, band 1.4, 10 deg} {MISSING loop gain: the ac bench failed, band 1.4, 10 deg}}

test agree-3.11 {an ngspice error at a netlist line is placed in the included netlist that holds the value} -body {
    set first [scratchFile formula/first.spice "* first\n.subckt one a b\nr1 a b 1k\n.ends\n"]
    set second [scratchFile formula/second.spice "* second\n.subckt two a b\nXM1 a b a b nfet L=1\n+ W=2O5 nf=5\n.ends\n"]
    set shifted [scratchFile formula/shifted.spice "* shifted\n\n.subckt two a b\n\nXM1 a b a b nfet L=1 W=2o5\n.ends\n"]
    set saved $ravgm::sweep::ngspice
    set ravgm::sweep::ngspice [list sh $cases/agree_ngspice_formula]
    set found {}
    foreach netlists [list [list $first $second] [list $first $shifted] [list $first] {}] {
        set deck "* deck\n[join [lmap netlist $netlists {set _ ".include \"$netlist\""}] \n]\n.end\n"
        file delete -force $scratch/formula/run
        file mkdir $scratch/formula/run
        catch {ravgm::sweep::simulate sky130 $scratch/formula/run $deck} message
        lappend found [string map [list $scratch/ ""] [regsub {^ngspice failed on \S+: } $message ""]]
    }
    set ravgm::sweep::ngspice $saved
    lappend found [string map [list $scratch/ ""] \
        [ravgm::sweep::Place $scratch/formula/run ".include $first\n" "Netlist line no. 770:\nUndefined parameter \[l\]\n"]]
} -result {{Misplaced operator at w=2o5 in line 3 of formula/second.spice} {Misplaced operator at w=2o5 in line 5 of formula/shifted.spice} {Misplaced operator at netlist line 3 (w=2o5), held by none of the included netlists formula/first.spice} {Misplaced operator} { at netlist line 770 (included netlists formula/first.spice)}}

# Hold the committed sizing against its written schematic
puts "agree: xschem netlist and benches of the committed SKY130 schematic"
set netlist [ravgm::schematic::netlist sky130 $root/designs/ota/sky130/ota.sch $scratch/netlist]

test agree-4.1 {the committed SKY130 sizing agrees with its schematic at tt in every figure} -body {
    set done [ravgm::agree::run sky130 $sizing $netlist $scratch/run]
    puts [dict get $done text]
    dict get $done failed
} -result {}

test agree-4.2 {the paper's P2, Z and slew equation are printed as known misses and do not gate} -body {
    set lines [lsearch -all -inline [split [dict get $done text] \n] "known miss*"]
    list [llength $lines] [llength [dict get $done compared verdicts]]
} -result {4 9}

# The wiring allowance stands for the layout, so the schematic does not
# agree with a model that keeps it.
test agree-4.3 {with the sizer's wiring allowance kept, the loop gain of the schematic misses} -body {
    set compared [ravgm::agree::compare [ravgm::agree::predict sky130 $sizing 1] [dict get $done simulated]]
    set loop [lindex [dict get $compared verdicts] 3]
    puts "agree: with the wiring allowance, [dict get $loop measure]"
    list [dict get $loop name] [dict get $loop verdict]
} -result {{loop gain} miss}

# Name the figures of the committed benches that do not agree with changed predictions
proc failing {predicted simulated} {
    set compared [ravgm::agree::compare $predicted $simulated]
    foreach verdict [lrange [dict get $compared verdicts] end-2 end] {
        puts "agree: [ravgm::agree::Line $verdict V/us]"
    }
    lmap verdict [dict get $compared verdicts] {
        if {[dict get $verdict verdict] eq "pass"} continue
        dict get $verdict name
    }
}

test agree-4.4 {the benches' slew edges miss predictions swapped or with the rising edge doubled} -body {
    set paper [dict get $done predicted paper]
    set swapped [dict get $done predicted]
    dict set swapped paper slew_rise [dict get $paper slew_fall]
    dict set swapped paper slew_fall [dict get $paper slew_rise]
    set doubled [dict get $done predicted]
    dict set doubled paper slew_rise [expr {2 * [dict get $paper slew_rise]}]
    list [failing $swapped [dict get $done simulated]] [failing $doubled [dict get $done simulated]]
} -result {{{slower slew edge}} {{rising slew}}}

test agree-4.5 {a netlist with a garbled W is named with the value and its line} -body {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text "* garbled copy of the written netlist\n*\n[regsub -line {^(XM1 .*) W=\S+ } $text {\1 W=2O5 }]"
    set garbled [scratchFile garbled/ota.spice $text]
    set line [expr {[lsearch -regexp [split $text \n] {^XM1 .* W=2O5 }] + 1}]
    set simulated [ravgm::agree::simulate sky130 $garbled 100p $scratch/garbled/run]
    set message [dict get $simulated errors op]
    puts "agree: $message"
    list [lsort [dict keys [dict get $simulated errors]]] \
        [string match "ngspice failed on */op/deck.sp: Misplaced operator at w=2o5 in line $line of $garbled" $message]
} -result {{ac op slew} 1}

cleanupTests
