# Nodal model of the SKY130 block against its ac bench

source [file join [file dirname [file normalize [info script]]] blocklib.tcl]

set scratch $root/build/tests/block
file delete -force $scratch
file mkdir $scratch

# Read the block once at tt and run its ac bench at both loads
puts "block: operating point of designs/ota/sky130/ota.spice at tt"
set result [ravgm::opmodel::measure sky130 $root/designs/ota/sky130/ota.spice \
    [list $root/designs/ota/sky130/ota_cc.spice] tt $scratch/opmodel]
set text [ravgm::opmodel::text $result 100e-12]
set channel [open $scratch/ota_tt.tcl w]
puts -nonewline $channel $text
close $channel
set values [ravgm::nodal::values $scratch/ota_tt.tcl]
puts "block: ac bench at 100 pF and 1 nF"
set bench [dict create 100e-12 [blockAc 100p] 1e-9 [blockAc 1n]]

# Model the block at a load, with or without the transcapacitances
proc modelAt {load {transcap 1}} {
    set values $::values
    dict set values cl $load
    if {!$transcap} {
        dict for {device entry} [dict get $values devices] {
            dict set values devices $device [dict remove $entry transcap]
        }
    }
    return [ravgm::nodal::analyse $values]
}

proc benchAt {load} {
    return [dict get $::bench $load figures]
}

# Compare one figure and print both
proc agree {label mine theirs test} {
    set ok [expr $test]
    puts [format "  %-22s model %10.4f  bench %10.4f  %s" $label $mine $theirs [expr {$ok ? "within" : "MISS"}]]
    return [expr {$ok ? "" : "$label: model $mine, bench $theirs"}]
}

proc p2 {gbw pm} {
    return [expr {$gbw * tan($pm / 57.29577951308232)}]
}

# Compare the loop gain at 10 points a decade from GBW / 100 to 10 GBW
# The bench writes 100 points a decade, so every tenth lies on the grid. The
# result is the count of compared points and the misses, because a grid that
# moves off the decade points would compare none.
proc points {model points gbw} {
    set compared 0
    set misses {}
    foreach point $points {
        lassign $point f db phase
        set k [expr {log10($f) * 100}]
        if {abs($k - round($k)) > 1e-6 || round($k) % 10 != 0} continue
        if {$f < $gbw * 1e6 / 100 * 0.999 || $f > $gbw * 1e7 * 1.001} continue
        incr compared
        lassign [ravgm::nodal::response $model $f] mydb myphase
        set ratio [expr {pow(10, abs($mydb - $db) / 20)}]
        set shift [expr {abs($myphase - $phase)}]
        if {$ratio > 1.4 || $shift > 10} {
            lappend misses [format "%.4g Hz: model %.2f dB %.1f deg, bench %.2f dB %.1f deg" $f $mydb $myphase $db $phase]
        }
    }
    return [list $compared $misses]
}

proc judge {load transcap} {
    set model [modelAt $load $transcap]
    set bench [benchAt $load]
    set misses {}
    foreach {label mine theirs test} [list \
        "GBW (MHz)" [dict get $model gbw_mhz] [dict get $bench gbw_mhz] {abs($mine / $theirs - 1) <= 0.1} \
        "phase margin (deg)" [dict get $model pm_deg] [dict get $bench pm_deg] {abs($mine - $theirs) <= 5} \
        "effective P2 (MHz)" [dict get $model p2_mhz] [p2 [dict get $bench gbw_mhz] [dict get $bench pm_deg]] {abs($mine / $theirs - 1) <= 0.2} \
        "DC gain (dB)" [dict get $model dc_db] [dict get $bench gain_db] {abs($mine - $theirs) <= 2}] {
        lappend misses [agree $label $mine $theirs $test]
    }
    lassign [points $model [dict get $::bench $load points] [dict get $bench gbw_mhz]] compared far
    puts "  loop gain compared at $compared points"
    lappend misses {*}$far
    return [list $compared [join [lsearch -all -inline -not -exact $misses ""] \n]]
}

test block-1.1 {the model of the block at 100 pF agrees with the ac bench at 30 points} -body {
    judge 100e-12 1
} -result {30 {}}

test block-1.2 {the phase margin at 1 nF agrees with the ac bench} -body {
    set model [modelAt 1e-9]
    agree "phase margin at 1 nF" [dict get $model pm_deg] [dict get [benchAt 1e-9] pm_deg] {abs($mine - $theirs) <= 5}
} -result ""

# The two-terminal capacitances alone, as the gm/ID tables give them, leave
# out the drain charge's dependence on the gate voltage. The input pair's
# right-half-plane zero then goes missing, and the model reads 68.2 degrees
# where the bench reads 66.3, with its loop phase off by 10.5 to 25.5 degrees
# from 32 to 80 MHz, four to ten times GBW.
miss block-1.3 {the model without transcapacitances agrees with the ac bench} ravgm \
    "result: 30 \{3.162e+07 Hz: model *" -body {
    judge 100e-12 0
} -result {30 {}}

# Run the comparison on made-up grids at a GBW of 1 MHz
# The model's own response is the bench, so every compared point agrees. From
# 10 kHz to 10 MHz the decade grid holds 31 points, a grid that stops at 1 MHz
# holds 21, and a grid moved by 0.02 decade holds none.
proc grid {model first} {
    set rows {}
    for {set k $first} {$k <= 800} {incr k 5} {
        set f [expr {pow(10, $k / 100.0)}]
        lappend rows [list $f {*}[ravgm::nodal::response $model $f]]
    }
    return $rows
}

test block-1.4 {the comparison counts the points on the decade grid and none off it} -body {
    set model [modelAt 100e-12]
    list [points $model [grid $model 300] 1] [points $model [lrange [grid $model 300] 0 60] 1] \
        [points $model [grid $model 302] 1]
} -result {{31 {}} {21 {}} {0 {}}}

test block-1.5 {a point just past 1.4 times in gain or 10 degrees in phase is a miss} -body {
    set model [modelAt 100e-12]
    lassign [ravgm::nodal::response $model 1e6] db phase
    lmap {up turn} {2.9 0 3.0 0 -3.0 0 0 9.9 0 10.1 0 -10.1} {
        llength [lindex [points $model [list [list 1e6 [expr {$db + $up}] [expr {$phase + $turn}]]] 1] 1]
    }
} -result {0 1 1 0 1 1}

test block-1.6 {a garbled frequency stops the comparison} -body {
    points [modelAt 100e-12] {{1e6 0 -90} {abc 0 -90}} 1
} -returnCodes error -match glob -result {*expected floating-point number*}

cleanupTests
