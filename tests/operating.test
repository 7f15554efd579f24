# OTA operating point, offset and Cc benches against hand values

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

# Run a bench on the stand-in with its inner voltages set
proc standIn {run bench args} {
    set text [deck $bench op_model]
    set text [string map [list ".end" "[join [lmap {name value} $args {set _ ".param $name=$value"}] \n]\n.end"] $text]
    return [figures [simulate $run $text] [dict get $::printed $bench]]
}

# Hand values of the stand-in at vdd = 1.8 V
# idd: 200 uA of load, 5 uA of ibias, and 0.9 V of ibias across 100k would be
# 9 uA, but the ibias source fixes the pin current at 5 uA, so 205 uA.
# fb_tail: vdd minus ftail is 300 mV.
# tail1: 250 mV. pair1: the lower of d1 and n1 less the tail.
# fb_pair: ftail (1.5 V) less the higher of fa and fb.
test op-1.1 {op bench reads the stand-in's currents, voltages and gains} -body {
    set found [standIn op-1.1 op]
    report [relative $found idd_ua 205 0.001] \
        [near $found fb_tail_mv 300 0.1] \
        [near $found tail1_mv 250 0.1] \
        [near $found pair1_mv 390 0.1] \
        [near $found fb_pair_mv 880 0.1] \
        [relative $found stage2_gain 4.2 0.001] \
        [relative $found stage3_gain 3.5 0.001]
} -result ""

test op-1.2 {op bench takes the lower of d1 and n1 with n1 the lower} -body {
    set found [standIn op-1.2 op d1v 0.72 n1v 0.66]
    report [near $found pair1_mv 410 0.1]
} -result ""

test op-1.3 {op bench takes the higher of fa and fb with fa the higher} -body {
    set found [standIn op-1.3 op fav 0.70 fbv 0.55]
    report [near $found fb_pair_mv 800 0.1]
} -result ""

test op-1.4 {op bench takes the higher of fa and fb with fb the higher} -body {
    set found [standIn op-1.4 op fav 0.55 fbv 0.70]
    report [near $found fb_pair_mv 800 0.1]
} -result ""

test op-1.5 {op bench follows vdd into the tail headroom} -body {
    set text [string map [list ".param vdd=1.8\n.param cload=100p" ".param vdd=1.62\n.param cload=100p"] [deck op op_model]]
    set found [figures [simulate op-1.5 $text] [dict get $::printed op]]
    report [near $found fb_tail_mv 300 0.1] [near $found fb_pair_mv 700 0.1]
} -result ""

test op-2.1 {offset bench reads the stand-in's 5 mV offset with its sign} -body {
    set found [standIn op-2.1 offset]
    report [near $found vos_mv 5.0 0.01]
} -result ""

test op-3.1 {cc bench reads the stand-in's 1.2 pF} -body {
    set found [standIn op-3.1 cc]
    report [relative $found cap_pf 1.2 0.001]
} -result ""

test op-4.1 {op bench fails on a cell without the feedback tail node} -body {
    set channel [open $::cases/op_model.spice]
    set model [string map {"eftail ftail" "eftail ftail_gone"} [read $channel]]
    close $channel
    file mkdir $::root/build/tests
    set copy $::root/build/tests/op_model_no_tail.spice
    set channel [open $copy w]
    puts $channel $model
    close $channel
    set text [string map [list $::cases/op_model.spice $copy] [deck op op_model]]
    simulate op-4.1 $text
} -returnCodes error -match glob -result "ngspice failed*"

cleanupTests
