# Agreement of the predictions with simulation

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/agree
file delete -force $scratch
file mkdir $scratch
set sizing $root/designs/ota/sky130/sizing.tcl

# Give the verdict word of a judged figure
proc verdict {name predicted simulated band kind} {
    return [dict get [ravgm::agree::judge $name $predicted $simulated $band $kind] verdict]
}

test agree-1.1 {a ratio just inside 1.4 passes and one just past misses, in both directions} -body {
    lmap simulated {1.39 1.41 0.71942446 0.70921986} {verdict GBW 1.0 $simulated 1.4 ratio}
} -result {pass miss pass miss}

test agree-1.2 {a phase just inside 10 degrees passes and one just past misses, in both directions} -body {
    lmap simulated {69.9 70.1 50.1 49.9} {verdict "phase margin" 60 $simulated 10 degrees}
} -result {pass miss pass miss}

test agree-1.3 {a missing or garbled figure on either side is never a pass} -body {
    list [verdict GBW 7.8 "" 1.4 ratio] [verdict GBW "" 7.8 1.4 ratio] \
        [verdict GBW 7.8 "garbled: 'gbw_mhz = abc'" 1.4 ratio] [verdict GBW 7.8 -7.8 1.4 ratio] \
        [verdict GBW 7.8 NaN 1.4 ratio]
} -result {missing missing missing miss missing}

test agree-1.4 {the bench reader keeps a garbled or doubled figure as garbled and leaves out a missing one} -body {
    set log "gain_db = 1.0088e+02\ngbw_mhz = abc\npm_deg = 6.6e+01\npm_deg = 6.7e+01\nnote: gm_db is not printed\n"
    set found [ravgm::agree::figures $log {gain_db gbw_mhz pm_deg gm_db}]
    list [dict get $found gain_db] [dict get $found gbw_mhz] [dict get $found pm_deg] [dict exists $found gm_db]
} -result {100.88 {garbled: 'gbw_mhz = abc'} {garbled: pm_deg is printed twice} 0}

# Predict the committed sizing once, from the tables alone
puts "agree: predictions of the committed SKY130 sizing"
set predicted [ravgm::agree::predict sky130 $sizing]
set model [dict get $predicted model]

# Make a bench's loop gain from the model's own response, 100 points a decade
proc ownLoop {model low high {turn 0} {at ""}} {
    set points {}
    for {set k [expr {round(100 * log10($low))}]} {$k <= round(100 * log10($high))} {incr k} {
        set f [expr {pow(10, $k / 100.0)}]
        lassign [ravgm::nodal::response $model $f] db phase
        if {$at ne "" && abs($f / $at - 1) < 0.03} {
            set phase [expr {$phase + $turn}]
        }
        lappend points [list $f $db $phase]
    }
    return $points
}

# Give simulated figures that equal the predictions
proc echoed {predicted} {
    set paper [dict get $predicted paper]
    set model [dict get $predicted model]
    set gbw [dict get $model gbw_mhz]
    return [dict create errors {} loop [ownLoop $model [expr {$gbw * 1e4}] [expr {$gbw * 2e7}]] figures [dict create \
        ac [dict create gain_db [expr {20 * log10([dict get $paper a0_exact])}] gbw_mhz [expr {[dict get $paper gbw] / 1e6}] \
            pm_deg [dict get $model pm_deg] gm_db 10 crossings 1] \
        op [dict create idd_ua [expr {[dict get $predicted supply] * 1e6}]] \
        slew [dict create rise_vus [expr {[dict get $paper slew_rise] / 1e6}] fall_vus [expr {[dict get $paper slew_fall] / 1e6}]]]]
}

proc words {compared} {
    lmap verdict [dict get $compared verdicts] {list [dict get $verdict name] [dict get $verdict verdict]}
}

test agree-2.1 {the predictions held against themselves agree in every figure} -body {
    set simulated [echoed $predicted]
    dict set simulated figures ac gbw_mhz [expr {[dict get $model gbw_mhz]}]
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 pass} {GBW pass} {P2 pass} {{loop gain} pass} {{phase margin} pass} {{supply current} pass} {{slew rate} pass}}

test agree-2.2 {a missing GBW is named with the figures that need it, and the others are judged on their own} -body {
    set simulated [echoed $predicted]
    dict unset simulated figures ac gbw_mhz
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 pass} {GBW missing} {P2 missing} {{loop gain} missing} {{phase margin} pass} {{supply current} pass} {{slew rate} pass}}

test agree-2.3 {a failed ac bench leaves its figures missing and the op and slew figures judged} -body {
    set simulated [echoed $predicted]
    dict unset simulated figures ac
    dict set simulated errors ac "ngspice failed"
    words [ravgm::agree::compare $predicted $simulated]
} -result {{A0 missing} {GBW missing} {P2 missing} {{loop gain} missing} {{phase margin} missing} {{supply current} pass} {{slew rate} pass}}

test agree-2.4 {the slower slew edge is judged, whichever edge it is} -body {
    set slow [expr {min([dict get $predicted paper slew_rise], [dict get $predicted paper slew_fall]) / 1e6}]
    set found {}
    foreach {rise fall} [list [expr {$slow * 1.5}] [expr {$slow * 1.3}] [expr {$slow * 1.3}] [expr {$slow * 1.5}] \
            [expr {$slow * 2}] [expr {$slow * 1.45}] [expr {$slow * 1.45}] [expr {$slow * 2}]] {
        set simulated [echoed $predicted]
        dict set simulated figures slew [dict create rise_vus $rise fall_vus $fall]
        lappend found [lindex [words [ravgm::agree::compare $predicted $simulated]] end 1]
    }
    set found
} -result {pass pass miss miss}

test agree-2.5 {a missing slew edge leaves the slew rate missing} -body {
    set simulated [echoed $predicted]
    dict unset simulated figures slew fall_vus
    lindex [words [ravgm::agree::compare $predicted $simulated]] end
} -result {{slew rate} missing}

test agree-3.1 {the loop gain compares 31 points from GBW / 100 to 10 GBW} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set verdict [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}]] $gbw]
    list [dict get $verdict verdict] [dict get $verdict measure]
} -result {pass {31 points, worst 1 times and 0.0 deg}}

test agree-3.2 {one point turned by 10.1 degrees misses, and by 9.9 passes, on either side} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    lmap turn {9.9 10.1 -9.9 -10.1} {
        dict get [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 20}] $turn $gbw] $gbw] verdict
    }
} -result {pass miss pass miss}

test agree-3.3 {a bench curve that stops below 10 GBW leaves the loop gain missing} -body {
    set gbw [expr {[dict get $model gbw_mhz] * 1e6}]
    set verdict [ravgm::agree::points $model [ownLoop $model [expr {$gbw / 200}] [expr {$gbw * 5}]] $gbw]
    list [dict get $verdict verdict] [string match "the bench's loop gain does not reach*" [dict get $verdict reason]]
} -result {missing 1}

test agree-3.4 {a garbled row of the loop gain file stops its reading} -body {
    ravgm::agree::loop [scratchFile loop.txt "frequency tdb tph\n1e3 90 -1\n2e3 abc -2\n"]
} -returnCodes error -match glob -result {garbled row '2e3 abc -2' in *loop.txt}

test agree-3.5 {a missing loop gain file is named} -body {
    ravgm::agree::loop $scratch/none.txt
} -returnCodes error -match glob -result {the ac bench wrote no loop gain: */none.txt is missing}

# Hold the committed sizing against its written schematic
puts "agree: xschem netlist and benches of the committed SKY130 schematic"
set netlist [ravgm::schematic::netlist sky130 $root/designs/ota/sky130/ota.sch $scratch/netlist]

test agree-4.1 {the committed SKY130 sizing agrees with its schematic at tt in every figure} -body {
    set done [ravgm::agree::run sky130 $sizing $netlist $scratch/run]
    puts [dict get $done text]
    dict get $done failed
} -result {}

test agree-4.2 {the paper's P2, Z and slew equation are printed as known misses and do not gate} -body {
    set lines [lsearch -all -inline [split [dict get $done text] \n] "known miss*"]
    list [llength $lines] [llength [dict get $done compared verdicts]]
} -result {4 7}

# The wiring allowance stands for the layout, so the schematic does not
# agree with a model that keeps it.
test agree-4.3 {with the sizer's wiring allowance kept, the loop gain of the schematic misses} -body {
    set compared [ravgm::agree::compare [ravgm::agree::predict sky130 $sizing 1] [dict get $done simulated]]
    set loop [lindex [dict get $compared verdicts] 3]
    puts "agree: with the wiring allowance, [dict get $loop measure]"
    list [dict get $loop name] [dict get $loop verdict]
} -result {{loop gain} miss}

cleanupTests
