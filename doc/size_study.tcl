#!/usr/bin/env tclsh
# Robustness study of SKY130 sizings

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root/lib
package require ravgm

set kit sky130
set spec [ravgm::size::spec $root/designs/ota/spec.tcl]
set points [ravgm::size::points $kit $spec]
ravgm::size::tables $kit $spec $points
set hand [ravgm::size::netlist $kit $root/designs/ota/sky130/ota.spice]

# Variants of the signed-off sizes
# Each is a list of device, key and value. The fast local loop shortens the
# PMOS output mirror and the PMOS bias, narrows the input pair and doubles
# the current of stage 3 and of the diodes M7 and M9, so that the n2, n3
# and fc poles rise. The last two add current to the feedback tail and the
# output mirrors on top of it.
set fast {mo3 l 0.5 mo4 l 0.5 m1 nf 3 m2 nf 3 mb3 l 1 m10 l 1 mf5 l 1
    m10 nf 26 m9 nf 2 m7 nf 2 m8 nf 8 ms nf 16}
set output {mf3 nf 2 mf4 nf 2 mo2 nf 20 mo1 nf 6 mo3 nf 12 mo4 nf 40}
set variants [list \
    "signed-off, drawn Cc" {} 1.585e-12 \
    "signed-off" {} "" \
    "fast local loop" $fast "" \
    "fast local loop, Mf5 30 uA" [concat $fast $output {mf5 nf 12 mf1 nf 12 mf2 nf 12}] "" \
    "fast local loop, Mf5 40 uA" [concat $fast $output {mf5 nf 16 mf1 nf 16 mf2 nf 16}] ""]

# Pick the worst verdict of a rule over the sign-off corners and both loads
proc worst {result rule} {
    set found ""
    foreach verdict [dict get $result verdicts] {
        if {[dict get $verdict rule] ne $rule || [dict get $verdict value] eq ""} continue
        set value [dict get $verdict value]
        if {$found eq "" || $value < [lindex $found 0]} {
            set found [list $value [dict get $verdict point] [ravgm::size::Si [dict get $verdict load] F]]
        }
    }
    return [format "%.3g at %s, %s" {*}$found]
}

puts "| sizing | supply (uA) | Cc (pF) | window (percent) | A0 at ss_hot_low (dB) | GBW at ss_hot_low (MHz) | PM at ff_cold_high (deg) | offset (mV) | worst robust_pm (deg) | worst robust_damping | failing rules |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
foreach {name edits cc} $variants {
    set sizes $hand
    foreach {device key value} $edits {
        dict set sizes $device $key $value
        if {$key eq "nf"} {
            dict set sizes $device w [expr {5.0 * $value}]
        }
    }
    set result [ravgm::size::check $kit $spec $sizes $points $cc]
    set supply [tcl::mathfunc::max {*}[lmap {point op} [dict get $result ops] {dict get $op supply}]]
    set rules [lsort -unique [lmap verdict [ravgm::size::Failing [dict get $result verdicts] {spec dc stability}] {dict get $verdict rule}]]
    set slow [dict get $result figures ss_hot_low]
    puts [format "| %s | %.0f | %.3f | %.1f | %.1f | %.2f | %.1f | %.2f | %s | %s | %s |" $name [expr {1e6 * $supply}] \
        [expr {1e12 * [dict get $result cc]}] [expr {100 * [dict get $result window overlap]}] \
        [dict get $slow gains a0_db] [dict get $slow nominal gbw_mhz] \
        [dict get $result figures ff_cold_high nominal pm_deg] [expr {1e3 * [dict get $result offset three_sigma]}] \
        [worst $result robust_pm] \
        [worst $result robust_damping] [join $rules {, }]]
    flush stdout
}
