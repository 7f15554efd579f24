#!/usr/bin/env tclsh
# Robustness study of SKY130 sizings

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root/lib
package require ravgm

set kit sky130
set spec [ravgm::size::spec $root/designs/ota/spec.tcl]
set points [ravgm::size::points $kit $spec]
ravgm::size::tables $kit $spec $points
set plan [ravgm::size::Plan $spec $kit]
set hand [ravgm::size::netlist $kit $root/designs/ota/sky130/ota.spice]

# First signed-off block, commit c46df0c
# The present netlist with stage 1, the feedback pair and the PMOS output
# mirror put back to their sizes of that commit. The fast local loop rows were
# run on this block, so they stay on it when the signed-off netlist changes.
set original $hand
foreach {device w l nf} {m1 40 2 8 m2 40 2 8 m3 10 2 2 m4 10 2 2
        mf1 40 0.5 8 mf2 40 0.5 8 mo3 30 1 6 mo4 100 1 20} {
    dict set original $device [dict merge [dict get $hand $device] [dict create w $w l $l nf $nf]]
}

# First sizing of the tool
# The sizing that designs/ota/sky130/sizing.tcl held up to commit db301da.
# The hand check and the attempts start from it, so the study does not move
# when a later sizing is committed.
set first [dict create cc 1.63e-12 devices {
    mb1  {device nfet_01v8 w 10 l 1 nf 2}
    mb2  {device nfet_01v8 w 10 l 1 nf 2}
    m5   {device nfet_01v8 w 15 l 1 nf 3}
    ms   {device nfet_01v8 w 60 l 1 nf 12}
    mb3  {device pfet_01v8 w 10 l 2 nf 2}
    m10  {device pfet_01v8 w 65 l 2 nf 13}
    mf5  {device pfet_01v8 w 35 l 2 nf 7}
    m1   {device nfet_01v8 w 25 l 1 nf 5}
    m2   {device nfet_01v8 w 25 l 1 nf 5}
    m3   {device pfet_01v8 w 20 l 2 nf 4}
    m4   {device pfet_01v8 w 20 l 2 nf 4}
    m6   {device pfet_01v8 w 25 l 0.5 nf 5}
    m7   {device nfet_01v8 w 5 l 0.35 nf 1}
    m9   {device nfet_01v8 w 5 l 0.35 nf 1}
    m8   {device nfet_01v8 w 25 l 0.35 nf 5}
    mf1  {device pfet_01v8_lvt w 60 l 0.5 nf 12}
    mf2  {device pfet_01v8_lvt w 60 l 0.5 nf 12}
    mf3  {device nfet_01v8 w 5 l 0.35 nf 1}
    mf4  {device nfet_01v8 w 5 l 0.35 nf 1}
    mo2  {device nfet_01v8 w 50 l 0.35 nf 10}
    mo1  {device nfet_01v8 w 15 l 0.35 nf 3}
    mo3  {device pfet_01v8_lvt w 30 l 0.5 nf 6}
    mo4  {device pfet_01v8_lvt w 100 l 0.5 nf 20}
}]
set chosen [dict get $first devices]

# Hand check of the local loop
# Every inner node's capacitance of the first sizing is scaled by one
# factor until the worst robustness case at 50 pF reaches the damping limit.
# The case's own 1.3 on C2 and C3 multiplies that factor, as the sizer scales
# a node's whole capacitance.
set corner ss_hot_low
set load 50e-12
set limit [dict get $ravgm::nodal::limits damping]
set point [ravgm::size::Point $points $corner]
set op [ravgm::size::operate $kit $point $chosen $spec]
set model [ravgm::size::values $kit $op [expr {[dict get $first cc] * [dict get $point cap]}] $load $plan]
set nodes [ravgm::size::nodes $model]
set gains [ravgm::size::gains $model]

proc damping {model factor} {
    set worst [expr {1.3 * $factor}]
    set scales [dict create node [dict create n2 $worst n3 $worst fa $factor fb $factor fc $factor] \
        gm [dict create m6 1.3 m8 1.3]]
    return [dict get [ravgm::nodal::analyse $model $scales] damping]
}

puts stderr "hand check at $corner, [ravgm::size::Si $load F]"
set low 0.01
set high 1.0
if {[damping $model $low] < $limit || [damping $model $high] >= $limit} {
    error "the damping limit is not crossed between factors $low and $high"
}
for {set step 0} {$step < 20} {incr step} {
    set factor [expr {($low + $high) / 2}]
    if {[damping $model $factor] >= $limit} {
        set low $factor
    } else {
        set high $factor
    }
}
set factor $low

set a2 [dict get $gains a2]
set a3 [dict get $gains a3]
set crossing [expr {[dict get $gains gf] * $a2 * (1 + $a3) / (2 * acos(-1) * $load)}]
set rise [expr {1.3 * (1 + 1.3 * $a3) / (1 + $a3)}]
puts [format "First sizing of the tool at %s: gf %.3f mS, A2 %.2f, A3 %.2f, gf A2 (1 + A3) / CL at %s %.1f MHz, %.1f MHz with A2 and A3 at 1.3 times." \
    $corner [expr {1e3 * [dict get $gains gf]}] $a2 $a3 [ravgm::size::Si $load F] [expr {$crossing / 1e6}] [expr {$rise * $crossing / 1e6}]]
puts [format "The worst case reaches a damping of %g with every inner capacitance at %.3f times (damping %.3f at 1 times)." \
    $limit $factor [damping $model 1.0]]
puts ""
puts "| node | capacitance (fF) | wiring (fF) | conductance (uS) | own pole (MHz) | without wiring (MHz) | needed (MHz) |"
puts "| --- | --- | --- | --- | --- | --- | --- |"
set wiring [dict get $plan wiring]
foreach {a b value} [dict get $plan coupling] {
    foreach node [list $a $b] {
        set before [expr {[dict exists $wiring $node] ? [dict get $wiring $node] : 0.0}]
        dict set wiring $node [expr {$before + $value}]
    }
}
dict for {node entry} $nodes {
    set capacitance [dict get $entry capacitance]
    set conductance [dict get $entry conductance]
    set own [expr {$capacitance - [dict get $wiring $node]}]
    puts [format "| %s | %.0f | %.0f | %.0f | %.0f | %.0f | %.0f |" $node [expr {1e15 * $capacitance}] \
        [expr {1e15 * [dict get $wiring $node]}] [expr {1e6 * $conductance}] [expr {[dict get $entry pole] / 1e6}] \
        [expr {$conductance / $own / (2e6 * acos(-1))}] [expr {[dict get $entry pole] / $factor / 1e6}]]
}
puts ""
flush stdout

# Variants of the signed-off blocks and the first sizing of the tool
# Each is a name, the sizes it starts from, a list of device, key and value,
# and a drawn Cc or nothing. The fast local loop shortens the PMOS output
# mirror and the PMOS bias of the first signed-off block, narrows its input
# pair and doubles the current of stage 3 and of the diodes M7 and M9, so that
# the n2, n3 and fc poles rise. Two more rows add current to the feedback tail
# and the output mirrors on top of it. The attempts start from the first
# sizing of the tool.
set fast {mo3 l 0.5 mo4 l 0.5 m1 nf 3 m2 nf 3 mb3 l 1 m10 l 1 mf5 l 1
    m10 nf 26 m9 nf 2 m7 nf 2 m8 nf 8 ms nf 16}
set output {mf3 nf 2 mf4 nf 2 mo2 nf 20 mo1 nf 6 mo3 nf 12 mo4 nf 40}

# Attempt 1, faster n2 and n3 at the same stage gains
# M7, M8 and M9 at L = 0.25 um and M6 at 0.35 um, with 1.4 times the current
# of stages 2 and 3
set faster {m7 l 0.25 m8 l 0.25 m9 l 0.25 m6 l 0.35 m6 nf 7 ms nf 17 m10 nf 18}

# Attempt 2, a narrower feedback pair and B of 8
# The output mirrors keep the fc share of 3, and Mf5 gets 9 fingers back to
# hold gf.
set narrow {mf1 nf 7 mf2 nf 7 mo2 nf 8 mo3 nf 3 mo4 nf 8 mf5 nf 9}

# Attempt 3, less capacitance on n2 and n3 at lower stage gains
# Ms at L = 0.5 um and M10 at 1 um, both shorter and narrower, with A3 near 3
set lighter {ms l 0.5 ms nf 4 m10 l 1 m10 nf 7 m8 nf 4}

set variants [list \
    "signed-off, drawn Cc" $hand {} 1.585e-12 \
    "signed-off" $hand {} "" \
    "first signed-off block, drawn Cc" $original {} 1.585e-12 \
    "first signed-off block" $original {} "" \
    "fast local loop" $original $fast "" \
    "fast local loop, Mf5 30 uA" $original [concat $fast $output {mf5 nf 12 mf1 nf 12 mf2 nf 12}] "" \
    "fast local loop, Mf5 40 uA" $original [concat $fast $output {mf5 nf 16 mf1 nf 16 mf2 nf 16}] "" \
    "first sizing of the tool" $chosen {} "" \
    "attempt 1, faster n2 and n3" $chosen $faster "" \
    "attempt 2, narrower pair, B of 8" $chosen $narrow "" \
    "attempt 2, pair at L = 0.35 um" $chosen {mf1 l 0.35 mf2 l 0.35 mf1 nf 6 mf2 nf 6 mo3 nf 3 mo4 nf 10} "" \
    "attempt 3, lighter n2 and n3" $chosen $lighter "" \
    "attempts 1 and 2" $chosen [concat $faster $narrow] ""]

# Pick the worst verdict of a rule over the sign-off corners and both loads
proc worst {result rule {sense min}} {
    set found ""
    foreach verdict [dict get $result verdicts] {
        if {[dict get $verdict rule] ne $rule || [dict get $verdict value] eq ""} continue
        set value [dict get $verdict value]
        if {$found eq "" || ($sense eq "min" ? $value < [lindex $found 0] : $value > [lindex $found 0])} {
            set found [list $value [dict get $verdict point] [ravgm::size::Si [dict get $verdict load] F]]
        }
    }
    if {$found eq ""} {
        return "not judged"
    }
    return [format "%.3g at %s, %s" {*}$found]
}

puts "| sizing | supply (uA) | Cc (pF) | window (percent) | A0 at ss_hot_low (dB) | GBW at ss_hot_low (MHz) | PM at ff_cold_high (deg) | offset (mV) | worst robust_pm (deg) | worst robust_gm (dB) | most robust_crossings | worst robust_damping | n2, n3, fa, fb, fc at ss_hot_low (MHz) | failing rules |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
set count [expr {[llength $variants] / 4}]
set index 0
foreach {name base edits cc} $variants {
    incr index
    puts stderr "judging $index of $count, $name"
    set sizes $base
    foreach {device key value} $edits {
        dict set sizes $device $key $value
        if {$key eq "nf"} {
            dict set sizes $device w [expr {5.0 * $value}]
        }
    }
    set result [ravgm::size::check $kit $spec $sizes $points $cc]
    set supply [tcl::mathfunc::max {*}[lmap {point op} [dict get $result ops] {dict get $op supply}]]
    set rules [lsort -unique [lmap verdict [ravgm::size::Failing [dict get $result verdicts] {spec dc stability}] {dict get $verdict rule}]]
    if {[dict get $result stage] ne "stability"} {
        puts [format "| %s | %.0f | | | | | | | | | | | | %s |" $name [expr {1e6 * $supply}] [join $rules {, }]]
        continue
    }
    set slow [dict get $result figures ss_hot_low]
    set poles [lmap {node entry} [dict get $slow nodes] {format %.0f [expr {[dict get $entry pole] / 1e6}]}]
    puts [format "| %s | %.0f | %.3f | %.1f | %.1f | %.2f | %.1f | %.2f | %s | %s | %s | %s | %s | %s |" $name [expr {1e6 * $supply}] \
        [expr {1e12 * [dict get $result cc]}] [expr {100 * [dict get $result window overlap]}] \
        [dict get $slow gains a0_db] [dict get $slow nominal gbw_mhz] \
        [dict get $result figures ff_cold_high nominal pm_deg] [expr {1e3 * [dict get $result offset three_sigma]}] \
        [worst $result robust_pm] [worst $result robust_gm] [worst $result robust_crossings max] \
        [worst $result robust_damping] [join $poles {, }] [join $rules {, }]]
    flush stdout
}
