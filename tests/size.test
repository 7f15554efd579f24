# Sizing of the OTA
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root/lib
package require ravgm
set cases $root/tests/cases
set scratch $root/build/tests/size
file delete -force $scratch
file mkdir $scratch

set spec [ravgm::size::spec $root/designs/ota/spec.tcl]
set base [ravgm::nodal::values $cases/size_ops.tcl]

# Judge the DC rules of the small case, with changes to its devices
# A change is a point, a device, a key and a value.
proc dcRules {changes {gains {}} {offset {}}} {
    set ops [dict get $::base ops]
    foreach {point device key value} $changes {
        if {$device eq "supply"} {
            dict set ops $point supply $value
        } else {
            dict set ops $point devices $device $key $value
        }
    }
    set gains [dict merge [dict get $::base gains] $gains]
    set offset [dict merge [dict get $::base offset] $offset]
    return [ravgm::size::dc sky130 $::spec $ops $gains $offset]
}

# Find the verdict of a rule, at a point where one is given
proc rule {verdicts name {point ""}} {
    foreach verdict $verdicts {
        if {[dict get $verdict rule] eq $name && ($point eq "" || [dict get $verdict point] eq $point)} {
            return [list [dict get $verdict verdict] [dict get $verdict point] [dict get $verdict figure]]
        }
    }
    error "no verdict of $name"
}

# Run bin/ravgm and return its exit code and output
proc ravgm {args} {
    set code [catch {exec [info nameofexecutable] $::root/bin/ravgm {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

# Write a text file into the scratch folder
proc scratchFile {name text} {
    set path $::scratch/$name
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Make a verdict of the given kind with a value against a bound
proc verdict {rule point kind value sense bound {load ""}} {
    ravgm::size::Judge $rule $point $kind $value $sense $bound "$value" "$bound" $load
}

puts "size: DC rules of the small case"

test size-1.1 {every DC rule of the small case passes} -body {
    lsort -unique [lmap verdict [dcRules {}] {dict get $verdict verdict}]
} -result pass

test size-1.2 {a headroom 0.1 mV short of VDSsat + 50 mV fails, 0.1 mV over passes} -body {
    list [rule [dcRules {tt m5 vds 0.1199}] headroom tt] [lindex [rule [dcRules {tt m5 vds 0.1201}] headroom tt] 0]
} -result {{fail tt {m5 is 0 mV short of VDSsat + 50 mV}} pass}

test size-1.3 {each point names its device with the least headroom, in both orders of two devices} -body {
    set first [rule [dcRules {tt m5 vds 0.125 tt mf5 vds 0.216}] headroom tt]
    set second [rule [dcRules {tt m5 vds 0.126 tt mf5 vds 0.215}] headroom tt]
    list [lindex $first 2] [lindex $second 2]
} -result {{m5 keeps 5 mV over VDSsat + 50 mV} {mf5 keeps 5 mV over VDSsat + 50 mV}}

test size-1.4 {n2 against Ms is judged at both ff, 125 C points, each just past its limit} -body {
    set first [dcRules {ff_hot_high ms vds 0.1299 ff_125C_1.62V ms vds 0.1301}]
    set second [dcRules {ff_hot_high ms vds 0.1301 ff_125C_1.62V ms vds 0.1299}]
    list [lindex [rule $first n2_low ff_hot_high] 0] [lindex [rule $first n2_low ff_125C_1.62V] 0] \
        [lindex [rule $second n2_low ff_hot_high] 0] [lindex [rule $second n2_low ff_125C_1.62V] 0]
} -result {fail pass pass fail}

test size-1.5 {n2 against Mf5 looks at ss, -40 C, low supply only} -body {
    set short [rule [dcRules {ss_cold_low mf5 vds 0.2199}] n2_high]
    set other [dcRules {ss_-40C_1.98V mf5 vds 0.2199}]
    list [lrange $short 0 1] [rule $other n2_high] [lindex [rule $other headroom ss_-40C_1.98V] 0]
} -result {{fail ss_cold_low} {pass ss_cold_low {n2 at 710 mV: mf5 keeps 20 mV over VDSsat + 50 mV}} fail}

test size-1.6 {supply current just past 300 uA fails at its point, in both orders} -body {
    set first [dcRules {tt supply - 300.1e-6 ff_hot_high supply - 299.9e-6}]
    set second [dcRules {tt supply - 299.9e-6 ff_hot_high supply - 300.1e-6}]
    list [lindex [rule $first supply_current tt] 0] [lindex [rule $first supply_current ff_hot_high] 0] \
        [lindex [rule $second supply_current tt] 0] [lindex [rule $second supply_current ff_hot_high] 0]
} -result {fail pass pass fail}

test size-1.7 {DC gain just under 90 dB fails and says by how much and where the conductance comes from} -body {
    set short [rule [dcRules {} {a0_db 89.9}] dc_gain]
    list [lindex $short 0] [string match "*short by 0.1 dB; M2 gives 90 percent * Mo2 60 percent*" [lindex $short 2]] \
        [lindex [rule [dcRules {} {a0_db 90.1}] dc_gain] 0]
} -result {fail 1 pass}

test size-1.8 {an offset just past 5 mV fails} -body {
    list [lindex [rule [dcRules {} {} {three_sigma 5.01e-3}] offset_3sigma] 0] \
        [lindex [rule [dcRules {} {} {three_sigma 4.99e-3}] offset_3sigma] 0]
} -result {fail pass}

test size-1.9 {a device without VDSsat stops the rules} -body {
    set ops [dict get $base ops]
    dict unset ops tt devices m5 vdsat
    ravgm::size::dc sky130 $spec $ops [dict get $base gains] [dict get $base offset]
} -returnCodes error -match glob -result {*vdsat*}

test size-1.10 {gains without A0 stop the rules} -body {
    ravgm::size::dc sky130 $spec [dict get $base ops] [dict remove [dict get $base gains] a0_db] [dict get $base offset]
} -returnCodes error -match glob -result {*a0_db*}

test size-1.11 {a point with no operating point fails the rules that need it, never passes them} -body {
    set ops [dict remove [dict get $base ops] ss_cold_low]
    set verdicts [ravgm::size::dc sky130 $spec $ops {} {}]
    list [rule $verdicts n2_high] [lindex [rule $verdicts dc_gain] 0] [lindex [rule $verdicts offset_3sigma] 0]
} -result {{fail {ss, -40 C} {no operating point at ss, -40 C}} fail fail}

puts "size: window of Cc"

test size-2.1 {a window open by 9.9 percent fails, by 10.1 percent passes} -body {
    list [dict get [ravgm::size::overlap {least 1e-12 greatest 1.099e-12 overlap 0.099} 0.1] verdict] \
        [dict get [ravgm::size::overlap {least 1e-12 greatest 1.101e-12 overlap 0.101} 0.1] verdict]
} -result {fail pass}

test size-2.2 {a closed window names the side that has no Cc} -body {
    list [dict get [ravgm::size::overlap {least {} greatest 1e-12 overlap {}} 0.1] figure] \
        [dict get [ravgm::size::overlap {least 1e-12 greatest {} overlap {}} 0.1] figure]
} -result {{no Cc meets the phase margin at ff_cold_high} {no Cc meets GBW at ss_hot_low}}

test size-2.5 {Cc is rounded inside a window 10.1 percent wide at both of its edges} -body {
    set window {least 1.0005e-12 greatest 1.10151e-12 overlap 0.101}
    set top [ravgm::size::place $window 2e-12]
    set bottom [ravgm::size::place [dict replace $window greatest {}] 2e-12]
    list [format %.4g $top] [format %.4g $bottom] \
        [expr {$top >= 1.0005e-12 && $top <= 1.10151e-12}] [expr {$bottom >= 1.0005e-12}]
} -result {1.101e-12 1.001e-12 1 1}

test size-2.6 {Cc on the femtofarad grid stays where it is, and a window narrower than a femtofarad keeps its top} -body {
    list [format %.6g [ravgm::size::Round 1.626e-12 up]] [format %.6g [ravgm::size::Round 1.626e-12 down]] \
        [ravgm::size::place {least 1.6261e-12 greatest 1.6265e-12 overlap 0.0002} 2e-12] \
        [format %.4g [ravgm::size::place {least {} greatest {} overlap {}} 2e-12]]
} -result {1.626e-12 1.626e-12 1.6265e-12 2e-12}

test size-2.7 {a window just past its limit keeps its Cc inside and fails the window rule} -body {
    set window {least 1e-12 greatest 1.0995e-12 overlap 0.0995}
    set cc [ravgm::size::place $window 2e-12]
    list [format %.4g $cc] [dict get [ravgm::size::overlap $window 0.1] verdict]
} -result {1.099e-12 fail}

test size-2.3 {the window's ends on the macromodel sit on the phase margin and GBW limits} -body {
    set values [ravgm::nodal::values $cases/macro_ota.tcl]
    set faster $spec
    dict set faster row gbw min 8e6
    set window [ravgm::size::window $faster [list $values 1.0] [list $values 1.0]]
    set least [dict get $window least]
    set greatest [dict get $window greatest]
    set pm [lmap cc [list $least [expr {0.995 * $least}]] {
        dict set values cc $cc
        expr {[dict get [ravgm::nodal::analyse $values] pm_deg] >= 60}
    }]
    set gbw [lmap cc [list $greatest [expr {1.005 * $greatest}]] {
        dict set values cc $cc
        expr {[dict get [ravgm::nodal::analyse $values] gbw_mhz] >= 8.8}
    }]
    list $pm $gbw
} -result {{1 0} {1 0}}

test size-2.4 {the window's top is the cc row at the slow corner's capacitor corner} -body {
    set values [ravgm::nodal::values $cases/macro_ota.tcl]
    set window [ravgm::size::window $spec [list $values 1.0] [list $values 1.25]]
    expr {abs([dict get $window greatest] * 1.25 / 2e-12 - 1) < 1e-9}
} -result 1

puts "size: operating point of the signed-off netlist at tt"

set kit sky130
set points [ravgm::size::points $kit $spec]
ravgm::size::tables $kit $spec $points
set hand [ravgm::size::netlist $kit $root/designs/ota/sky130/ota.spice]
set op [ravgm::size::operate $kit [lindex $points 0] $hand $spec]
set plan [ravgm::size::Plan $spec $kit]
set model [ravgm::size::values $kit $op 1.585e-12 100e-12 $plan]

test size-3.1 {M1's values are those of a lookup at its current density, worked by hand} -body {
    set row [dict get $op devices m1]
    set id [dict get $row id]
    set table [ravgm::table sky130 nfet_01v8 tt]
    set point [ravgm::lookup $table all l 2 id_w [expr {$id / 40.0 * 1e6}] vds [dict get $row vds] vsb [dict get $row vsb]]
    set gm [expr {[dict get $point gm_id] * $id}]
    set gds [expr {$gm / [dict get $point gm_gds]}]
    set cgs [expr {[dict get $point cgs_w] * 40 * 1e-15}]
    set entry [dict get $model devices m1]
    lmap {ours theirs} [list $gm [dict get $entry gm] $gds [dict get $entry gds] $cgs [dict get $entry cgs]] {
        expr {abs($ours / $theirs - 1) < 1e-9}
    }
} -result {1 1 1}

test size-3.2 {the pair's current is half that of M5, and M5 copies Mb1 by its finger count} -body {
    set m5 [dict get $op devices m5 id]
    list [expr {abs([dict get $op devices m1 id] / ($m5 / 2) - 1) < 1e-9}] \
        [expr {abs($m5 / 7.5e-6 - 1) < 0.05}]
} -result {1 1}

test size-3.3 {the offset estimate is worked by hand from AVT} -body {
    set offset [ravgm::size::offset sky130 $op]
    set n [ravgm::mismatch::avt sky130 nfet_01v8]
    set p [ravgm::mismatch::avt sky130 pfet_01v8]
    set m1 [dict get $model devices m1]
    set m3 [dict get $model devices m3]
    set ratio [expr {[dict get $m3 gm] / [dict get $m1 gm]}]
    set sigma [expr {sqrt(2 * (($n / sqrt(40 * 2)) ** 2 + ($ratio * $p / sqrt(10 * 2)) ** 2))}]
    expr {abs([dict get $offset sigma] / $sigma - 1) < 1e-6}
} -result 1

test size-3.4 {the offset estimate lies within a factor of 1.4 of the offset bench's sigma} -body {
    set channel [open $cases/offset_bench_sky130.txt]
    set text [read $channel]
    close $channel
    if {![regexp {\(sigma ([0-9.]+)\)} $text -> bench]} {
        error "no sigma in the offset bench's output"
    }
    set ratio [expr {1e3 * [dict get [ravgm::size::offset sky130 $op] sigma] / $bench}]
    puts [format "size: offset sigma predicted over the bench's %.3f" $ratio]
    expr {$ratio > 1 / 1.4 && $ratio < 1.4}
} -result 1

puts "size: the sizer's figures of the signed-off schematic against its benches"

# Read the benches' figures of one point
# The crossings name the sign-off corner of their process with their own
# temperature and supply.
proc bench {point} {
    set channel [open $::cases/bench_sky130_schematic.txt]
    set text [read $channel]
    close $channel
    set corner [dict get {tt tt ss ss_hot_low ff ff_cold_high} [dict get $point process]]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(op|ac) (\w+)( temp=(\S+) vdd=(\S+))?( cload=100p)?: (.*)$} $line -> bench name - temp vdd - figures]} continue
        if {$name ne $corner} continue
        if {$temp ne "" && ($temp != [dict get $point temp] || $vdd != [dict get $point vdd])} continue
        if {$temp eq "" && ![dict get $point signoff]} continue
        foreach pair [split $figures ,] {
            lassign [split [string trim $pair] =] key value
            dict set found $key $value
        }
    }
    return $found
}

test size-6.1 {supply and headroom from the tables agree with the op bench at every corner and crossing} -body {
    set plan [dict merge [ravgm::size::Plan $spec $kit] {wiring {} coupling {}}]
    set misses {}
    set count 0
    foreach point $points {
        if {[dict get $point name] in {sf fs}} continue
        set figures [bench $point]
        if {![dict exists $figures idd_ua]} {
            error "no op bench figures of [dict get $point name]"
        }
        set op [ravgm::size::operate $kit $point $hand $spec]
        set nodes [dict get $op nodes]
        set ours [dict create idd_ua [expr {1e6 * [dict get $op supply]}] \
            fb_tail_mv [expr {1e3 * ([dict get $nodes vdd] - [dict get $nodes ftail])}] \
            tail1_mv [expr {1e3 * [dict get $nodes tail]}] \
            pair1_mv [expr {1e3 * (min([dict get $nodes d1], [dict get $nodes n1]) - [dict get $nodes tail])}] \
            fb_pair_mv [expr {1e3 * ([dict get $nodes ftail] - max([dict get $nodes fa], [dict get $nodes fb]))}]]
        foreach {key band} {idd_ua 0.03 fb_tail_mv 20 tail1_mv 15 pair1_mv 15 fb_pair_mv 20} {
            incr count
            set value [dict get $ours $key]
            set other [dict get $figures $key]
            set off [expr {$key eq "idd_ua" ? abs($value / $other - 1) : abs($value - $other)}]
            if {$off > $band} {
                lappend misses "$key at [dict get $point name]: [format %.1f $value] against $other"
            }
        }
    }
    list $count $misses
} -result {45 {}}

test size-6.2 {stage gains, DC gain and margins agree with the op and ac benches at three corners} -body {
    set plan [dict merge [ravgm::size::Plan $spec $kit] {wiring {} coupling {}}]
    set misses {}
    foreach name {tt ss_hot_low ff_cold_high} {
        set point [ravgm::size::Point $points $name]
        set figures [bench $point]
        set op [ravgm::size::operate $kit $point $hand $spec]
        set values [ravgm::size::values $kit $op [expr {1.585e-12 * [dict get $point cap]}] 100e-12 $plan]
        set gains [ravgm::size::gains $values]
        set nodal [ravgm::nodal::analyse $values]
        foreach {key value band kind} [list stage2_gain [dict get $gains a2] 0.05 ratio \
            stage3_gain [dict get $gains a3] 0.05 ratio gain_db [dict get $gains a0_db] 1.5 difference \
            gbw_mhz [dict get $nodal gbw_mhz] 0.05 ratio pm_deg [dict get $nodal pm_deg] 2 difference \
            gm_db [dict get $nodal gm_db] 1 difference] {
            set other [dict get $figures $key]
            set off [expr {$kind eq "ratio" ? abs($value / $other - 1) : abs($value - $other)}]
            if {$off > $band} {
                lappend misses "$key at $name: [format %.3g $value] against $other"
            }
        }
    }
    set misses
} -result {}

test size-7.1 {a candidate with no operating point at any point fails that rule everywhere and cannot be written} -body {
    set choice {tail 3 stage3 13 fb_tail 8 sink 4000 ratio_a3 5 pair_l 2 load_l 2 pair_gm_id 22 load_gm_id 10 out_l 1 gain_target 3.5 m6 1}
    set entry [ravgm::size::Try $kit $spec $choice $points ""]
    set verdicts [dict get $entry result verdicts]
    set failing {}
    foreach verdict $verdicts {
        if {[dict get $verdict rule] eq "operating_point" && [dict get $verdict verdict] eq "fail"} {
            lappend failing [dict get $verdict point]
        }
    }
    list [llength $failing] [llength $points] [dict get $entry supply] [lindex [dict get $entry key] 0]
} -result {11 11 Inf 1}

puts "size: ranking of the candidates"

# Make a tried candidate whose result holds the given verdicts
proc candidate {name supply verdicts} {
    set result [dict create stage stability verdicts $verdicts]
    return [dict create choice $name supply $supply result $result key [ravgm::size::Key $result]]
}

test size-8.1 {the shortfall is the distance from the bound as a share of it, worked by hand} -body {
    list [format %.5f [ravgm::size::Shortfall [verdict robust_pm tt stability 56.2 min 60]]] \
        [format %.5f [ravgm::size::Shortfall [verdict supply_current tt spec 310e-6 max 300e-6]]] \
        [ravgm::size::Shortfall [verdict crossings tt stability 3 equal 1]] \
        [ravgm::size::Shortfall [verdict local_loop tt stability 2 max 0]] \
        [ravgm::size::Shortfall [verdict robust_pm tt stability "" min 60]] \
        [ravgm::size::Shortfall [verdict robust_pm tt stability 61 min 60]]
} -result {0.06333 0.03333 2.0 2.0 10.0 0.0}

test size-8.2 {of two candidates the lesser shortfall ranks first, in both orders} -body {
    set near [candidate near 280e-6 [list [verdict robust_pm tt stability 59 min 60] [verdict robust_damping tt stability 0.39 min 0.4]]]
    set far [candidate far 280e-6 [list [verdict robust_pm tt stability 50 min 60]]]
    list [dict get [ravgm::size::Best [list $near $far]] choice] [dict get [ravgm::size::Best [list $far $near]] choice]
} -result {near near}

test size-8.3 {a cheaper candidate with the larger shortfall is not the one kept, in both orders} -body {
    set cheap [candidate cheap 240e-6 [list [verdict robust_damping ss_hot_low stability 0.03 min 0.4]]]
    set dear [candidate dear 295e-6 [list [verdict robust_damping ss_hot_low stability 0.3 min 0.4]]]
    list [dict get [ravgm::size::Best [list $cheap $dear]] choice] [dict get [ravgm::size::Best [list $dear $cheap]] choice]
} -result {dear dear}

test size-8.4 {a candidate that may be written ranks above one with a smaller shortfall that misses a binding row} -body {
    set written [candidate written 280e-6 [list [verdict robust_pm tt stability 40 min 60]]]
    set missing [candidate missing 280e-6 [list [verdict supply_current ff_hot_high spec 300.3e-6 max 300e-6]]]
    list [dict get [ravgm::size::Best [list $written $missing]] choice] [dict get [ravgm::size::Best [list $missing $written]] choice]
} -result {written written}

test size-8.5 {equal keys keep the first candidate, and the stretch shortfall breaks a tie} -body {
    set plain [list [verdict robust_pm tt stability 59 min 60]]
    set one [candidate one 280e-6 $plain]
    set two [candidate two 250e-6 $plain]
    set slow [candidate slow 250e-6 [concat $plain [list [verdict slew_fall tt stretch 1.9e6 min 2e6]]]]
    list [dict get [ravgm::size::Best [list $one $two]] choice] [dict get [ravgm::size::Best [list $two $one]] choice] \
        [dict get [ravgm::size::Best [list $slow $one]] choice]
} -result {one two one}

puts "size: what is written"

# Save a small result with the given verdicts into a folder of its own
proc saved {name verdicts} {
    set out $::scratch/$name
    file delete -force $out
    file mkdir $out
    scratchFile $name/sizing.tcl "older sizing\n"
    set choice {tail 3 stage3 13 fb_tail 9 sink 12 ratio_a3 5 pair_l 1 load_l 2 pair_gm_id 22 load_gm_id 14 out_l 0.5 m6 5}
    set result [dict create sizes {} ops {} figures {} verdicts $verdicts cc 1.5e-12 choice $choice stage stability]
    ravgm::size::save sky130 $::spec $result "ravgm size --kit sky130" $out
    return $out
}

test size-9.1 {a candidate that fails only a robustness rule is written with its verdict} -body {
    set out [saved robust [list [verdict supply_current tt spec 280e-6 max 300e-6] [verdict robust_pm tt stability 56.2 min 60]]]
    set written [ravgm::size::choice $out/sizing.tcl]
    list [dict get $written verdict] [llength [dict get $written verdicts]] \
        [dict get [lindex [dict get $written verdicts] 1] verdict] [file exists $out/sizing.md]
} -result {refused 2 fail 1}

test size-9.2 {a candidate that misses a binding row or a DC rule is not written, and an older sizing is removed} -body {
    set row [saved row [list [verdict supply_current tt spec 300.1e-6 max 300e-6]]]
    set rule [saved rule [list [verdict headroom ss_cold_low dc 0.15 min 0.16]]]
    list [file exists $row/sizing.tcl] [file exists $row/sizing.md] [file exists $rule/sizing.tcl]
} -result {0 1 0}

test size-9.3 {a sizing that meets every rule is written as accepted} -body {
    set out [saved clean [list [verdict robust_pm tt stability 61 min 60]]]
    dict get [ravgm::size::choice $out/sizing.tcl] verdict
} -result accepted

puts "size: judging a committed choice again"

set committed [list [verdict robust_pm tt stability 56.2 min 60 1e-10] [verdict robust_pm tt stability 58 min 60 5e-11] \
    [verdict robust_gm ss_hot_low stability 7 min 6 1e-10] [verdict supply_current tt spec 280e-6 max 300e-6]]

test size-10.1 {the committed verdict judged again is neither new nor worse} -body {
    ravgm::size::compare $committed $committed
} -result {}

test size-10.2 {a verdict worse at one point fails, a better one does not} -body {
    set worse [lreplace $committed 1 1 [verdict robust_pm tt stability 57.9 min 60 5e-11]]
    set better [lreplace $committed 1 1 [verdict robust_pm tt stability 58.5 min 60 5e-11]]
    list [ravgm::size::compare $committed $worse] [ravgm::size::compare $committed $better]
} -result {{{worse: robust_pm at tt at 50 pF: 57.9, limit 60, where the file has 58}} {}}

test size-10.3 {a rule newly failing fails, at a passing point and at a point the file has no verdict of} -body {
    set new [lreplace $committed 2 2 [verdict robust_gm ss_hot_low stability 5.9 min 6 1e-10]]
    lappend new [verdict robust_gm ff_cold_high stability 5 min 6 1e-10]
    ravgm::size::compare $committed $new
} -result {{new: robust_gm at ss_hot_low at 100 pF fails: 5.9, limit 6} {new: robust_gm at ff_cold_high at 100 pF fails: 5, limit 6}}

test size-10.4 {a missing sizing file stops the choice with its name and writes nothing} -body {
    set out $scratch/nochoice
    lassign [ravgm size --kit sky130 --spec $root/designs/ota/spec.tcl --choice $scratch/none.tcl --out $out] code output
    list $code [string match "*no sizing file $scratch/none.tcl*" $output] [file exists $out]
} -result {1 1 0}

test size-10.5 {garbled sizing files stop the reader} -body {
    set choice {choice {tail 3 stage3 13 fb_tail 9 sink 12 ratio_a3 5 pair_l 1 load_l 2 pair_gm_id 22 load_gm_id 14 out_l 0.5 m6 5}}
    set cases [list "kit sky130 \{" "kit sky130" [string map {{fb_tail 9} {fb_tail nine}} $choice] \
        "$choice\ncc 1.6pF" "$choice\nverdicts {{rule robust_pm point tt}}" \
        "$choice\nverdicts {{rule robust_pm point tt load {} kind stability verdict maybe value 56 sense min bound 60}}" \
        "$choice\nverdicts {{rule robust_pm point tt load {} kind stability verdict fail value 56deg sense min bound 60}}"]
    set k 0
    lmap text $cases {
        set path [scratchFile garbled[incr k].tcl $text]
        catch {ravgm::size::choice $path} message
        string map [list $path FILE] $message
    }
} -result {{sizing file FILE is not a list of names and values} {sizing file FILE has no choice} {sizing file FILE: the choice has no number fb_tail} {sizing file FILE: cc is '1.6pF', not a capacitance} {sizing file FILE: a verdict has no load: rule robust_pm point tt} {sizing file FILE: the verdict of robust_pm at tt is garbled: rule robust_pm point tt load {} kind stability verdict maybe value 56 sense min bound 60} {sizing file FILE: the verdict of robust_pm at tt has value '56deg', not a number}}

test size-10.6 {a sizing file whose devices are not those of its choice stops the choice} -body {
    set choice {tail 3 stage3 13 fb_tail 9 sink 12 ratio_a3 5 pair_l 1 load_l 2 pair_gm_id 22 load_gm_id 14 out_l 0.5 m6 5}
    set sizes [ravgm::size::design $kit $spec $choice]
    set devices [dict set sizes m6 nf 6]
    ravgm::size::Same FILE $devices [ravgm::size::design $kit $spec $choice]
} -returnCodes error -result {sizing file FILE: device m6 has nf 6 where its choice gives 5}

puts "size: robustness at both loads"

test size-10.7 {a verdict of the file that is not judged again fails, and an extra passing verdict does not} -body {
    set fewer [lreplace $committed 1 1]
    set more [concat $committed [list [verdict robust_gm ff_cold_high stability 7 min 6 1e-10]]]
    list [ravgm::size::compare $committed $fewer] [ravgm::size::compare $committed $more]
} -result {{{missing: robust_pm at tt at 50 pF was not judged, where the file has 58}} {}}

test size-11.1 {a robustness case that passes at 100 pF and fails at 50 pF fails only at 50 pF} -body {
    set nominal {crossings 1 routh {verdict stable changes 0 zero_row {}} rhp_poles {}}
    set robust [dict create 1e-10 {case {pm_deg 62 gm_db 7.5 crossings 1 damping 0.45}} \
        5e-11 {case {pm_deg 61 gm_db 5.9 crossings 1 damping 0.45}}]
    lassign [ravgm::size::Rules $spec tt $nominal $robust] worst verdicts
    lmap verdict $verdicts {
        if {[dict get $verdict rule] ne "robust_gm"} continue
        list [dict get $verdict load] [dict get $verdict verdict]
    }
} -result {{1e-10 pass} {5e-11 fail}}

test size-11.2 {the loads come from the spec file} -body {
    set other $spec
    dict set other fixed load 220e-12
    dict set other fixed loads {75e-12 1e-9}
    list [ravgm::size::Loads $spec] [ravgm::size::Loads $other]
} -result {{load 1e-10 range {5e-11 1e-09} robust {1e-10 5e-11}} {load 2.2e-10 range {7.5e-11 1e-09} robust {2.2e-10 7.5e-11}}}

test size-11.3 {the robustness rules take the spec's phase and gain margin limits, just past each} -body {
    set nominal {crossings 1 routh {verdict stable changes 0 zero_row {}} rhp_poles {}}
    set other $spec
    dict set other row phase_margin min 65
    dict set other row gain_margin min 8
    set robust [dict create 1e-10 {case {pm_deg 64.9 gm_db 8.1 crossings 1 damping 0.45}}]
    lassign [ravgm::size::Rules $other tt $nominal $robust] worst verdicts
    lmap verdict $verdicts {
        if {![string match robust_* [dict get $verdict rule]]} continue
        dict get $verdict verdict
    }
} -result {fail pass pass pass}

test size-11.4 {the report of a choice names the spec file's loads and no others} -body {
    set channel [open $root/designs/ota/spec.tcl]
    set text [read $channel]
    close $channel
    set text [string map {{fixed load 100e-12} {fixed load 220e-12} {fixed loads {50e-12 1e-9}} {fixed loads {75e-12 1e-9}}} $text]
    set path [scratchFile spec_loads.tcl $text]
    set choice [scratchFile choice_loads.tcl "choice {tail 3 stage3 13 fb_tail 9 sink 12 ratio_a3 5 pair_l 1 load_l 2 pair_gm_id 22 load_gm_id 14 out_l 0.5 m6 5}\n"]
    set out $scratch/loads
    lassign [ravgm size --kit sky130 --spec $path --choice $choice --out $out] code output
    set channel [open $out/sizing.md]
    set report [read $channel]
    close $channel
    list $code [regexp {At 220 pF, with each corner} $report] [regexp {\| tt \| 75 pF \|} $report] \
        [regexp {at 75 pF, [0-9.]+ deg at 1 nF} $report] [regexp {100 pF|50 pF} $report]
} -result {3 1 1 1 0}

puts "size: stops that write nothing"

test size-4.1 {nokit stops with a clear message and writes nothing} -body {
    set out $scratch/nokit
    lassign [ravgm size --kit nokit --spec $root/designs/ota/spec.tcl --out $out] code output
    list $code [string match "*unknown kit 'nokit'*" $output] [file exists $out]
} -result {1 1 0}

test size-4.2 {a spec file without the gbw row stops with a clear message and writes nothing} -body {
    set channel [open $root/designs/ota/spec.tcl]
    set text [read $channel]
    close $channel
    regsub -line {^row gbw .*$} $text {} text
    set path $scratch/nogbw.tcl
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set out $scratch/nogbw
    lassign [ravgm size --kit sky130 --spec $path --out $out] code output
    list $code [string match "*has no row 'gbw'*" $output] [file exists $out]
} -result {1 1 0}

test size-4.3 {a missing table stops with its name and writes nothing} -body {
    set tables $scratch/gmid
    file mkdir $tables
    file copy $root/data/gmid/sky130 $tables/sky130
    file delete $tables/sky130/pfet_01v8_lvt_ss_cold_low.tsv
    set out $scratch/notable
    lassign [ravgm size --kit sky130 --spec $root/designs/ota/spec.tcl --tables $tables --out $out] code output
    list $code [string match "*no table of pfet_01v8_lvt at corner ss_cold_low*" $output] [file exists $out]
} -result {1 1 0}

test size-4.4 {a netlist device of a model the kit does not hold stops the reader} -body {
    set path $scratch/other.spice
    set channel [open $path w]
    puts $channel "xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1"
    close $channel
    ravgm::size::netlist sky130 $path
} -returnCodes error -match glob -result {*nfet_g5v0d10v5, which kit sky130 does not hold*}

test size-4.5 {a netlist device whose fingers are not the kit's finger width stops the reader} -body {
    set path $scratch/wide.spice
    set channel [open $path w]
    puts $channel "xm1 d g s b sky130_fd_pr__nfet_01v8 w=41 l=2 nf=8"
    close $channel
    ravgm::size::netlist sky130 $path
} -returnCodes error -match glob -result {*device m1: a finger of 5.125 um is not the kit's finger width of 5 um}

test size-4.6 {spec files with a limit that is not a number or no limit, and nokit, stop at once and write nothing} -body {
    set channel [open $root/designs/ota/spec.tcl]
    set text [read $channel]
    close $channel
    set cases [list garbled [string map {{row gbw            {min 5e6 unit Hz}} {row gbw {min 5MHz unit Hz}}} $text] \
        margin [string map {{row phase_margin   {min 60 unit deg}} {row phase_margin {min sixty unit deg}}} $text] \
        limitless [string map {{row gbw            {min 5e6 unit Hz}} {row gbw {unit Hz}}} $text] \
        loads [string map {{fixed loads {50e-12 1e-9}} {fixed loads {50pF 1e-9}}} $text]]
    set found {}
    foreach {name edited} $cases {
        if {$edited eq $text} {
            error "the $name case did not change the spec file"
        }
        set path [scratchFile spec_$name.tcl $edited]
        set out $scratch/spec_$name
        set start [clock milliseconds]
        lassign [ravgm size --kit sky130 --spec $path --out $out] code output
        lappend found [list $code [string map [list $path FILE] [lsearch -inline [split $output \n] "ravgm size:*"]] \
            [file exists $out] [expr {[clock milliseconds] - $start < 5000}]]
    }
    lassign [ravgm size --kit nokit --spec $root/designs/ota/spec.tcl --out $scratch/spec_nokit] code output
    lappend found [list $code [string match "*unknown kit 'nokit'*" $output] [file exists $scratch/spec_nokit]]
    join $found \n
} -result {1 {ravgm size: spec file FILE: row gbw min is '5MHz', not a number} 0 1
1 {ravgm size: spec file FILE: row phase_margin min is 'sixty', not a number} 0 1
1 {ravgm size: spec file FILE: row gbw has no min or max} 0 1
1 {ravgm size: spec file FILE: fixed loads is '50pF', not a number} 0 1
1 1 0}

test size-4.7 {a point off the tables' VDS range fails headroom and names the device and its voltage} -body {
    set low [dict create name tt_1.0V corner tt process tt temp 27 vdd 1.0 cap 1.0 signoff 0]
    lassign [ravgm::size::Operate $kit $spec $hand [list $low]] ops verdicts
    set verdict [lindex $verdicts 0]
    list [dict size $ops] [dict get $verdict rule] [dict get $verdict verdict] \
        [regexp {m5 VDS of 0\.0\d\d V lies outside the table's 0\.1 to 2 V} [dict get $verdict figure]]
} -result {0 headroom fail 1}

puts "size: pending rows"

# Read the pending rows of the sizer of a kit
proc pendingRows {kit} {
    set channel [open $::root/signoff/pending]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -glob $lines "ravgm:size:$kit:*"]
}

# Read the pending rows that a sizing report gives
proc reportRows {kit} {
    set channel [open $::root/designs/ota/$kit/sizing.md]
    set text [read $channel]
    close $channel
    if {![regexp {## Pending rows\n\n[^\n]*\n\n```\n(.*?)\n```} $text -> rows]} {
        error "the report of $kit has no pending rows"
    }
    return [split $rows \n]
}

test size-13.1 {a rule names every failing point and its worst figure, the worst picked in both orders} -body {
    set light [verdict robust_damping tt stability 0.3 min 0.4 5e-11]
    set heavy [verdict robust_damping ss_hot_low stability 0.05 min 0.4 5e-11]
    set other [verdict robust_damping sf stability 0.38 min 0.4 1e-10]
    list [ravgm::size::pending sky130 [list $light $heavy $other]] [ravgm::size::pending sky130 [list $heavy $light $other]]
} -result {{{ravgm:size:sky130:robust_damping  fails at tt, ss_hot_low at 50 pF; sf at 100 pF; worst 0.05 at ss_hot_low, 50 pF, limit 0.4}} {{ravgm:size:sky130:robust_damping  fails at ss_hot_low, tt at 50 pF; sf at 100 pF; worst 0.05 at ss_hot_low, 50 pF, limit 0.4}}}

test size-13.2 {signoff/pending holds exactly the rows of each kit's sizing report} -body {
    lmap kit {sky130 sg13g2} {
        expr {[pendingRows $kit] eq [reportRows $kit] && [llength [pendingRows $kit]] > 0}
    }
} -result {1 1}

test size-13.3 {the committed SKY130 sizing gives the rows of its report} -body {
    set committed [ravgm::size::choice $root/designs/ota/sky130/sizing.tcl]
    expr {[ravgm::size::pending sky130 [dict get $committed verdicts]] eq [reportRows sky130]}
} -result 1

puts "size: the spec and the kit data"

test size-5.1 {every row of the spec has the limit of the locked specification} -body {
    set channel [open $root/signoff/ota_sky130.limits.toml]
    set text [read $channel]
    close $channel
    set scale {dB 1 MHz 1e6 deg 1 % 1 uA 1e-6 pF 1e-12 mV 1e-3 V/us 1e6}
    set differ {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        regexp {name = "(\w+)"} $block -> name
        regexp {unit = "([^"]+)"} $block -> unit
        foreach bound {min max} {
            if {![regexp "\\n$bound = (-?\[0-9.\]+)" $block -> value]} continue
            if {$name eq "offset_3sigma" && $bound eq "min"} continue
            set ours [dict get $spec row $name $bound]
            if {abs($ours - $value * [dict get $scale $unit]) > 1e-9 * abs($ours)} {
                lappend differ "$name $bound"
            }
        }
    }
    set differ
} -result {}

proc capacitance {kit corner} {
    set folder $::scratch/cap_${kit}_$corner
    file mkdir $folder
    if {$kit eq "sky130"} {
        set library $::env(PDK_ROOT)/sky130A/libs.tech/combined
        file copy -force $library/spinit $folder/.spiceinit
        set models ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n.include $library/continuous/parameters_fet_tt.spice\n.include $library/continuous/parameters_res_nom.spice\n.include $library/continuous/parameters_cap_$corner.spice\n.include $library/continuous/models_global.spice\n.include $library/continuous/models_capacitors.spice"
        set device "xc a 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
    } else {
        file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
        set models ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_$corner"
        set device "xc a 0 cap_cmim w=30u l=30u"
    }
    set channel [open $folder/deck.sp w]
    puts $channel "* capacitor at $corner\n$models\n$device\nva a 0 dc 0 ac 1\n.control\nac lin 1 1meg 1meg\nlet cap = abs(imag(i(va)))/(2*pi*1e6)\nprint cap\n.endc\n.end"
    close $channel
    set log [exec env PDK=ihp-sg13g2 ngspice -b $folder/deck.sp 2>@1]
    if {![regexp {cap = ([0-9.eE+-]+)} $log -> value]} {
        error "ngspice printed no capacitance at $corner: $log"
    }
    return $value
}

test size-5.2 {the kits' capacitor corner factors agree with a fresh ngspice run} -body {
    set found {}
    foreach {kit nominal high low} {sky130 nom high low sg13g2 typ wcs bcs} {
        set corners [dict get [ravgm::kit::load $kit] cc corners]
        set base [capacitance $kit $nominal]
        foreach {corner name} [list $high ss_hot_low $low ff_cold_high] {
            lappend found [expr {abs([capacitance $kit $corner] / $base / [dict get $corners $name] - 1) < 1e-3}]
        }
    }
    set found
} -result {1 1 1 1}

cleanupTests
