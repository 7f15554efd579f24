# Reference paper equations

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Stage values of the hand calculation
# gm1 50 uS, R1 2 MOhm: A1 = 100. gm2 100 uS, R2 30 kOhm: A2 = 3.
# gm3 200 uS, R3 15 kOhm: A3 = 3. gmf 100 uS with B = 10 on both sides:
# gf = 1 mS, and Rf 500 kOhm: Af = 500. Cc 1 pF, CL 100 pF, I5 10 uA,
# I_Mf5 20 uA.
set hand {gm1 50e-6 r1 2e6 gm2 100e-6 r2 30e3 gm3 200e-6 r3 15e3 gmf 100e-6 bn 10 bp 10
          rf 500e3 cc 1e-12 cl 100e-12 i5 10e-6 imf5 20e-6}

proc within {value expected {fraction 1e-9}} {
    if {abs($value - $expected) > $fraction * abs($expected)} {
        return "$value, expected $expected"
    }
    return ok
}

# A0 = A1 A2 A3 Af = 100 * 3 * 3 * 500 = 450000, and with 1 + A3 = 4 it is
# 600000. GBW = gm1 / (2 pi Cc) = 50e-6 / 1e-12 / 2 pi = 7.9577 MHz.
test paper-1.1 {A0 and GBW by hand} -body {
    set f [ravgm::paper::figures $hand]
    list [within [dict get $f a0] 450000] [within [dict get $f a0_exact] 600000] \
        [within [dict get $f gbw] 7.957747154594767e6]
} -result {ok ok ok}

# P2 = gm2 R2 gm3 R3 gf / CL = 3 * 3 * 1e-3 / 100e-12 = 9e7 rad/s, or
# 14.324 MHz, and 1.2e8 rad/s (19.099 MHz) with 1 + A3. Z is the same over
# Cc: 9e9 rad/s (1432.4 MHz) and 1.2e10 rad/s (1909.9 MHz).
test paper-1.2 {P2 and Z by hand} -body {
    set f [ravgm::paper::figures $hand]
    list [within [dict get $f p2] 14.32394487827058e6] [within [dict get $f p2_exact] 19.09859317102744e6] \
        [within [dict get $f z] 1432.394487827058e6] [within [dict get $f z_exact] 1909.859317102744e6]
} -result {ok ok ok ok}

# Cc CL R1 Rf = 1e-12 * 100e-12 * 2e6 * 5e5 = 1e-10, and
# Cc gm2 gm3 gf R1 R2 R3 Rf = 1e-12 * 9e-3 * 2e6 * 5e5 = 9e-3.
test paper-1.3 {closed-loop denominator by hand} -body {
    set f [ravgm::paper::figures $hand]
    lassign [dict get $f denominator] a0 a1 a2
    list [within $a0 450000] [within $a1 9e-3] [within $a2 1e-10] [dict get $f sign] \
        [within [lindex [dict get $f denominator_exact] 1] 12e-3]
} -result {ok ok ok stable ok}

# I5 / Cc = 10 V/us. B I_Mf5 / (CL + Cc) = 10 * 20e-6 / 101e-12 = 1.9802 V/us.
test paper-1.4 {slew by hand} -body {
    set f [ravgm::paper::figures $hand]
    list [within [dict get $f slew_paper] 10e6] [within [dict get $f slew_rise] 1.98019801980198e6] \
        [within [dict get $f slew] 1.98019801980198e6]
} -result {ok ok ok}

test paper-1.5 {each edge takes its own side's ratio, in both orders} -body {
    set one [ravgm::paper::figures [dict merge $hand {bn 10 bp 8}]]
    set two [ravgm::paper::figures [dict merge $hand {bn 8 bp 10}]]
    list [within [dict get $one slew_rise] 1.5841584158415842e6] [within [dict get $one slew_fall] 1.98019801980198e6] \
        [within [dict get $one slew] 1.5841584158415842e6] \
        [within [dict get $two slew_rise] 1.98019801980198e6] [within [dict get $two slew_fall] 1.5841584158415842e6] \
        [within [dict get $two slew] 1.5841584158415842e6] \
        [within [dict get $one gf] 0.9e-3] [within [dict get $two gf] 0.9e-3]
} -result {ok ok ok ok ok ok ok ok}

test paper-1.6 {the first stage sets the slew when I5 / Cc is the lower} -body {
    set f [ravgm::paper::figures [dict merge $hand {i5 1e-6}]]
    list [within [dict get $f slew_rise] 1e6] [within [dict get $f slew_fall] 1e6]
} -result {ok ok}

# Sign test of a denominator
test paper-2.1 {coefficients of one sign pass, of both signs fail, a zero is undecided} -body {
    list [ravgm::paper::Signs {1 2 3}] [ravgm::paper::Signs {-1 -2 -3}] [ravgm::paper::Signs {1 -2 3}] \
        [ravgm::paper::Signs {1 0 3}]
} -result {stable stable unstable undecided}

# Stage values from devices
# Every device carries id, gm and gds. Mo2 copies Mf3 at 10, Mo1 copies Mf4
# at 3 and Mo4 copies Mo3 at 10/3.
proc devices {} {
    set devices {}
    foreach {name id gm gds} {
        m1 3.75e-6 80e-6 0.5e-6   m2 3.75e-6 84e-6 0.6e-6   m4 3.75e-6 40e-6 0.1e-6
        m5 7.5e-6 100e-6 1e-6     m6 35e-6 400e-6 3e-6      m7 5e-6 100e-6 1e-6
        ms 30e-6 500e-6 4e-6      m8 27e-6 500e-6 6e-6      m9 5e-6 110e-6 1.5e-6
        m10 32e-6 300e-6 0.5e-6   mf1 10e-6 160e-6 8e-6     mf2 10e-6 150e-6 8e-6
        mf3 10e-6 180e-6 2e-6     mf4 10e-6 170e-6 2e-6     mf5 20e-6 200e-6 0.5e-6
        mo1 30e-6 500e-6 6e-6     mo2 100e-6 1.9e-3 92e-6   mo3 30e-6 280e-6 5e-6
        mo4 100e-6 950e-6 7.25e-6
    } {
        dict set devices $name [dict create id $id gm $gm gds $gds gmbs 0]
    }
    return [dict create cc 1.657e-12 cl 100e-12 devices $devices]
}

# gm1 = (80 + 84) / 2 = 82 uS, R1 = 1 / 0.7 uS. R2 = 1 / (100 + 1 + 3 + 4) uS.
# R3 = 1 / (110 + 1.5 + 6 + 0.5) uS. B = 100 / 10 = 10 and 30 / 10 * 100 / 30 = 10.
test paper-3.1 {stage values of the OTA's devices} -body {
    set p [ravgm::paper::parameters [devices]]
    list [within [dict get $p gm1] 82e-6] [within [dict get $p r1] [expr {1 / 0.7e-6}]] \
        [within [dict get $p r2] [expr {1 / 108e-6}]] [within [dict get $p r3] [expr {1 / 118e-6}]] \
        [within [dict get $p gmf] 155e-6] [within [dict get $p bn] 10] [within [dict get $p bp] 10] \
        [within [dict get $p rf] [expr {1 / 99.25e-6}]] [within [dict get $p i5] 7.5e-6] [within [dict get $p imf5] 20e-6]
} -result {ok ok ok ok ok ok ok ok ok ok}

# A cascode on Mo2 (review finding B4)
# Mo2's gds of 92 uS falls to 92 * 53.1 / (1000 + 200 + 53.1) = 3.90 uS
# under a cascode of gm 1 mS, gmbs 0.2 mS and gds 53.1 uS. With Mo4 at
# 7.25 uS, Rf rises by (92 + 7.25) / (3.90 + 7.25) = 8.90 times, or 19.0 dB,
# the step from the 78.1 dB of the uncascoded form to the 97.1 dB of the
# cascoded one.
test paper-3.2 {the cascoded Rf lifts A0 by 19 dB} -body {
    set plain [ravgm::paper::figures [ravgm::paper::parameters [devices]]]
    set values [devices]
    dict set values devices mo2c {id 100e-6 gm 1e-3 gmbs 0.2e-3 gds 53.1e-6}
    set cascoded [ravgm::paper::figures [ravgm::paper::parameters $values]]
    set step [expr {20 * log10([dict get $cascoded a0] / [dict get $plain a0])}]
    expr {abs($step - 19.0) < 0.05 ? "ok" : "step $step dB"}
} -result ok

# Bad input
test paper-4.1 {a missing device stops with its name} -body {
    set values [devices]
    dict unset values devices m7
    ravgm::paper::parameters $values
} -returnCodes error -result {no values for device m7}

test paper-4.2 {a missing value stops with its name} -body {
    set values [devices]
    dict unset values devices m8 gds
    ravgm::paper::parameters $values
} -returnCodes error -result {device m8 has no gds}

test paper-4.3 {a negative or garbled value stops with its name} -body {
    set one [devices]
    dict set one devices m6 gm -4e-4
    set two [devices]
    dict set two cc 1.6pF
    list [catch {ravgm::paper::parameters $one} first] $first [catch {ravgm::paper::parameters $two} second] $second
} -result {1 {gm of m6 is negative (-4e-4)} 1 {cc is not a number (1.6pF)}}

test paper-4.4 {a zero Cc or a missing stage value stops} -body {
    set zero [dict merge $hand {cc 0}]
    set short [dict remove $hand rf]
    list [catch {ravgm::paper::figures $zero} first] $first [catch {ravgm::paper::figures $short} second] $second
} -result {1 {cc is zero} 1 {no rf is given}}

cleanupTests
