# Predictions against simulation

namespace eval ravgm::agree {
    variable benches [file join $ravgm::kit::root designs ota benches]
    variable printed {
        ac {gain_db gbw_mhz pm_deg gm_db crossings}
        op {idd_ua}
        slew {rise_vus fall_vus}
    }
    variable band 1.4
    variable degrees 10
}

# Work out the predictions of a committed sizing at tt
# The operating point comes from the gm/ID tables at the sizing's own
# devices, and the figures from the paper's equations and the nodal model,
# as the sizer has them. Nothing is sized again. The written netlist is the
# schematic, which has no wiring, so the sizer's wiring allowance is left out
# unless it is asked for.
proc ravgm::agree::predict {kit path {wiring 0} {folder ""}} {
    set sizing [ravgm::schematic::sizing $kit $path]
    if {![dict exists $sizing spec]} {
        error "sizing file $path names no spec file"
    }
    set spec [ravgm::size::spec [file join $ravgm::kit::root [dict get $sizing spec]]]
    set plan [ravgm::size::Plan $spec $kit]
    set tt [ravgm::size::Point [ravgm::size::points $kit $spec] tt]
    ravgm::size::tables $kit $spec [list $tt] $folder
    set op [ravgm::size::operate $kit $tt [dict get $sizing devices] $spec]
    if {[llength [dict get $op outside]]} {
        error "the sizing lies off the tables at tt: [join [dict get $op outside] {, }]"
    }
    set cc [expr {[dict get $sizing cc] * [dict get $tt cap]}]
    set cl [dict get $spec fixed load]
    set values [ravgm::size::values $kit $op $cc $cl $plan]
    if {!$wiring} {
        set values [dict remove $values wiring coupling]
    }
    set paper [ravgm::paper::figures [ravgm::paper::parameters $values]]
    set model [ravgm::nodal::analyse $values]
    set rhp [lmap root [dict get $model zeros] {
        lassign $root zr zi
        if {$zr <= 0} continue
        expr {hypot($zr, $zi) / 2 / $ravgm::nodal::pi}
    }]
    return [dict create paper $paper model $model supply [dict get $op supply] cc $cc cl $cl \
        rhp_zero [expr {[llength $rhp] ? [tcl::mathfunc::min {*}$rhp] : ""}]]
}

# Write a bench's deck around some netlists at one corner
# The corner's models and temperature, the netlists, the bench, then vdd and
# cload, because the last .param wins. The ac bench also writes its loop
# gain, as frequency, tdb and tph, to loop.txt.
proc ravgm::agree::deck {kit corner bench netlists cload} {
    variable benches
    set data [ravgm::kit::load $kit]
    set place [ravgm::kit::corner $kit $corner]
    set path [file join $benches $bench.spice]
    if {![file isfile $path]} {
        error "no bench $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set deck [list [lindex $lines 0]]
    lappend deck [string map [list <process> [dict get $place process]] [ravgm::kit::expand [dict get $data models]]]
    if {[dict exists $data cc library]} {
        lappend deck [ravgm::kit::expand [dict get $data cc library]]
    }
    lappend deck ".temp [dict get $place temp]"
    foreach netlist $netlists {
        lappend deck ".include \"[file normalize $netlist]\""
    }
    foreach line [lrange $lines 1 end] {
        set word [string tolower [string trim $line]]
        if {$word eq ".end"} continue
        if {$word eq ".endc" && $bench eq "ac"} {
            lappend deck "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt tdb tph"
        }
        lappend deck $line
    }
    lappend deck ".param vdd=[dict get $place vdd]" ".param cload=$cload" ".end"
    return [join $deck \n]\n
}

# Read the figures that a bench prints as name = number
# A figure printed twice or with a value that is not a number is kept as
# garbled, so that it is judged and named like a missing one.
proc ravgm::agree::figures {log names} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            dict set found $name "garbled: $name is printed twice"
        } elseif {[ravgm::gmid::Number $value]} {
            dict set found $name [expr {double($value)}]
        } else {
            dict set found $name "garbled: '[string trim $line]'"
        }
    }
    return $found
}

# Read the loop gain that the ac bench wrote
# The result is a list of frequency in Hz, magnitude in dB and phase in degrees.
proc ravgm::agree::loop {path} {
    if {![file isfile $path]} {
        error "the ac bench wrote no loop gain: $path is missing"
    }
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[lrange [lindex $rows 0] 1 end] ne {tdb tph}} {
        error "$path has the header '[lindex $rows 0]', not frequency, tdb and tph"
    }
    set points {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 3 || ![ravgm::gmid::Number [lindex $row 0]] || ![ravgm::gmid::Number [lindex $row 1]]
                || ![ravgm::gmid::Number [lindex $row 2]]} {
            error "garbled row '$row' in $path"
        }
        lappend points [lmap value $row {expr {double($value)}}]
    }
    return $points
}

# Run the ac, op and slew benches on a netlist at tt
# Each bench runs in its own folder. A bench that fails leaves its figures
# out, and its error is kept, so that the judge names every figure it misses.
proc ravgm::agree::simulate {kit netlist cload folder} {
    variable printed
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set result [dict create figures {} errors {} loop {}]
    dict for {bench names} $printed {
        set run [file join $folder $bench]
        file delete -force $run
        file mkdir $run
        puts stderr "agree $kit: $bench bench in $run"
        if {[catch {ravgm::sweep::simulate $kit $run [deck $kit tt $bench [list $netlist] $cload]} log]} {
            dict set result errors $bench $log
            continue
        }
        dict set result figures $bench [figures $log $names]
        if {$bench eq "ac" && [catch {loop [file join $run loop.txt]} points]} {
            dict set result errors loop $points
        } elseif {$bench eq "ac"} {
            dict set result loop $points
        }
    }
    return $result
}

# Judge one figure against its prediction
# A ratio band holds simulated over predicted between 1 / band and band, and
# a band in degrees holds their difference. A missing or garbled value on
# either side is a miss.
proc ravgm::agree::judge {name predicted simulated band kind} {
    set verdict [dict create name $name predicted $predicted simulated $simulated band $band kind $kind \
        measure "" verdict missing]
    foreach {side value} [list predicted $predicted simulated $simulated] {
        if {![ravgm::gmid::Number $value]} {
            set reason [expr {$value eq "" ? "no $side figure" : "$side figure '$value'"}]
            return [dict set verdict reason $reason]
        }
    }
    if {$kind eq "ratio"} {
        if {$predicted <= 0 || $simulated <= 0} {
            return [dict merge $verdict [dict create verdict miss reason "a figure is not above zero"]]
        }
        set measure [expr {double($simulated) / $predicted}]
        set ok [expr {max($measure, 1 / $measure) <= $band}]
    } elseif {$kind eq "degrees"} {
        set measure [expr {double($simulated) - $predicted}]
        set ok [expr {abs($measure) <= $band}]
    } else {
        error "unknown band kind '$kind'"
    }
    return [dict merge $verdict [dict create measure $measure verdict [expr {$ok ? "pass" : "miss"}] reason ""]]
}

# Judge the loop gain point by point
# The points lie at 10 a decade from GBW / 100 to 10 GBW of the bench, on the
# bench's own curve interpolated in log frequency. The verdict holds the
# count of points compared and the worst of each kind. absent is the reason
# given when there is no curve.
proc ravgm::agree::points {model points gbw {absent "no simulated loop gain"}} {
    variable band
    variable degrees
    set verdict [dict create name "loop gain" predicted "" simulated "" band "$band, $degrees deg" kind points \
        measure "" verdict missing reason ""]
    if {[llength $points] < 2} {
        return [dict set verdict reason $absent]
    }
    if {![ravgm::gmid::Number $gbw] || $gbw <= 0} {
        return [dict set verdict reason "no simulated GBW to place the points"]
    }
    set ratio 1.0
    set shift 0.0
    set misses {}
    for {set k 0} {$k <= 30} {incr k} {
        set f [expr {$gbw / 100 * pow(10, $k / 10.0)}]
        set at [Interpolate $points $f]
        if {$at eq ""} {
            return [dict set verdict reason [format "the bench's loop gain does not reach %.4g Hz" $f]]
        }
        lassign $at db phase
        lassign [ravgm::nodal::response $model $f] mydb myphase

        # Wrap both phases and their difference alike
        set phase [Wrap $phase]
        set myphase [Wrap $myphase]
        set turn [Wrap [expr {$phase - $myphase}]]
        set times [expr {pow(10, abs($db - $mydb) / 20)}]
        set ratio [expr {max($ratio, $times)}]
        set shift [expr {max($shift, abs($turn))}]
        if {$times > $band || abs($turn) > $degrees} {
            lappend misses [format "%.4g Hz (model %.2f dB %.1f deg, bench %.2f dB %.1f deg)" $f $mydb $myphase $db $phase]
        }
    }
    dict set verdict measure [format "31 points, worst %.3g times and %.1f deg" $ratio $shift]
    dict set verdict verdict [expr {[llength $misses] ? "miss" : "pass"}]
    return [dict set verdict reason [join $misses {; }]]
}

# Wrap an angle in degrees to at least -180 and below 180
proc ravgm::agree::Wrap {degrees} {
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

# Interpolate a curve of {Hz dB degrees} points in log frequency
# The phase step between two points is wrapped first, so that a curve
# that jumps by 360 degrees between them is followed across the jump.
proc ravgm::agree::Interpolate {points f} {
    set x [expr {log10($f)}]
    set previous ""
    foreach point $points {
        if {$previous ne ""} {
            lassign $previous f0 db0 ph0
            lassign $point f1 db1 ph1
            if {$f0 > 0 && $f1 > $f0 && $f >= $f0 && $f <= $f1} {
                set a [expr {($x - log10($f0)) / (log10($f1) - log10($f0))}]
                return [list [expr {$db0 + $a * ($db1 - $db0)}] [expr {$ph0 + $a * [Wrap [expr {$ph1 - $ph0}]]}]]
            }
        }
        set previous $point
    }
    return ""
}

# Read one simulated figure, or the reason that it is missing
proc ravgm::agree::Simulated {simulated bench name} {
    if {[dict exists $simulated errors $bench]} {
        return ""
    }
    if {![dict exists $simulated figures $bench $name]} {
        return ""
    }
    return [dict get $simulated figures $bench $name]
}

# Hold every prediction against its simulated figure
# The result holds the verdicts that gate and the known misses of the
# paper's simplified forms, which are printed with their ratio alone.
proc ravgm::agree::compare {predicted simulated} {
    variable band
    variable degrees
    set paper [dict get $predicted paper]
    set model [dict get $predicted model]
    set gain [Simulated $simulated ac gain_db]
    set gbw [Simulated $simulated ac gbw_mhz]
    set pm [Simulated $simulated ac pm_deg]
    set a0 [expr {[ravgm::gmid::Number $gain] ? pow(10, $gain / 20.0) : $gain}]
    set p2 [expr {[ravgm::gmid::Number $gbw] && [ravgm::gmid::Number $pm] ? $gbw * tan($pm * $ravgm::nodal::pi / 180) : ""}]
    set rise [Simulated $simulated slew rise_vus]
    set fall [Simulated $simulated slew fall_vus]
    if {![ravgm::gmid::Number $rise]} {
        set slew $rise
    } elseif {![ravgm::gmid::Number $fall]} {
        set slew $fall
    } else {
        set slew [expr {min($rise, $fall)}]
    }
    set mygbw [dict get $model gbw_mhz]
    set mypm [dict get $model pm_deg]
    set myp2 [expr {[ravgm::gmid::Number $mygbw] && [ravgm::gmid::Number $mypm] ? $mygbw * tan($mypm * $ravgm::nodal::pi / 180) : ""}]

    set verdicts [list \
        [judge A0 [dict get $paper a0_exact] $a0 $band ratio] \
        [judge GBW [expr {[dict get $paper gbw] / 1e6}] $gbw $band ratio] \
        [judge P2 $myp2 $p2 $band ratio]]
    lappend verdicts [points $model [dict get $simulated loop] [expr {[ravgm::gmid::Number $gbw] ? $gbw * 1e6 : $gbw}] \
        [Absent $simulated]]
    lappend verdicts [judge "phase margin" $mypm $pm $degrees degrees] \
        [judge "supply current" [expr {[dict get $predicted supply] * 1e6}] [Simulated $simulated op idd_ua] $band ratio]
    lappend verdicts {*}[Slew $paper $rise $fall]

    set known [list \
        [judge "paper P2" [expr {[dict get $paper p2] / 1e6}] $p2 $band ratio] \
        [judge "paper P2 with 1 + A3" [expr {[dict get $paper p2_exact] / 1e6}] $p2 $band ratio] \
        [judge "paper Z against the model's RHP zero" [expr {[dict get $paper z_exact] / 1e6}] \
            [expr {[dict get $predicted rhp_zero] eq "" ? "" : [dict get $predicted rhp_zero] / 1e6}] $band ratio] \
        [judge "paper slew I5 / Cc" [expr {[dict get $paper slew_paper] / 1e6}] $slew $band ratio]]
    return [dict create verdicts $verdicts known $known]
}

# Give the reason that the bench's loop gain is missing
proc ravgm::agree::Absent {simulated} {
    if {[dict exists $simulated errors ac]} {
        return "the ac bench failed"
    }
    if {[dict exists $simulated errors loop]} {
        return [dict get $simulated errors loop]
    }
    return "no simulated loop gain"
}

# Judge each slew edge against its own prediction, and which edge is slower
# Each edge alone is not enough, because the rise and fall predictions of
# the SKY130 block swapped still land at 1.18 and 1.39 times.
proc ravgm::agree::Slew {paper rise fall} {
    variable band
    set myrise [expr {[dict get $paper slew_rise] / 1e6}]
    set myfall [expr {[dict get $paper slew_fall] / 1e6}]
    return [list [judge "rising slew" $myrise $rise $band ratio] [judge "falling slew" $myfall $fall $band ratio] \
        [Slower [list $myrise $myfall] [list $rise $fall]]]
}

# Hold the predicted slower slew edge against the simulated one
# Each side is a pair of rise and fall rates. Predictions of exactly equal
# edges, as when both are held by I5 / Cc, name no slower edge, so the
# verdict passes and says so.
proc ravgm::agree::Slower {predicted simulated} {
    set verdict [dict create name "slower slew edge" predicted "" simulated "" band "" kind edge \
        measure "" verdict missing reason ""]
    foreach side {predicted simulated} {
        lassign [set $side] rise fall
        if {![ravgm::gmid::Number $rise] || ![ravgm::gmid::Number $fall]} {
            return [dict set verdict reason "no $side figure of both edges"]
        }
        if {$rise <= 0 || $fall <= 0} {
            return [dict merge $verdict [dict create verdict miss reason "a $side edge is not above zero"]]
        }
        dict set verdict $side [expr {$rise < $fall ? "rise" : ($fall < $rise ? "fall" : "neither")}]
    }
    if {[dict get $verdict predicted] eq "neither"} {
        return [dict merge $verdict [dict create verdict pass reason "both edges are predicted equal"]]
    }
    return [dict set verdict verdict [expr {[dict get $verdict predicted] eq [dict get $verdict simulated] ? "pass" : "miss"}]]
}

# Format the verdicts as lines of text
proc ravgm::agree::report {compared errors} {
    set units {A0 V/V GBW MHz P2 MHz "phase margin" deg "supply current" uA "rising slew" V/us "falling slew" V/us
        "paper P2" MHz "paper P2 with 1 + A3" MHz "paper Z against the model's RHP zero" MHz "paper slew I5 / Cc" V/us}
    set lines {}
    dict for {bench message} $errors {
        lappend lines "error in [expr {$bench eq "loop" ? "the ac bench's loop gain" : "the $bench bench"}]: $message"
    }
    foreach verdict [dict get $compared verdicts] {
        lappend lines [Line $verdict [expr {[dict exists $units [dict get $verdict name]] ? [dict get $units [dict get $verdict name]] : ""}]]
    }
    foreach verdict [dict get $compared known] {
        lappend lines [Line $verdict [dict get $units [dict get $verdict name]] {pass "known miss, in the band this time," miss "known miss," missing "known miss, no figure,"}]
    }
    set failed [lmap verdict [dict get $compared verdicts] {
        if {[dict get $verdict verdict] eq "pass"} continue
        dict get $verdict name
    }]
    if {[llength $failed]} {
        lappend lines "ravgm agree: [llength $failed] of [llength [dict get $compared verdicts]] figures do not agree: [join $failed {, }]"
    } else {
        lappend lines "ravgm agree: all [llength [dict get $compared verdicts]] figures agree"
    }
    return [list [join $lines \n] $failed]
}

# Format one verdict
proc ravgm::agree::Line {verdict unit {words {pass agrees miss MISS missing MISSING}}} {
    set name [dict get $verdict name]
    set word [dict get $words [dict get $verdict verdict]]
    set reason [dict get $verdict reason]
    if {[dict get $verdict kind] eq "points"} {
        set measure [dict get $verdict measure]
        if {$measure eq ""} {
            set measure $reason
            set reason ""
        }
        set text "$word $name: $measure, band [dict get $verdict band]"
    } elseif {[dict get $verdict kind] eq "edge"} {
        set show [lmap side {predicted simulated} {
            expr {[dict get $verdict $side] eq "" ? "none" : [dict get $verdict $side]}
        }]
        set text [format "%s %s: predicted %s, simulated %s" $word $name {*}$show]
    } else {
        set show [list apply {{value} {
            if {[ravgm::gmid::Number $value]} {
                return [format %.4g $value]
            }
            return none
        }}]
        set text [format "%s %s: predicted %s %s, simulated %s %s" $word $name [{*}$show [dict get $verdict predicted]] $unit \
            [{*}$show [dict get $verdict simulated]] $unit]
        if {[dict get $verdict measure] ne ""} {
            set what [expr {[dict get $verdict kind] eq "ratio" ? "ratio" : "difference"}]
            append text [format ", %s %.3f, band %s" $what [dict get $verdict measure] [dict get $verdict band]]
        }
    }
    if {$reason ne ""} {
        append text " ($reason)"
    }
    return [regsub -all {  +} $text " "]
}

# Hold a committed sizing's predictions against its written netlist at tt
proc ravgm::agree::run {kit sizing netlist folder} {
    set predicted [predict $kit $sizing]
    set simulated [simulate $kit $netlist [dict get $predicted cl] $folder]
    set compared [compare $predicted $simulated]
    lassign [report $compared [dict get $simulated errors]] text failed
    return [dict create text $text failed $failed compared $compared predicted $predicted simulated $simulated]
}
