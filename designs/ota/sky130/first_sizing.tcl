#!/usr/bin/env tclsh
# First sizing of the SKY130 OTA

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set run [file join $root build first_sizing]
set finger 5.0

# Design choices
# Currents in A, lengths in um. The bias diode Mb1 has two fingers, so the
# NMOS mirrors take 2.5 uA per finger, and so do the PMOS mirrors from Mb3.
# A3 is set by the finger ratio of M8 to M9 at equal current density, and the
# sink Ms takes most of M6's current so that the diode M7 sees about 15
# percent of it (A2 near 4).
set ibias 5e-6
set nfet_finger 2.5e-6
set pfet_finger 2.5e-6
set tail1 7.5e-6
set sink 30e-6
set stage3 32.5e-6
set fbtail 20e-6
set ratio_a3 5
set load 100e-12
set gbw_floor 5.9e6
set mim_density 2e-15
set mim_shrink 0.15

# Stage 1 and the feedback pair
# The input pair at L = 1 um and its mirror of 15/2 um keep the mirror's
# pole at d1 above GBW, and the pair's moderate inversion narrows the
# spread of gm1 from ss at 125 C to ff at -40 C. Both set the phase margin
# at ff_cold_high. The mirror's area keeps its share of the offset near
# that of the pair. The feedback pair is two short fingers, because its gates
# load n2 and n3 inside the local Miller loop, whose margin at 50 pF decides
# whether the follower settles there.
set nf_pair1 6
set nf_mirror1 3
set nf_fbpair 2

# Output mirrors
# Mo2 copies Mf3 with the ratio B. Mo1 copies Mf4 at a ratio of 3 only, and
# the PMOS mirror Mo3, Mo4 makes up the rest, so that the branch at fc costs
# under a third of the output current. A smaller ratio puts the pole at fc,
# on the gates of Mo3 and Mo4, too close to the local loop's crossing.
# B above 10 lifts the local loop's crossing so far that the extracted OTA
# loses its gain margin at 50 pF. Mo3 and Mo4 are drawn at L = 0.6 um with
# one finger a unit, so that fc stays far above that crossing.
set ratio_out 10
set ratio_fc 3

# Run ngspice on a deck in the run folder
proc spice {name text} {
    global run library
    file mkdir $run
    file copy -force [file join $library spinit] [file join $run .spiceinit]
    set deck [file join $run $name.sp]
    set out [open $deck w]
    puts $out $text
    close $out
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        if {![string match "*Note: Simulation executed*" $log] && ![regexp {(?m)^\w+ = } $log]} {
            error "ngspice failed on $deck: [string range $log end-400 end]"
        }
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    if {![dict size $values]} {
        error "ngspice printed no figure for $name; see $deck"
    }
    return $values
}

proc header {corner temp} {
    global library
    return "* first sizing\n.lib $library/sky130.lib.spice $corner\n.temp $temp\n.option num_threads=1"
}

# Characterise single fingers
# One deck holds a finger of each device kind at its length, biased by a
# current, so each answer is the gate voltage and gm/ID at that current.
set kinds {
    pair   nfet_01v8      1.0    n
    mirror pfet_01v8      2.0    p
    m6     pfet_01v8      0.5    p
    diode  nfet_01v8      0.35   n
    fbpair pfet_01v8_lvt  0.35   p
}
set i7 [expr {$stage3 / (1 + $ratio_a3)}]
set i6 [expr {$i7 + $sink}]
dict set current m6 [expr {$i6 / 6}]
dict set current diode $i7
dict set current pair [expr {$tail1 / 2 / $nf_pair1}]
dict set current mirror [expr {$tail1 / 2 / $nf_mirror1}]
dict set current fbpair [expr {$fbtail / 2 / $nf_fbpair}]

set deck [header tt 27]
foreach {kind model length type} $kinds {
    set id [dict get $current $kind]
    if {$type eq "n"} {
        append deck "\ni$kind 0 g$kind $id\nx$kind g$kind g$kind 0 0 sky130_fd_pr__$model w=$finger l=$length nf=1"
    } else {
        append deck "\ni$kind g$kind 0 $id\nv$kind s$kind 0 1.8\nx$kind g$kind g$kind s$kind s$kind sky130_fd_pr__$model w=$finger l=$length nf=1"
    }
}
append deck "\n.control\nop"
foreach {kind model length type} $kinds {
    set device "@m.x$kind.msky130_fd_pr__$model"
    set gate [expr {$type eq "n" ? "v(g$kind)" : "1.8-v(g$kind)"}]
    append deck "\nlet vgs_$kind = $gate\nlet gmid_$kind = ${device}\[gm\]/abs(${device}\[id\])\nprint vgs_$kind gmid_$kind"
}
append deck "\n.endc\n.end"
puts "characterising single fingers at tt"
set finger_op [spice fingers $deck]

# Size M6 so that its source-gate voltage equals that of the mirror
# A mismatch here moves n1 away from the mirror's diode node and shows as
# systematic offset, so the finger count of M6 is the one whose current per
# finger gives the mirror's gate voltage.
puts "sizing M6 against the stage 1 mirror"
set target [dict get $finger_op vgs_mirror]
set deck [header tt 27]
append deck "\nvg g 0 [expr {1.8 - $target}]\nvs s 0 1.8\nvd d 0 0.6\nx6 d g s s sky130_fd_pr__pfet_01v8 w=$finger l=0.5 nf=1\n.control\nop\nlet id6 = -i(vd)\nprint id6\n.endc\n.end"
set per_finger [dict get [spice m6 $deck] id6]
set matched6 [expr {max(1, round($i6 / abs($per_finger)))}]

# Widen M6 past the matched count
# Six fingers against the four that match the mirror raise gm6 and with it
# A2. n1 then sits about 44 mV above the mirror's diode node, a systematic
# offset of about 0.3 mV after the gain of stage 1.
set nf6 6
puts [format "M6 matches the mirror with %d fingers and is drawn with %d" $matched6 $nf6]

# Finger counts
set nf [dict create \
    mb1 [expr {round($ibias / $nfet_finger)}] mb2 [expr {round($ibias / $nfet_finger)}] \
    m5 [expr {round($tail1 / $nfet_finger)}] ms [expr {round($sink / $nfet_finger)}] \
    mb3 [expr {round($ibias / $pfet_finger)}] m10 [expr {round($stage3 / $pfet_finger)}] \
    mf5 [expr {round($fbtail / $pfet_finger)}] \
    m1 $nf_pair1 m2 $nf_pair1 m3 $nf_mirror1 m4 $nf_mirror1 m6 $nf6 m7 1 m8 $ratio_a3 m9 1 \
    mf1 $nf_fbpair mf2 $nf_fbpair mf3 1 mf4 1 mo1 $ratio_fc mo2 $ratio_out \
    mo3 $ratio_fc mo4 $ratio_out]

# Size Cc for the GBW floor at the slow, hot corner
# gm1/Cc reads about 3 percent above the simulated crossing there, and the
# extracted layout loses another 3 percent, so a floor of 5.9 MHz leaves
# about 10 percent over the 5 MHz limit.
puts "sizing Cc from gm1 at ss, 125 C"
set deck [header ss 125]
append deck "\ni1 0 g [expr {$tail1 / 2}]\nx1 g g 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6\n.control\nop\nlet gm1 = @m.x1.msky130_fd_pr__nfet_01v8\[gm\]\nprint gm1\n.endc\n.end"
set gm1_slow [dict get [spice slow $deck] gm1]
set cc_slow [expr {$gm1_slow / (2 * acos(-1) * $gbw_floor)}]
set side [expr {sqrt($cc_slow / 1.115 / $mim_density) - $mim_shrink}]
set side [expr {round($side * 2) / 2.0}]

# Print the sizing
puts "\nsizing"
puts [format "%-6s %4s" device nf]
foreach device [lsort [dict keys $nf]] {
    puts [format "%-6s %4d" $device [dict get $nf $device]]
}
puts [format "Cc side %.1f um (%.3f pF nominal)" $side [expr {$mim_density * ($side + $mim_shrink) ** 2 * 1e12}]]
foreach {kind model length type} $kinds {
    puts [format "%-7s gm/ID %5.1f /V  |VGS| %.3f V" $kind [dict get $finger_op gmid_$kind] [dict get $finger_op vgs_$kind]]
}

# Compare with the hand-written netlist
set mismatch 0
set netlist [open [file join $here ota.spice]]
foreach line [split [read $netlist] \n] {
    if {[regexp {^x(m\w+)\s.*\snf=(\d+)} $line -> device count] && [dict exists $nf $device]} {
        if {$count != [dict get $nf $device]} {
            puts "ota.spice has nf=$count on $device, this sizing gives [dict get $nf $device]"
            incr mismatch
        }
    }
}
close $netlist

# Operating point of the written OTA in a follower at tt
puts "\noperating point of ota.spice at tt"
set devices {m1 nfet_01v8 m2 nfet_01v8 m4 pfet_01v8 m6 pfet_01v8 m7 nfet_01v8 ms nfet_01v8 m8 nfet_01v8 m9 nfet_01v8 m10 pfet_01v8
             mf2 pfet_01v8_lvt mf3 nfet_01v8 mf4 nfet_01v8 mo2 nfet_01v8 mo4 pfet_01v8_lvt mf5 pfet_01v8 m5 nfet_01v8}
set deck [header tt 27]
append deck "\n.include [file join $here ota.spice]\n.include [file join $here ota_cc.spice]"
append deck "\nvdd vdd 0 1.8\nib vdd ibias 5u\nvin inp 0 0.9\nxdut vdd 0 inp out out ibias ota\n.control\nop"
foreach {device model} $devices {
    foreach quantity {gm gds id} {
        append deck "\nlet ${quantity}_$device = abs(@m.xdut.x$device.msky130_fd_pr__$model\[$quantity\])\nprint ${quantity}_$device"
    }
}
append deck "\n.endc\n.end"
set op [spice follower $deck]
proc op {name} {
    global op
    return [dict get $op $name]
}

# Paper's predictions (reference paper, section 3)
# The feedback stage reaches out through mirrors of ratio B, so gf is B
# times the pair's gm and Rf is the output node's resistance.
set cc [expr {$mim_density * ($side + $mim_shrink) ** 2}]
set gm1 [op gm_m2]
set r1 [expr {1 / ([op gds_m2] + [op gds_m4])}]
set gm2 [op gm_m6]
set r2 [expr {1 / ([op gm_m7] + [op gds_m7] + [op gds_m6] + [op gds_ms])}]
set gm3 [op gm_m8]
set r3 [expr {1 / ([op gm_m9] + [op gds_m9] + [op gds_m8] + [op gds_m10])}]
set mirror [expr {[op id_mo2] / [op id_mf3]}]
set gf [expr {$mirror * [op gm_mf2]}]
set rf [expr {1 / ([op gds_mo2] + [op gds_mo4])}]
set a3 [expr {$gm3 * $r3}]
set twopi [expr {2 * acos(-1)}]

set a0 [expr {$gm1 * $r1 * $gm2 * $r2 * $gm3 * $r3 * $gf * $rf}]
set a0_exact [expr {$gm1 * $r1 * $gm2 * $r2 * (1 + $a3) * $gf * $rf}]
set gbw [expr {$gm1 / $cc / $twopi}]
set p2 [expr {$gm2 * $gm3 * $gf * $r2 * $r3 / $load / $twopi}]
set p2_exact [expr {$gm2 * $r2 * (1 + $a3) * $gf / $load / $twopi}]
set zero [expr {$gm2 * $gm3 * $gf * $r2 * $r3 / $cc / $twopi}]
set i5 [op id_m5]
set slew_paper [expr {$i5 / $cc}]
set slew_out [expr {$mirror * [op id_mf5] / ($load + $cc)}]
set slew [expr {min($slew_paper, $slew_out)}]

puts "\npredictions at tt, 27 C, 1.8 V, CL = 100 pF"
puts [format "%-28s %10.1f dB (exact form %.1f dB)" "A0" [expr {20 * log10($a0)}] [expr {20 * log10($a0_exact)}]]
puts [format "%-28s %10.2f MHz" "GBW = gm1/Cc" [expr {$gbw / 1e6}]]
puts [format "%-28s %10.2f MHz (exact form %.2f MHz)" "P2" [expr {$p2 / 1e6}] [expr {$p2_exact / 1e6}]]
puts [format "%-28s %10.1f MHz" "Z" [expr {$zero / 1e6}]]
puts [format "%-28s %10.2f V/us" "slew, I5/Cc (paper)" [expr {$slew_paper / 1e6}]]
puts [format "%-28s %10.2f V/us" "slew, B*I_Mf5/(CL+Cc)" [expr {$slew_out / 1e6}]]
puts [format "%-28s %10.2f V/us" "slew prediction" [expr {$slew / 1e6}]]
puts [format "%-28s %10.2f, A3 %.2f, B %.2f, gf %.3f mS" "stage gains A2" [expr {$gm2 * $r2}] $a3 $mirror [expr {$gf * 1e3}]]
exit [expr {$mismatch ? 1 : 0}]
