#!/usr/bin/env tclsh
# Sizer's figures of the signed-off SKY130 schematic

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root/lib
package require ravgm

set kit sky130
set spec [ravgm::size::spec $root/designs/ota/spec.tcl]
set points [ravgm::size::points $kit $spec]
ravgm::size::tables $kit $spec $points
set sizes [ravgm::size::netlist $kit $root/designs/ota/sky130/ota.spice]

# Leave out the wiring allowance, because the benches run the schematic
set plan [dict merge [ravgm::size::Plan $spec $kit] {wiring {} coupling {}}]
set cc 1.585e-12

puts "| point | supply (uA) | fb_tail (mV) | tail1 (mV) | pair1 (mV) | fb_pair (mV) | A2 | A3 | A0 (dB) | GBW (MHz) | PM (deg) | GM (dB) |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
foreach point $points {
    set name [dict get $point name]
    if {$name in {sf fs}} continue
    set op [ravgm::size::operate $kit $point $sizes $spec]
    set nodes [dict get $op nodes]
    set values [ravgm::size::values $kit $op [expr {$cc * [dict get $point cap]}] 100e-12 $plan]
    set gains [ravgm::size::gains $values]
    set figures [ravgm::nodal::analyse $values]
    if {![dict get $point signoff]} {
        puts [format "| %s | %.1f | %.0f | %.0f | %.0f | %.0f | | | | | | |" $name \
            [expr {1e6 * [dict get $op supply]}] \
            [expr {1e3 * ([dict get $nodes vdd] - [dict get $nodes ftail])}] \
            [expr {1e3 * [dict get $nodes tail]}] \
            [expr {1e3 * (min([dict get $nodes d1], [dict get $nodes n1]) - [dict get $nodes tail])}] \
            [expr {1e3 * ([dict get $nodes ftail] - max([dict get $nodes fa], [dict get $nodes fb]))}]]
        continue
    }
    puts [format "| %s | %.1f | %.0f | %.0f | %.0f | %.0f | %.2f | %.2f | %.1f | %.2f | %.1f | %.2f |" $name \
        [expr {1e6 * [dict get $op supply]}] \
        [expr {1e3 * ([dict get $nodes vdd] - [dict get $nodes ftail])}] \
        [expr {1e3 * [dict get $nodes tail]}] \
        [expr {1e3 * (min([dict get $nodes d1], [dict get $nodes n1]) - [dict get $nodes tail])}] \
        [expr {1e3 * ([dict get $nodes ftail] - max([dict get $nodes fa], [dict get $nodes fb]))}] \
        [dict get $gains a2] [dict get $gains a3] [dict get $gains a0_db] \
        [dict get $figures gbw_mhz] [dict get $figures pm_deg] [dict get $figures gm_db]]
}
set offset [ravgm::size::offset $kit [ravgm::size::operate $kit [ravgm::size::Point $points tt] $sizes $spec]]
puts [format "\noffset at tt: mean %.3f mV, sigma %.3f mV" [expr {1e3 * [dict get $offset mean]}] \
    [expr {1e3 * [dict get $offset sigma]}]]
