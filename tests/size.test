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

proc rule {verdicts name} {
    foreach verdict $verdicts {
        if {[dict get $verdict rule] eq $name} {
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

puts "size: DC rules of the small case"

test size-1.1 {every DC rule of the small case passes} -body {
    lsort -unique [lmap verdict [dcRules {}] {dict get $verdict verdict}]
} -result pass

test size-1.2 {a headroom 0.1 mV short of VDSsat + 50 mV fails, 0.1 mV over passes} -body {
    list [lrange [rule [dcRules {tt m5 vds 0.1199}] headroom] 0 0] \
        [string match "*m5 -0 mV at tt*" [lindex [rule [dcRules {tt m5 vds 0.1199}] headroom] 2]] \
        [lindex [rule [dcRules {tt m5 vds 0.1201}] headroom] 0]
} -result {fail 1 pass}

test size-1.3 {the least headroom is named, in both orders of two points} -body {
    set first [rule [dcRules {tt m5 vds 0.13 ff_hot_high m5 vds 0.125}] headroom]
    set second [rule [dcRules {tt m5 vds 0.125 ff_hot_high m5 vds 0.13}] headroom]
    list [string match "m5 keeps 5 mV * at ff_hot_high" [lindex $first 2]] \
        [string match "m5 keeps 5 mV * at tt" [lindex $second 2]]
} -result {1 1}

test size-1.4 {n2 against Ms takes the worse of the two ff, 125 C points, in both orders} -body {
    set first [rule [dcRules {ff_hot_high ms vds 0.1299 ff_125C_1.62V ms vds 0.14}] n2_low]
    set second [rule [dcRules {ff_hot_high ms vds 0.14 ff_125C_1.62V ms vds 0.1299}] n2_low]
    set passing [rule [dcRules {ff_hot_high ms vds 0.1301 ff_125C_1.62V ms vds 0.14}] n2_low]
    list [lrange $first 0 1] [lrange $second 0 1] [lindex $passing 0]
} -result {{fail ff_hot_high} {fail ff_125C_1.62V} pass}

test size-1.5 {n2 against Mf5 looks at ss, -40 C, low supply only} -body {
    set short [rule [dcRules {ss_cold_low mf5 vds 0.2199}] n2_high]
    set other [dcRules {ss_-40C_1.98V mf5 vds 0.2199}]
    list [lrange $short 0 1] [lindex [rule $other n2_high] 0] [lrange [rule $other headroom] 0 0]
} -result {{fail ss_cold_low} pass fail}

test size-1.6 {supply current just past 300 uA fails at the worse point, in both orders} -body {
    set first [rule [dcRules {tt supply - 300.1e-6 ff_hot_high supply - 299e-6}] supply_current]
    set second [rule [dcRules {tt supply - 299e-6 ff_hot_high supply - 300.1e-6}] supply_current]
    set passing [rule [dcRules {tt supply - 299.9e-6 ff_hot_high supply - 299e-6}] supply_current]
    list [lrange $first 0 1] [lrange $second 0 1] [lindex $passing 0]
} -result {{fail tt} {fail ff_hot_high} pass}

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

puts "size: window of Cc"

test size-2.1 {a window open by 9.9 percent fails, by 10.1 percent passes} -body {
    list [dict get [ravgm::size::overlap {least 1e-12 greatest 1.099e-12 overlap 0.099} 0.1] verdict] \
        [dict get [ravgm::size::overlap {least 1e-12 greatest 1.101e-12 overlap 0.101} 0.1] verdict]
} -result {fail pass}

test size-2.2 {a closed window names the side that has no Cc} -body {
    list [dict get [ravgm::size::overlap {least {} greatest 1e-12 overlap {}} 0.1] figure] \
        [dict get [ravgm::size::overlap {least 1e-12 greatest {} overlap {}} 0.1] figure]
} -result {{no Cc meets the phase margin at ff_cold_high} {no Cc meets GBW at ss_hot_low}}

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

test size-7.1 {a candidate with no operating point at any point ranks last and names the rule} -body {
    set choice {tail 3 stage3 13 fb_tail 8 sink 4000 ratio_a3 5 pair_l 2 load_l 2 pair_gm_id 22 load_gm_id 10 out_l 1 gain_target 3.5 m6 1}
    set entry [ravgm::size::Try $kit $spec $choice $points ""]
    list [dict get $entry rules] [dict get $entry supply] [lindex [dict get $entry key] 0]
} -result {operating_point Inf 0}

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
