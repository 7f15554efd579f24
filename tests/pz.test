# Pole-zero harness against hand values and the OTA macromodel

source [file join [file dirname [file normalize [info script]]] pzlib.tcl]
set macro [file join $pz::cases macro_ota.tcl]

proc show {label roots} {
    puts "  $label:"
    foreach root $roots {
        lassign $root real imaginary
        puts [format "    %14.6e %14.6e rad/s  (%.4g Hz)" $real $imaginary [expr {hypot($real, $imaginary)/(2*acos(-1))}]]
    }
}

# Compare a root with a hand value within a fraction of its magnitude
proc within {root expected fraction} {
    lassign $root real imaginary
    lassign $expected wantReal wantImaginary
    set distance [expr {hypot($real - $wantReal, $imaginary - $wantImaginary)}]
    if {$distance > $fraction*hypot($wantReal, $wantImaginary)} {
        return "root {$root}, expected {$expected} within [expr {100*$fraction}] percent"
    }
    return ""
}

proc report {args} {
    return [join [lsearch -all -inline -not -exact $args ""] \n]
}

# Every one of the 12 nodes with a capacitance (d1 n1 n2 n3 fa fb fc out pbias tail
# ftail ibias) gives one finite pole, and all of them lie in the left half-plane.
test pz-1.1 {ngspice finds the 12 poles of the macromodel without a warning} -body {
    puts "pz-1.1: solving the poles of macro_ota.tcl"
    set found [pz::roots pz-1.1 $macro -poles 12 -find poles]
    show poles [dict get $found poles]
    report {*}[lmap root [dict get $found poles] {
        expr {[lindex $root 0] < 0 ? "" : "pole {$root} is not in the left half-plane"}
    }]
} -result ""

# The numerator of T(s) has degree 12 as well, with a zero in the right half-plane near
# 234 MHz and a complex pair. ngspice 45 finds the 7 real zeros in the left half-plane and
# then stops with "Pole-zero iteration limit reached". Scaling every capacitance by 2e8 to
# 5e9 drops the warning, but then ngspice returns 14 zeros, some far off the real ones.
miss pz-1.2 {ngspice finds the 12 zeros of the macromodel without a warning} ngspice \
    {error: ngspice in */pz-1.2/zeros: Warning: Pole-zero iteration limit reached*} -body {
    puts "pz-1.2: solving the zeros of macro_ota.tcl"
    set found [pz::roots pz-1.2 $macro -zeros 12 -find zeros]
    show zeros [dict get $found zeros]
    llength [dict get $found zeros]
} -result 12

# One pole at -1/(R C) = -1/(1k * 1n) = -1e6 rad/s (159.2 kHz) and no zero.
test pz-2.1 {one-pole RC gives its pole within 0.1 percent} -body {
    puts "pz-2.1: solving pz_one_pole.spice"
    set found [pz::circuitRoots pz-2.1 [file join $pz::cases pz_one_pole.spice] in out -poles 1 -zeros 0]
    show poles [dict get $found poles]
    within [lindex [dict get $found poles] 0] {-1e6 0} 0.001
} -result ""

# Miller two-stage: gm2 = 1 mS, Cc = 1 pF, R1 = 1 Meg, C1 = 1 pF, R2 = 100k, C2 = 10 pF.
# Zero: +gm2/Cc = +1e9 rad/s.
# Poles: 1 + b s + a s^2 with a = R1 R2 (C1 C2 + Cc (C1 + C2)) = 2.1e-12 s^2 and
# b = R1 (C1 + Cc) + R2 (C2 + Cc) + gm2 R1 R2 Cc = 1.031e-4 s, so
# s = (-b +- sqrt(b^2 - 4a))/(2a) = -9701.24 and -4.908554e7 rad/s.
test pz-2.2 {two-stage amplifier gives its poles and zero within 0.1 percent} -body {
    puts "pz-2.2: solving pz_two_stage.spice"
    set found [pz::circuitRoots pz-2.2 [file join $pz::cases pz_two_stage.spice] in out -poles 2 -zeros 1]
    show poles [dict get $found poles]
    show zeros [dict get $found zeros]
    report [within [lindex [dict get $found poles] 0] {-9701.24 0} 0.001] \
        [within [lindex [dict get $found poles] 1] {-4.908554e7 0} 0.001] \
        [within [lindex [dict get $found zeros] 0] {1e9 0} 0.001]
} -result ""

test pz-3.1 {a .pz that reaches its iteration limit fails with the warning} -body {
    puts "pz-3.1: solving pz_iteration_limit.spice"
    pz::circuitRoots pz-3.1 [file join $pz::cases pz_iteration_limit.spice] in out -poles 3 -zeros 3
} -returnCodes error -match glob -result "*Warning: Pole-zero iteration limit reached*"

test pz-3.2 {a node with no DC path fails with the singular-matrix warning} -body {
    puts "pz-3.2: solving pz_floating.spice"
    pz::circuitRoots pz-3.2 [file join $pz::cases pz_floating.spice] in out
} -returnCodes error -match glob -result "*singular matrix*"

test pz-3.3 {fewer roots than expected fail} -body {
    puts "pz-3.3: solving pz_two_stage.spice with two zeros expected"
    pz::circuitRoots pz-3.3 [file join $pz::cases pz_two_stage.spice] in out -poles 2 -zeros 2
} -returnCodes error -match glob -result "*found 1 zero where 2 zeros are expected"

test pz-3.4 {a shorted input fails with the message of ngspice} -body {
    puts "pz-3.4: solving pz_one_pole.spice with the output on the input"
    pz::circuitRoots pz-3.4 [file join $pz::cases pz_one_pole.spice] in in
} -returnCodes error -match glob -result "*Transfer function is unity*"

test pz-4.1 {a missing dict file fails} -body {
    puts "pz-4.1: reading a dict file that does not exist"
    pz::roots pz-4.1 [file join $pz::cases no_such_ota.tcl] -poles 12
} -returnCodes error -match glob -result "no dict file *no_such_ota.tcl"

test pz-4.2 {a dict file with a negative value fails} -setup {
    set folder [file join $pz::build pz-4.2]
    file mkdir $folder
    set channel [open $macro]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder bad.tcl] w]
    puts -nonewline $channel [string map {{gds 6.05e-07 } {gds -6.05e-07 }} $text]
    close $channel
} -body {
    puts "pz-4.2: reading a dict file with a negative gds of m1"
    pz::values [file join $folder bad.tcl]
} -returnCodes error -match glob -result "*m1 gds = '-6.05e-07'*"

# The loop figures and the point-by-point gain come from separate runs, so they must agree
# at the lowest frequency and at the crossing.
test pz-5.1 {loop figures of the macromodel agree with the gain at single frequencies} -body {
    puts "pz-5.1: measuring the loop gain of macro_ota.tcl"
    set figures [pz::loop pz-5.1 $macro]
    dict for {name value} $figures {
        puts "  $name = $value"
    }
    set crossing [expr {[dict get $figures gbw_mhz]*1e6}]
    puts [format "pz-5.1: solving the loop gain at 0.01 Hz and at %.6g Hz" $crossing]
    lassign [pz::response pz-5.1 $macro [list 0.01 $crossing]] low high
    puts "  $low"
    puts "  $high"
    report \
        [expr {[dict get $figures crossings] == 1 ? "" : "[dict get $figures crossings] crossings, expected 1"}] \
        [expr {abs([lindex $low 1] - [dict get $figures gain_db]) < 0.01 ? "" : "gain at 0.01 Hz is {$low}"}] \
        [expr {abs([lindex $high 1]) < 0.05 ? "" : "gain at the crossing is {$high}"}] \
        [expr {abs(180 + [lindex $high 2] - [dict get $figures pm_deg]) < 0.5 ? "" : "phase at the crossing is {$high}"}]
} -result ""

# Closing the loop with v(inn) = K v(out) turns the zeros of T = N/D into the poles of
# D + K N. At K = 1e12 each zero of the nodal model moves by less than 3e-6 of its magnitude,
# the far one at -9.7846e11 most. ngspice 45 gives up on its search after the same 7 real
# zeros as in pz-1.2, at K = 1e9 and 1e15 as well. A netlist of R, C and G sections whose
# poles are only -7.63e8, +1.47e9, -1.42e9 +- j1.76e9 and -5.48e9 rad/s stops it too.
miss pz-6.1 {the feedback pole search finds the 12 zeros of the macromodel without a warning} ngspice \
    {error: ngspice in */pz-6.1/feedback: Warning: Pole-zero iteration limit reached*} -body {
    puts "pz-6.1: searching the poles of macro_ota.tcl with inn at 1e12 times out"
    set found [pz::feedbackZeros pz-6.1 $macro -gain 1e12 -count 12]
    show zeros $found
    set expected {
        {-4.5394e7 0} {-1.82315e8 0} {-2.75464e8 0} {-4.49981e8 0} {-7.63226e8 0} {1.47219e9 0}
        {-1.41775e9 -1.76367e9} {-1.41775e9 1.76367e9} {-3.36435e9 0} {-3.73325e9 0}
        {-5.48396e9 0} {-9.7846e11 0}
    }
    report {*}[lmap root $found want $expected {within $root $want 0.001}]
} -result ""

# With T = 1e4 (1 - s/1e9) / D(s) and D of degree 2, one root of D + K N goes to the
# zero and the other to about +K 1e4 / (1e9 * 2.1e-12) = +4.76e18 rad/s at K = 1e12.
test pz-6.2 {the feedback pole search gives the two-stage zero within 0.1 percent} -body {
    puts "pz-6.2: searching the poles of pz_two_stage_loop.spice with inn at 1e12 times out"
    set found [pz::circuitFeedbackZeros pz-6.2 [file join $pz::cases pz_two_stage_loop.spice] -count 2]
    show roots $found
    within [lindex $found 0] {1e9 0} 0.001
} -result ""

test pz-6.3 {a feedback pole search with another root count fails} -body {
    puts "pz-6.3: searching the poles of pz_two_stage_loop.spice with one root expected"
    pz::circuitFeedbackZeros pz-6.3 [file join $pz::cases pz_two_stage_loop.spice] -count 1
} -returnCodes error -match glob -result "*found 2 roots where 1 root is expected"

test pz-6.4 {a gain of zero fails} -body {
    puts "pz-6.4: searching the poles of macro_ota.tcl with a gain of 0"
    pz::feedbackZeros pz-6.4 $macro -gain 0
} -returnCodes error -result "gain '0' is not a positive finite number"

# The two-stage amplifier of pz-2.2 with its first stage turned around, so the loop is
# negative at DC. Poles -9701.24 and -4.908554e7 rad/s, zero +1e9 rad/s. Solving
# |T(jw)| = 1 gives 9.70167 MHz with 35.3634 degrees of phase margin, and the phase reaches
# -180 degrees at 35.2648 MHz with 20.2652 dB of gain margin.
test pz-7.1 {loop figures and poles of a node-level netlist agree with hand values} -body {
    set file [file join $pz::cases pz_two_stage_loop.spice]
    puts "pz-7.1: measuring the loop gain of pz_two_stage_loop.spice"
    set figures [pz::circuitLoop pz-7.1 $file]
    dict for {name value} $figures {
        puts "  $name = $value"
    }
    puts "pz-7.1: solving the poles of pz_two_stage_loop.spice"
    set poles [pz::circuitPoles pz-7.1 $file -poles 2]
    show poles $poles
    report \
        [expr {abs([dict get $figures gain_db] - 80) < 0.01 ? "" : "gain_db [dict get $figures gain_db], expected 80"}] \
        [expr {[dict get $figures crossings] == 1 ? "" : "[dict get $figures crossings] crossings, expected 1"}] \
        [expr {abs([dict get $figures gbw_mhz]/9.70167 - 1) < 0.001 ? "" : "gbw_mhz [dict get $figures gbw_mhz], expected 9.70167"}] \
        [expr {abs([dict get $figures pm_deg] - 35.3634) < 0.1 ? "" : "pm_deg [dict get $figures pm_deg], expected 35.3634"}] \
        [expr {abs([dict get $figures gm_db] - 20.2652) < 0.05 ? "" : "gm_db [dict get $figures gm_db], expected 20.2652"}] \
        [within [lindex $poles 0] {-9701.24 0} 0.001] \
        [within [lindex $poles 1] {-4.908554e7 0} 0.001]
} -result ""

test pz-7.2 {a netlist with a source line fails} -body {
    puts "pz-7.2: measuring the loop gain of pz_two_stage.spice, which has its own source"
    pz::circuitLoop pz-7.2 [file join $pz::cases pz_two_stage.spice]
} -returnCodes error -match glob -result "*line 3: 'vin in 0 dc 0 ac 1' is not an R, C or G line"

cleanupTests
