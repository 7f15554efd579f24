# OTA testbenches against hand calculations

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

# Estimate the overshoot of a two-pole loop from its phase margin
proc overshootFromMargin {pm} {
    set low 0.01
    set high 0.99
    for {set step 0} {$step < 60} {incr step} {
        set zeta [expr {($low + $high)/2}]
        set margin [expr {atan(2*$zeta/sqrt(sqrt(1 + 4*$zeta**4) - 2*$zeta**2))*180/acos(-1)}]
        if {$margin < $pm} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    return [expr {100*exp(-acos(-1)*$zeta/sqrt(1 - $zeta**2))}]
}

# Loop gain of the three-pole model (linear_ota.spice)
# T(s) = 1e4/((1 + s/p1)(1 + s/p2)(1 + s/p3)) with p1 = 100 Hz, p2 = 1 MHz (output stage
# with the 100 pF load) and p3 = 10 MHz. The follower feeds out back to inn with no
# loading, so the loop gain is the forward gain.
#   DC gain: 20*log10(1e4) = 80 dB.
#   Crossing: with x = f/1 MHz and f >> p1, |T| = 1 gives x^2 (1 + x^2)(1 + x^2/100) = 1.
#   Without p3, x^2 = (sqrt(5) - 1)/2 = 0.618. Two rounds of x^2 = (-1 + sqrt(1 + 4/(1 + x^2/100)))/2
#   give x^2 = 0.6153, so the crossing lies at 0.7844 MHz.
#   Phase margin: 180 - atan(7844) - atan(0.7844) - atan(0.07844)
#   = 180 - 89.993 - 38.11 - 4.485 = 47.41 degrees.
#   Gain margin: the phase is -180 where atan(x) + atan(x/10) = 90 (p1 adds 0.002 degrees),
#   so x * x/10 = 1 and x = sqrt(10). There |T| = 1/(x sqrt(1 + x^2) sqrt(1 + x^2/100))
#   = 1/sqrt(10 * 11 * 1.1) = 1/11, which is 20.83 dB below 0 dB.
test ac-1.1 {ac bench reads the three-pole model as calculated} -body {
    lassign [measure ac-1.1 ac linear_ota] found output
    report [relative $found gain_db 80.0 0.02] \
        [relative $found gbw_mhz 0.7844 0.02] \
        [near $found pm_deg 47.41 1.0] \
        [margin $found 20.83] \
        [near $found crossings 1 0] \
        [expr {[string match "*stays above -180*" $output] ? "the bench says the phase never reaches -180" : ""}]
} -result {}

# A resonance at 3 MHz with Q = 10 lifts the loop gain above 0 dB again past the first crossing.
# From T(s) = 1e4/((1 + s/100 Hz)(1 + s/(Q w0) + s^2/w0^2)(1 + s/100 MHz)) the crossings are
# 1.183 MHz (PM 86.7), 2.248 MHz (PM 79.0) and 3.385 MHz (PM -69.5), so the first crossing
# holds the largest margin.
test ac-1.2 {ac bench counts three crossings and reads the first, largest margin} -body {
    lassign [measure ac-1.2 ac loop_resonance] found
    report [near $found crossings 3 0] \
        [relative $found gbw_mhz 1.183 0.02] \
        [near $found pm_deg 86.7 1.0]
} -result {}

# A notch at 100 kHz (1 - 0.95 of a band-pass with Q = 0.5) dips the loop gain below 0 dB.
# The crossings are 0.0925 MHz (PM 37.1), 0.1104 MHz (PM 147.6) and 0.979 MHz (PM 101.0),
# so here the first crossing holds the smallest margin.
test ac-1.3 {ac bench counts three crossings and reads the first, smallest margin} -body {
    lassign [measure ac-1.3 ac loop_notch] found
    report [near $found crossings 3 0] \
        [relative $found gbw_mhz 0.0925 0.02] \
        [near $found pm_deg 37.1 1.0]
} -result {}

# T(s) = 0.5/((1 + s/1 MHz)(1 + s/10 MHz)(1 + s/100 MHz)) stays at or below -6.02 dB.
# With no crossing the gain margin is read where the phase first reaches -180 degrees:
# atan(x) + atan(x/10) + atan(x/100) = 180 with x = f/1 MHz gives x = 33.3 and
# |T| = 0.5/(33.3 * 3.48 * 1.054), which is 47.8 dB below 0 dB.
test ac-1.4 {ac bench prints no crossing figure for a loop gain below 0 dB} -body {
    lassign [measure ac-1.4 ac loop_below_0db] found
    report [relative $found gain_db -6.02 0.02] \
        [near $found crossings 0 0] \
        [absent $found gbw_mhz] \
        [absent $found pm_deg] \
        [margin $found 47.8]
} -result {}

# Three poles at 1 kHz, two leads (zero at 20 kHz, pole at 3 MHz) and a pole at 1 GHz, DC gain
# 1.2e5. The phase passes -180 degrees at 2.04 kHz, where the gain is 80.3 dB above 0 dB,
# comes back to -108.5 degrees at the crossing (0.298 MHz) and reaches -180 again at 2.95 MHz,
# 25.75 dB below 0 dB.
test ac-3.1 {ac bench reads the gain margin above the crossing, not below it} -body {
    lassign [measure ac-3.1 ac loop_conditional] found
    report [near $found crossings 1 0] \
        [relative $found gbw_mhz 0.2984 0.02] \
        [near $found pm_deg 71.5 1.0] \
        [margin $found 25.75]
} -result {}

# An all-pass at 2 MHz takes the phase through -180 degrees at 3.33 MHz (9.84 dB below 0 dB).
# Three zeros at 15 MHz bring it back, and five poles at 100 MHz take it through -180 again
# at 51.1 MHz, only 6.18 dB below 0 dB.
test ac-3.2 {ac bench reads the first -180 degree point, which has the larger margin} -body {
    lassign [measure ac-3.2 ac loop_dips_falling] found
    report [near $found crossings 1 0] \
        [relative $found gbw_mhz 1.0065 0.02] \
        [near $found pm_deg 45.2 1.0] \
        [margin $found 9.84]
} -result {}

# An all-pass at 1.5 MHz takes the phase through -180 degrees at 2.10 MHz (6.07 dB below
# 0 dB). Two zeros at 10 MHz bring it back, and four poles at 100 MHz take it through -180
# again at 20.6 MHz, 12.62 dB below 0 dB.
test ac-3.3 {ac bench reads the first -180 degree point, which has the smaller margin} -body {
    lassign [measure ac-3.3 ac loop_dips_rising] found
    report [near $found crossings 1 0] \
        [relative $found gbw_mhz 1.010 0.02] \
        [near $found pm_deg 31.3 1.0] \
        [margin $found 6.07]
} -result {}

# T(s) = 1e3 (1 + s/1 Hz)/((1 + s/10 Hz)(1 + s/100 Hz)(1 + s/100 MHz)) is 60.0 dB at 0.01 Hz
# and rises to 80 dB between 10 Hz and 100 Hz. It crosses 0 dB at 1 MHz.
test ac-3.4 {ac bench reads the gain at the lowest frequency, not the largest gain} -body {
    lassign [measure ac-3.4 ac loop_lead] found
    report [relative $found gain_db 60.0 0.02] \
        [relative $found gbw_mhz 1.0 0.02]
} -result {}

# T(s) = 1e4/(1 + s/100 Hz) never passes -90 degrees, so the gain margin is read at 10 GHz,
# where |T| = 1e4 * 100 Hz/10 GHz = 1e-4, 80 dB below 0 dB.
test ac-3.5 {ac bench reads the gain margin at 10 GHz when the phase never reaches -180} -body {
    lassign [measure ac-3.5 ac one_pole] found output
    report [margin $found 80.0] \
        [relative $found gbw_mhz 1.0 0.02] \
        [near $found pm_deg 90.0 1.0] \
        [expr {[string match "*stays above -180*" $output] ? "" : "the bench does not say that the phase never reaches -180"}]
} -result {}

# Overshoot against the phase margin of the same model
# The ac bench gives PM = 47.41 degrees on linear_ota. A two-pole loop with that margin has
# damping 0.447, and exp(-pi 0.447/sqrt(1 - 0.447^2)) = 20.8 percent overshoot. The pole at
# 10 MHz lies 13 times above the crossing and lowers the true figure to 20.6 percent. The band
# of 0.9 to 1.1 times the estimate holds that and shuts out a factor of two (10.4 or 41.5
# percent), a negative overshoot and an estimate from a phase margin misread by 5 degrees
# or more.
test step-2.1 {step overshoot agrees with the phase margin that the ac bench reads} -body {
    lassign [measure step-2.1-ac ac linear_ota] loop
    lassign [measure step-2.1-step step linear_ota] step
    set estimate [overshootFromMargin [figure $loop pm_deg]]
    set overshoot [figure $step overshoot_pct]
    set ratio [expr {$overshoot/$estimate}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        return "overshoot_pct = $overshoot against the estimate $estimate"
    }
    return ""
} -result {}

# The follower output is 0.8 of a 10 MHz mode with damping 0.3 plus 0.2 of a 1 MHz mode with
# damping 0.1. Summing the two second-order step responses gives a first peak of 10.84 percent
# at 53 ns and a higher one of 14.59 percent at 502 ns. The last exit from the 1 percent band
# is at 4.61 us, above the band.
test step-3.1 {step bench reads the highest peak, not the first one} -body {
    lassign [measure step-3.1 step two_modes] found
    report [near $found overshoot_pct 14.59 0.2] \
        [relative $found settle_ns 4610 0.01]
} -result {}

# A one-pole loop with GBW 1 MHz closes with a time constant of 1/(2 pi 1.0001 MHz) = 159.1 ns
# and approaches from below without overshoot. It enters the 1 percent band after
# ln(100) time constants, 732.9 ns.
test step-3.2 {step bench reads a monotone approach from below the band} -body {
    lassign [measure step-3.2 step one_pole] found
    report [near $found overshoot_pct 0 0.01] \
        [relative $found settle_ns 732.9 0.01]
} -result {}

# The two-pole model (100 Hz, 1 MHz, gain 1e4) closes with wn = 2 pi 1.00005 MHz and
# damping 0.5. Its extremes are exp(-k pi 0.5/sqrt(0.75)): 16.30 percent above the final value,
# then 2.66 percent below it and 0.43 percent above it. The last exit is on the way back from
# the undershoot, where the error e(t) = exp(-sigma t)(cos wd t + sigma/wd sin wd t) falls to
# 0.01, at 1397.4 ns. The first entry into the band is much earlier, at 380 ns.
test step-3.3 {step bench reads the last exit below the band, not the first entry} -body {
    lassign [measure step-3.3 step two_pole] found
    report [near $found overshoot_pct 16.30 0.2] \
        [relative $found settle_ns 1397.4 0.01]
} -result {}

# With the second pole at 1.5 MHz the loop closes with wn = 2 pi 1.2248 MHz and damping 0.612.
# The first peak is 8.77 percent and the undershoot after it only 0.77 percent, so the last
# exit is on the way down from the first peak, above the band, at 819.5 ns.
test step-3.4 {step bench reads the last exit above the band} -body {
    lassign [measure step-3.4 step two_pole_fast] found
    report [near $found overshoot_pct 8.77 0.2] \
        [relative $found settle_ns 819.5 0.01]
} -result {}

# Settling window
# A sign-off row runs the step bench to tstop = 3 us with hold = 1 us, so settle_ns is given
# only where the last exit from the 1 percent band lies before 2 us, 1 us after the step.
# The ringing models are one mode with damping 0.1 (step_ringing.spice). The extremes of its
# error e(t) = exp(-sigma t)(cos wd t + sigma/wd sin wd t) are exp(-0.3157 k) of the step, so
# the 14th (1.203 percent, below the final value) is the last outside the band and the 15th
# (0.877 percent) is inside it. The last exit is on the way up from the 14th. Its overshoot
# is 72.92 percent.
proc windowed {run model tstop hold} {
    set text [deck step $model]
    if {[string range $text end-4 end] ne "\n.end"} {
        error "the step deck does not end with .end"
    }
    set text "[string range $text 0 end-5]\n.param tstop=$tstop\n.param hold=$hold\n.end"
    set output [simulate $run $text]
    return [list [figures $output [dict get $::printed step]] $output]
}

proc unsettled {found output} {
    return [report [absent $found settle_ns] \
        [expr {[string match "*still outside the 1 percent band*settle_ns is not given*" $output] ? "" : "the bench does not say that the output is unsettled"}]]
}

# At f0 = 7.3 MHz (wd = 2 pi 7.2634 MHz, sigma = 4.587 per us) the 14th extreme lies at
# 963.7 ns, and e(t) falls to 0.01 at 976.9 ns. The band is taken about vend at 3 us, where
# e = -1.04e-4, which moves the exit to 977.2 ns, and the 1 ns input edge delays it by 0.5 ns
# to 977.7 ns, 2.2 percent inside the limit.
test step-3.5 {step bench gives settle_ns for a ring that leaves the band just inside 1 us} -body {
    lassign [windowed step-3.5 step_ring_early 3u 1u] found
    report [near $found overshoot_pct 72.92 0.2] \
        [relative $found settle_ns 977.7 0.01]
} -result {}

# At f0 = 7.0 MHz the 14th extreme lies at 1005.0 ns and e(t) falls to 0.01 at 1018.7 ns.
# Here e = 1.30e-4 at 3 us moves the exit to 1018.3 ns, and the input edge brings it to
# 1018.7 ns, 1.9 percent past the limit. A hold of 0.9 us moves the limit to 1.1 us, where the
# same exit is read.
test step-3.6 {step bench gives no settle_ns for a ring that leaves the band just past 1 us} -body {
    set late [unsettled {*}[windowed step-3.6 step_ring_late 3u 1u]]
    lassign [windowed step-3.6-hold step_ring_late 3u 0.9u] found
    report $late [relative $found settle_ns 1018.7 0.01]
} -result {}

# A lossless tank at 1.125 MHz (step_undamped.spice) swings the output between the old level
# and twice the step for the whole run. The input edge lags the ring by 0.5 ns, so at 3 us,
# 2.25 periods after the step, vend lies sin(3.53 mrad) = 0.35 percent of the step short of
# the final value. The swing is then within 10 percent of the step, so the bench judges the
# response and reads an overshoot of (2 - 0.9965)/0.9965 = 100.71 percent.
test step-3.7 {step bench gives no settle_ns for an output that rings without decay} -body {
    lassign [windowed step-3.7 step_undamped 3u 1u] found output
    report [near $found overshoot_pct 100.71 0.05] [unsettled $found $output]
} -result {}

# The one-pole loop of step-3.2 (tau = 159.14 ns) run to tstop = 1.5 us, with hold = 0 so
# that only the run length changes. At the end, 499.5 ns after the middle of the input edge,
# the error is exp(-499.5/159.14) = 4.334 percent, so vend is 95.67 percent of the step and
# the band edge lies where the error is 4.334 + 0.957 = 5.290 percent. The output enters the
# band at 0.5 - 159.14 ln(0.05290) = 468.3 ns in place of the 732.9 ns of an 11 us run.
test step-3.8 {step bench takes vend at the end of a run set by tstop} -body {
    lassign [windowed step-3.8 one_pole 1.5u 0] found
    report [relative $found settle_ns 468.3 0.01]
} -result {}

# The output stage sources at most 200 uA and sinks at most 100 uA into 100 pF, so it slews
# at 2 V/us up and 1 V/us down. Its 10 mS leave the slewing region only within 20 mV (up)
# and 10 mV (down) of the final value, well past the 90 percent point.
test slew-5.1 {slew bench reads I/C on a current-limited output} -body {
    lassign [measure slew-5.1 slew slew_limited] found
    report [relative $found rise_vus 2.0 0.05] \
        [relative $found fall_vus 1.0 0.05]
} -result {}

# A ripple before an edge
# slew_ringing.spice adds a 1 MHz sine to the current-limited output of slew-5.1.
# The bench gives its figures only where the output moves by at most 5 mV peak
# to peak over the last 2 us before each edge, so 4.75 mV of ripple throughout
# passes and 5.25 mV before either edge or before the end does not.
proc rippled {found output} {
    return [report [absent $found rise_vus] [absent $found fall_vus] \
        [expr {[string match "*moved by more than 5 mV before an edge*" $output] ? "" : "the bench does not say that the output moved"}]]
}

test slew-5.2 {slew bench reads an output with a ripple just below the limit} -body {
    lassign [measure slew-5.2 slew slew_ring_below] found
    report [relative $found rise_vus 2.0 0.05] \
        [relative $found fall_vus 1.0 0.05]
} -result {}

test slew-5.3 {slew bench gives no figure for a ripple just past the limit before the rising edge} -body {
    rippled {*}[measure slew-5.3 slew slew_ring_before_rise]
} -result {}

test slew-5.4 {slew bench gives no figure for a ripple just past the limit before the falling edge} -body {
    rippled {*}[measure slew-5.4 slew slew_ring_before_fall]
} -result {}

test slew-5.5 {slew bench gives no figure for a ripple just past the limit before the end} -body {
    rippled {*}[measure slew-5.5 slew slew_ring_at_end]
} -result {}

# Run a script and name the bench in any error it raises
proc named {bench script} {
    if {[catch {uplevel 1 $script} result]} {
        return -code error "$bench bench: $result"
    }
    return $result
}

# Supply rejection
# psrr_zero.spice is an ideal follower with out = inp + k (1 + s/wz) vdd, k = 1e-3 and a zero
# at fz = 10 kHz. At 1 kHz the bench reads -20 log10(1e-3 sqrt(1.01)) = 59.957 dB. It falls by
# 20 dB where 1 + x^2 = 100 (1 + 0.01) with x = f/fz, so at x = 10 and f = 100 kHz.
test psrr-7.1 {psrr bench reads a supply gain with a zero at 10 kHz} -body {
    named psrr {
        lassign [measure psrr-7.1 psrr psrr_zero] found
        report [near $found psrr_db 59.957 0.01] \
            [relative $found psrr_f3_hz 100e3 0.01]
    }
} -result {}

# A flat supply gain of 0.01 gives 40 dB at every frequency, so there is no point 20 dB down.
test psrr-7.2 {psrr bench gives no frequency for a rejection that never falls} -body {
    named psrr {
        lassign [measure psrr-7.2 psrr psrr_flat] found output
        report [near $found psrr_db 40.0 0.01] \
            [absent $found psrr_f3_hz] \
            [expr {[string match "*stays within 20 dB*" $output] ? "" : "the bench does not say that the PSRR stays within 20 dB"}]
    }
} -result {}

# A pole at fp above the zero of psrr_zero.spice flattens the supply gain at fp/fz times its low
# value. The rejection then falls by 20 log10(fp/fz) less the 0.043 dB that the zero takes at
# 1 kHz, which is 19.870 dB for fp = 99 kHz and 20.043 dB for fp = 101 kHz. For 101 kHz the
# 20 dB point follows from (1 + x^2)/(1 + (x fz/fp)^2) = 100 g, g = 1.01/(1 + (1 kHz/fp)^2),
# as x^2 = (100 g - 1)/(1 - 100 g (fz/fp)^2) = 10001, so f = 1.00005 MHz.
test psrr-7.3 {psrr bench gives no frequency for a rejection that falls by just under 20 dB} -body {
    named psrr {
        lassign [measure psrr-7.3 psrr psrr_shelf_9_9] found
        report [near $found psrr_db 59.957 0.01] [absent $found psrr_f3_hz]
    }
} -result {}

test psrr-7.4 {psrr bench reads the frequency of a rejection that falls by just over 20 dB} -body {
    named psrr {
        lassign [measure psrr-7.4 psrr psrr_shelf_10_1] found
        report [near $found psrr_db 59.957 0.01] \
            [relative $found psrr_f3_hz 1.00005e6 0.01]
    }
} -result {}

test psrr-7.5 {psrr bench gives no figure for an output that does not follow vdd} -body {
    named psrr {
        lassign [measure psrr-7.5 psrr psrr_ideal] found output
        report [absent $found psrr_db] [absent $found psrr_f3_hz] \
            [expr {[string match "*does not follow vdd*" $output] ? "" : "the bench does not say that the output does not follow vdd"}]
    }
} -result {}

# Common-mode rejection
# With out = ad (inp - inn) + acm (inp + inn)/2, ad = 20 and acm = 0.5, the rejection is
# 20 log10(40) = 32.041 dB. Reading it as the inverse of the follower's common-mode gain gives
# (1 + ad - acm/2)/acm = 41.5 (32.361 dB), and adding the 1/2 in place of taking it off gives
# 41 (32.256 dB) or, with acm = -0.5, 39 (31.821 dB).
test cmrr-8.1 {cmrr bench reads a common-mode gain of 0.5 against 20} -body {
    named cmrr {
        lassign [measure cmrr-8.1 cmrr cmrr_flat] found
        report [near $found cmrr_db 32.041 0.02]
    }
} -result {}

test cmrr-8.2 {cmrr bench reads a common-mode gain of -0.5 against 20} -body {
    named cmrr {
        lassign [measure cmrr-8.2 cmrr cmrr_inverted] found
        report [near $found cmrr_db 32.041 0.02]
    }
} -result {}

# A pole at 1 kHz in the common-mode path makes acm = 0.5/(1 + j) there, so ad/acm = 40 (1 + j)
# and the rejection is 20 log10(40 sqrt(2)) = 35.051 dB.
test cmrr-8.3 {cmrr bench reads the common-mode gain at 1 kHz} -body {
    named cmrr {
        lassign [measure cmrr-8.3 cmrr cmrr_pole] found
        report [near $found cmrr_db 35.051 0.02]
    }
} -result {}

test cmrr-8.4 {cmrr bench gives no figure for an output that does not follow the common mode} -body {
    named cmrr {
        lassign [measure cmrr-8.4 cmrr cmrr_ideal] found output
        report [absent $found cmrr_db] \
            [expr {[string match "*does not follow the common-mode input*" $output] ? "" : "the bench does not say that the output does not follow the common mode"}]
    }
} -result {}

# Input noise
# noise_resistor.spice adds the voltage of 10 kohm in parallel with 1.5915 nF (a pole at
# fc = 10 kHz) to inp, and closes the loop with a gain of 1, so the follower passes half of
# the input and half of the noise. Its input noise is 4kTR/(1 + (f/fc)^2) at 27 C. Integrated
# from 0.1 Hz to 1 MHz that gives 4kTR fc (atan(1 MHz/fc) - atan(0.1 Hz/fc)).
proc resistorNoise {} {
    set kt4r [expr {4 * 1.380649e-23 * 300.15 * 10e3}]
    set spot [expr {sqrt($kt4r/1.01) * 1e9}]
    set total [expr {sqrt($kt4r * 10e3 * (atan(100.0) - atan(1e-5))) * 1e6}]
    return [list $spot $total]
}

test noise-9.1 {noise bench reads the input noise of a resistor behind a pole} -body {
    named noise {
        lassign [resistorNoise] spot total
        lassign [measure noise-9.1 noise noise_resistor] found
        report [relative $found vn_nv $spot 0.01] \
            [relative $found vn_uv $total 0.01]
    }
} -result {}

# Without the capacitor the noise is white at 4kTR, 12.875 nV per root hertz, and the band of
# 1 MHz makes it sqrt(4kTR (1 MHz - 0.1 Hz)) = 12.875 uV. A band that ran to 10 MHz would
# give sqrt(10) times that.
test noise-9.3 {noise bench integrates a white noise over 1 MHz} -body {
    named noise {
        set kt4r [expr {4 * 1.380649e-23 * 300.15 * 10e3}]
        lassign [measure noise-9.3 noise noise_flat] found
        report [relative $found vn_nv [expr {sqrt($kt4r) * 1e9}] 0.01] \
            [relative $found vn_uv [expr {sqrt($kt4r * (1e6 - 0.1)) * 1e6}] 0.01]
    }
} -result {}

test noise-9.2 {noise bench gives no figure for a noiseless follower} -body {
    named noise {
        lassign [measure noise-9.2 noise noise_silent] found output
        report [absent $found vn_nv] [absent $found vn_uv] \
            [expr {[string match "*input noise at 1 kHz is not above zero*" $output] ? "" : "the bench does not say that there is no noise"}]
    }
} -result {}

# The SKY130 OTA
# These run the benches in the agreement test's deck on designs/ota/sky130.
set scratch $root/build/tests/benches
file delete -force $scratch
file mkdir $scratch

proc kitSlew {run corner netlists} {
    puts "  $run: slew bench on [join [lmap path $netlists {file tail $path}] {, }] at $corner"
    flush stdout
    set folder $::scratch/$run
    file mkdir $folder
    set output [ravgm::sweep::simulate sky130 $folder \
        [ravgm::agree::deck sky130 $corner slew $netlists 100p]]
    return [list [figures $output [dict get $::printed slew]] $output]
}

# Copy ota.spice without its Cc instance
proc withoutCc {} {
    set channel [open $::root/designs/ota/sky130/ota.spice]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*xcc\s}]
    if {[llength $kept] != [llength $lines] - 1} {
        error "designs/ota/sky130/ota.spice holds no single xcc instance"
    }
    return [list [scratchFile ota_without_cc.spice [join $kept \n]] $::root/designs/ota/sky130/ota_cc.spice]
}

# Without Cc the follower oscillates, at tt at 6.9 to 7.2 MHz on the low level
# and 11.3 MHz on the high one, and swings by 73 to 174 mV over the last 2 us
# before each edge at every corner. At sf and fs it still follows both steps
# to within 50 mV, so only the ripple keeps the figures out there. At tt the
# output rises by 574.6 mV for the 500 mV step, so the follow check keeps
# them out as well.
test slew-6.1 {slew bench gives no figure for the SKY130 OTA without Cc at tt} -body {
    rippled {*}[kitSlew slew-6.1 tt [withoutCc]]
} -result {}

test slew-6.2 {slew bench gives no figure for the SKY130 OTA without Cc at sf} -body {
    rippled {*}[kitSlew slew-6.2 sf [withoutCc]]
} -result {}

# The slew bench of commit 3cfd0d4, before the ripple check, prints
# rise_vus = 2.159749 and fall_vus = 1.946222 for the OTA of commit 84f0ffc at
# tt in this deck.
test slew-6.3 {slew bench reads the settled SKY130 OTA at tt as it did before the ripple check} -body {
    set cells [lmap cell {ota ota_cc} {file join $root designs ota sky130 $cell.spice}]
    lassign [kitSlew slew-6.3 tt $cells] found
    report [relative $found rise_vus 2.159749 0.001] \
        [relative $found fall_vus 1.946222 0.001]
} -result {}

# Headroom of the stage 2 sink
# The op stand-in with n2 moved to 450 mV puts n3 at 0.6 + 3.5 * 0.15 = 1.125 V, so sink_mv
# must read n2 and nothing else.
proc sinkModel {from to} {
    set channel [open $::cases/op_model.spice]
    set model [read $channel]
    close $channel
    if {[string first $from $model] < 0} {
        error "tests/cases/op_model.spice holds no '$from'"
    }
    set copy [scratchFile op_model_sink.spice [string map [list $from $to] $model]]
    return [string map [list $::cases/op_model.spice $copy] [deck op op_model]]
}

test sink-10.1 {op bench reads the drain of the sink Ms on n2} -body {
    named op {
        set output [simulate sink-10.1 [sinkModel "en2 n2 vss vol='0.6 " "en2 n2 vss vol='0.45 "]]
        set found [figures $output [dict get $printed op]]
        report [near $found sink_mv 450 0.1]
    }
} -result {}

test sink-10.2 {op bench fails on a cell without n2} -body {
    simulate sink-10.2 [sinkModel "en2 n2 vss" "en2 n2_gone vss"]
} -returnCodes error -match glob -result "ngspice failed*"

# Run one bench on the SKY130 OTA at tt in the agreement test's deck
proc kitBench {run bench} {
    puts "  $run: $bench bench on the SKY130 OTA at tt"
    flush stdout
    set folder $::scratch/$run
    file mkdir $folder
    set cells [lmap cell {ota ota_cc} {file join $::root designs ota sky130 $cell.spice}]
    set output [ravgm::sweep::simulate sky130 $folder [ravgm::agree::deck sky130 tt $bench $cells 100p]]
    return [figures $output [dict get $::printed $bench]]
}

# Ranges of a working three-stage OTA at tt
# These catch a bench that reads the wrong node, source or unit on the real netlist, and no
# more. The 20 dB point of the PSRR must lie above 1 kHz and below 7 MHz, under the GBW,
# which the schematic's ac bench puts at 7.97 MHz at tt (tests/cases/bench_sky130_schematic.txt).
proc within {found name low high} {
    set value [figure $found $name]
    if {$value < $low || $value > $high} {
        return "$name = $value, outside $low to $high"
    }
    return ""
}

test kit-11.1 {psrr bench reads the SKY130 OTA at tt within 60 to 100 dB} -body {
    named psrr {
        set found [kitBench kit-11.1 psrr]
        report [within $found psrr_db 60 100] [within $found psrr_f3_hz 1e3 7e6]
    }
} -result {}

test kit-11.2 {cmrr bench reads the SKY130 OTA at tt within 60 to 100 dB} -body {
    named cmrr {
        set found [kitBench kit-11.2 cmrr]
        report [within $found cmrr_db 60 100]
    }
} -result {}

# A white floor of tens of nV per root hertz over 1 MHz gives tens of uV.
test kit-11.3 {noise bench reads the SKY130 OTA at tt within 10 to 100 uV from 0.1 Hz to 1 MHz} -body {
    named noise {
        set found [kitBench kit-11.3 noise]
        report [within $found vn_uv 10 100]
    }
} -result {}

# The range of this case is wrong, not the bench. It was written from a guess of tens of nV
# per root hertz at 1 kHz, but the OTA's input noise at 1 kHz is flicker noise, 253 nV per
# root hertz at tt. Review finding D4 gives 10 uV per root hertz at 0.1 Hz, which a 1/f law
# brings down to about 100 nV at 1 kHz. The spectrum of the same deck falls from 673 nV at
# 100 Hz to 99 nV at 10 kHz and 31 nV at 1 MHz. The case stays a known miss with its range.
miss kit-11.4 {noise bench reads the SKY130 OTA at tt within 10 to 100 nV per root hertz at 1 kHz} ravgm \
    {*vn_nv = 253.* outside 10 to 100*} -body {
    named noise {
        set found [kitBench kit-11.4 noise]
        report [within $found vn_nv 10 100]
    }
} -result {}

# Bad input
proc readCase {name} {
    set channel [open $::cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

test input-4.1 {a garbled figure line fails the parser} -body {
    figures [readCase output_garbled.txt] [dict get $printed ac]
} -returnCodes error -match glob -result {garbled figure line: *}

test input-4.2 {a missing figure line fails the parser} -body {
    set found [figures [readCase output_missing.txt] [dict get $printed ac]]
    figure $found gm_db
} -returnCodes error -result {figure gm_db was not printed}

test input-4.3 {a missing ngspice fails with a clear message} -setup {
    set saved $ngspice
    set ngspice ngspice-missing-[pid]
} -body {
    measure input-4.3 ac linear_ota
} -cleanup {
    set ngspice $saved
} -returnCodes error -match glob -result {ngspice not found: *}

test input-4.4 {a deck that ngspice cannot simulate fails the run} -body {
    measure input-4.4 ac no_ota
} -returnCodes error -match glob -result {ngspice failed in *: *unknown subckt*}

test input-4.5 {a missing psrr figure stops the test with the bench's name} -body {
    named psrr {
        set found [figures [readCase psrr_output_missing.txt] [dict get $printed psrr]]
        figure $found psrr_db
    }
} -returnCodes error -result {psrr bench: figure psrr_db was not printed}

test input-4.6 {a garbled cmrr figure stops the test with the bench's name} -body {
    named cmrr {
        figures [readCase cmrr_output_garbled.txt] [dict get $printed cmrr]
    }
} -returnCodes error -result {cmrr bench: garbled figure line: 'cmrr_db = nan'}

test input-4.7 {a noise figure with a unit stops the test with the bench's name} -body {
    named noise {
        figures [readCase noise_output_garbled.txt] [dict get $printed noise]
    }
} -returnCodes error -result {noise bench: garbled figure line: 'vn_uv = 1.6084504253e+00 uV'}

cleanupTests
