# Local Miller loop bench against hand calculations

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]
source $root/designs/ota/benches/local_loop.tcl

set scratch $root/build/tests/local_loop
file delete -force $scratch
file mkdir $scratch

set localNames {local_crossings local_f0_mhz local_pm_deg local_gm_db}

# Run the bench from the root as sign-off does
# A setting given as "" is removed from the environment. Returns the exit
# status and what the bench printed on stdout and stderr.
proc localBench {run netlist args} {
    set folder $::scratch/$run
    file mkdir $folder
    scratchFile $run/.spiceinit "set num_threads=1\n"
    set settings [dict create SIGNOFF_HEADER $::cases/local_header.spice \
        SIGNOFF_NETLIST $::cases/$netlist SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 10p {*}$args]
    set removed {}
    set given [list SPICE_USERINIT_DIR=$folder]
    dict for {name value} $settings {
        if {$value eq ""} {
            lappend removed -u $name
        } else {
            lappend given $name=$value
        }
    }
    puts "  $run: local_loop.tcl on $netlist"

    set saved [pwd]
    cd $::root
    set code [catch {tool env {*}$removed {*}$given [info nameofexecutable] designs/ota/benches/local_loop.tcl 2>@1} output options]
    cd $saved
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
    }
    return [list $status $output]
}

# Read the figures of a run that must succeed
proc localFigures {status output} {
    if {$status != 0} {
        error "local_loop.tcl exited with $status: $output"
    }
    return [figures $output $::localNames]
}

proc says {output pattern} {
    if {![string match $pattern $output]} {
        return "the bench does not print $pattern"
    }
    return ""
}

# Loop gain of the macromodel (local_macro.spice)
# With Cc cut at n1, n1 keeps R1 = 10 Mohm and C1 = 0.1 pF, and out keeps
# Ro = 100 kohm and CL = 10 pF, both with tau = 1 us. n1 reaches out through
# -gm2 R2 = -10, a unity-gain stage and gmo = 70 uS, so the loop through Cc
# inverts once and is negative feedback. With Gx = 0.7 mS/((1 + s/w2)(1 + s/w3)),
# poles at 20 and 40 MHz, the probe reads
#   T(s) = s Cc Gx/((G1 + s C1)(Go + s (CL + Cc)) + s Cc (Go + s CL))
# and equal time constants factor the denominator as G1 Go (1 + s tau)(1 + s tau'),
# tau' = tau + Cc (R1 + Ro) = 11.1 us. So T(s) = s K/((1 + s tau)(1 + s tau')
# (1 + s/w2)(1 + s/w3)) with K = Cc R1 Ro 0.7 mS = 0.7 ms. The 1 Gohm of the
# bench's DC feedback adds 1e-9 S to Go = 1e-5 S and is left out.
#   Start: |T(1 kHz)| = 2 pi 1 kHz K/1.0024 = 4.387, 12.84 dB, phase near +90.
#   Crossing: far above both tau poles, |T| = fu/(f sqrt((1 + (f/20)^2)(1 + (f/40)^2)))
#   with f in MHz and fu = K/(2 pi tau tau') = 10.037 MHz. Rounds of
#   f = fu/sqrt(...) give 8.700, 8.993, 8.931 and 8.944 and settle at 8.942 MHz,
#   and the tau poles take 0.016 percent off that, so the crossing is 8.941 MHz.
#   Phase margin: 270 - atan(2 pi f tau) - atan(2 pi f tau') - atan(f/20) - atan(f/40)
#   = 270 - 88.980 - 89.908 - 24.090 - 12.601 = 54.42 degrees.
#   Gain margin: the tau poles leave 0.320 and 0.029 degrees short of 90, so
#   the phase is -180 where atan(f/20) + atan(f/40) = 90.349 degrees, at
#   28.47 MHz. There |T| = (10.037/28.47)/sqrt(3.026 * 1.507) = 0.1651,
#   15.64 dB below 0 dB.
# Half or twice the crossing, or a loop of the wrong sign (180 degrees off),
# lies far outside these bands.
test local-1.1 {local loop bench reads the macromodel as calculated} -body {
    lassign [localBench local-1.1 local_macro.spice] status output
    set found [localFigures $status $output]
    report [near $found local_crossings 1 0] \
        [relative $found local_f0_mhz 8.941 0.02] \
        [near $found local_pm_deg 54.42 1.0] \
        [relative $found local_gm_db 15.64 0.02] \
        [expr {[string match "*note:*" $output] ? "the bench prints a note: $output" : ""}]
} -result {}

# Without C2 and C3 (local_macro_shallow.spice) T(s) = s K/((1 + s tau)(1 + s tau')),
# whose phase falls only towards -90 degrees. It crosses at fu/1.00013 = 10.036 MHz
# with PM = 90 + atan(1/(2 pi f tau)) + atan(1/(2 pi f tau')) = 90 + 0.908 + 0.082
# = 90.99 degrees. At 10 GHz |T| = fu/10 GHz = 1.0037e-3, 59.97 dB below 0 dB.
test local-1.2 {local loop bench reads the gain margin at 10 GHz when the phase stays above -180} -body {
    lassign [localBench local-1.2 local_macro_shallow.spice] status output
    set found [localFigures $status $output]
    report [near $found local_crossings 1 0] \
        [relative $found local_f0_mhz 10.036 0.02] \
        [near $found local_pm_deg 90.99 1.0] \
        [relative $found local_gm_db 59.97 0.02] \
        [says $output "*note: the loop phase stays above -180 degrees up to 10 GHz*"]
} -result {}

# Sign-off starts the command in the project's root, and its paths may be
# relative to that. The deck runs in SIGNOFF_DIR, so the bench must not hand
# relative paths to ngspice.
test local-1.3 {local loop bench runs with paths relative to the root} -body {
    lassign [localBench local-1.3 local_macro.spice \
        SIGNOFF_HEADER tests/cases/local_header.spice \
        SIGNOFF_NETLIST tests/cases/local_macro.spice \
        SIGNOFF_DIR build/tests/local_loop/local-1.3] status output
    set found [localFigures $status $output]
    report [relative $found local_f0_mhz 8.941 0.02] \
        [near $found local_pm_deg 54.42 1.0]
} -result {}

# Cutting Cc
# Each test lists the lines that the cut changed, in words. The cut joins
# continuation lines and leaves every other line as it was.
proc cutChanges {text} {
    set before [localloop::joined $text]
    set after [split [localloop::cut $text] \n]
    if {[llength $before] != [llength $after]} {
        error "the cut turned [llength $before] lines into [llength $after]"
    }
    set changes {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changes [regexp -all -inline {\S+} $new]
        }
    }
    return $changes
}

# The hand netlist of the SKY130 OTA, with the capacitor cell that xschem
# writes beside it. The MIM capacitor inside ota_cc is not in ota.
test local-2.1 {cut moves the n1 plate of xcc in the xschem form} -body {
    cutChanges [localloop::slurp $root/designs/ota/sky130/ota.spice][localloop::slurp $root/designs/ota/sky130/ota_cc.spice]
} -result {{.subckt ota vdd vss inp inn out ibias n1 local_plate} {xcc local_plate out ota_cc}}

# Magic names the two pieces of n1 and out that touch the capacitor, and a
# parasitic capacitance joins the same two pieces.
test local-2.2 {cut finds the MIM capacitor among the devices of an extracted netlist} -body {
    cutChanges [localloop::slurp $cases/local_magic.spice]
} -result {{.subckt ota vdd vss inp inn out ibias n1__a_1376_6878t10 local_plate} {X94 local_plate out__label2xt14 sky130_fd_pr__cap_mim_m3_1 l=28 w=28}}

test local-2.3 {cut moves the n1 plate when out comes first} -body {
    cutChanges ".subckt ota vdd vss inp inn out ibias\nr1 n1 vss 1meg\nxcc out n1 ota_cc\n.ends ota\n"
} -result {{.subckt ota vdd vss inp inn out ibias n1 local_plate} {xcc out local_plate ota_cc}}

test local-2.4 {cut reads the header and Cc across continuation lines} -body {
    cutChanges ".subckt ota vdd vss inp inn\n+ out ibias\nr1 n1 vss 1meg\nxcc n1\n+ out ota_cc\n.ends ota\n"
} -result {{.subckt ota vdd vss inp inn out ibias n1 local_plate} {xcc local_plate out ota_cc}}

set capacitorCell ".subckt ota_cc top bot\nxc1 top bot sky130_fd_pr__cap_mim_m3_1 w=28 l=28\n.ends ota_cc\n"

test local-2.5 {cut refuses an ota without Cc} -body {
    localloop::cut ".subckt ota vdd vss inp inn out ibias\nr1 n1 out 1meg\n.ends ota\n$capacitorCell"
} -returnCodes error -result {expected one Miller capacitor in ota, found 0}

test local-2.6 {cut refuses an ota with two Cc} -body {
    localloop::cut ".subckt ota vdd vss inp inn out ibias\nxcc1 n1 out ota_cc\nxcc2 n1 out ota_cc\n.ends ota\n$capacitorCell"
} -returnCodes error -result {expected one Miller capacitor in ota, found 2}

test local-2.7 {cut refuses a Cc between n2 and out} -body {
    localloop::cut ".subckt ota vdd vss inp inn out ibias\nxcc n2 out ota_cc\n.ends ota\n$capacitorCell"
} -returnCodes error -result {the Miller capacitor joins n2 and out, not n1 and out}

test local-2.8 {cut refuses a netlist without subcircuit ota} -body {
    localloop::cut ".subckt amp vdd vss inp inn out ibias\nxcc n1 out ota_cc\n.ends amp\n$capacitorCell"
} -returnCodes error -result {no subcircuit ota in the netlist}

# Judging the loop gain
# Curves are lists of frequency in Hz, gain in dB and phase in degrees.
set threeCrossings {
    {1e3 20 80} {1e6 10 -100} {1e7 -10 -120} {2e7 5 -150} {4e7 -5 -170} {1e8 -20 -200}
}

# Shift every phase of a curve by an angle
proc turned {points degrees} {
    return [lmap point $points {
        lassign $point frequency gain phase
        list $frequency $gain [expr {$phase + $degrees}]
    }]
}

# The gain falls through 0 dB halfway from 1 to 10 MHz in dB, so at
# sqrt(10) MHz = 3.1623 MHz, where the phase is -110 degrees (PM 70). It rises
# through 0 dB below 20 MHz and falls again below 40 MHz, three crossings in
# all. The phase first reaches -180 a third of the way from 40 to 100 MHz,
# where the gain is -5 - 15/3 = -10 dB.
test local-3.1 {judge counts three crossings and reads the first} -body {
    set found [localloop::judge $threeCrossings]
    report [near $found local_crossings 3 0] \
        [near $found local_f0_mhz 3.16228 1e-5] \
        [near $found local_pm_deg 70 1e-9] \
        [near $found local_gm_db 10 1e-9] \
        [absent $found note]
} -result {}

test local-3.2 {judge gives no figure for a loop gain that starts below 0 dB} -body {
    set found [localloop::judge {{1e3 -3 90} {1e6 10 -100} {1e7 -10 -120}}]
    list [dict keys $found] [string match "*starts at -3 dB, below 0 dB*" [dict get $found note]]
} -result {note 1}

test local-3.3 {judge gives only the count and a note for a loop gain that never crosses} -body {
    set found [localloop::judge {{1e3 20 90} {1e6 15 -90} {1e10 3 -170}}]
    list [dict keys $found] [dict get $found local_crossings] \
        [string match "*never falls through 0 dB*" [dict get $found note]]
} -result {{local_crossings note} 0 1}

test local-3.4 {judge gives the same margins for a phase a whole turn away} -body {
    set messages {}
    foreach degrees {-360 360} {
        set found [localloop::judge [turned $threeCrossings $degrees]]
        lappend messages [near $found local_f0_mhz 3.16228 1e-5] \
            [near $found local_pm_deg 70 1e-9] \
            [near $found local_gm_db 10 1e-9]
    }
    report {*}$messages
} -result {}

# The phase at the crossing, halfway from 1 to 10 MHz, is -200 degrees.
test local-3.5 {judge gives a negative margin for a crossing past -180 degrees} -body {
    set found [localloop::judge {{1e3 20 90} {1e6 10 -190} {1e7 -10 -210} {1e8 -30 -250}}]
    report [near $found local_crossings 1 0] \
        [near $found local_pm_deg -20 1e-9] \
        [near $found local_gm_db 0 0]
} -result {}

# The phase first reaches -180 halfway from 20 to 30 MHz, where the gain is
# -22 dB. It comes back to -170 and reaches -180 again a fifth of the way
# from 60 to 100 MHz, at -12.4 dB, which the bench must not read.
test local-3.6 {judge reads the gain margin at the first -180 degree point above the crossing} -body {
    set found [localloop::judge {
        {1e3 20 80} {1e6 10 -100} {1e7 -10 -120} {2e7 -20 -170} {3e7 -24 -190}
        {4e7 -18 -170} {6e7 -12 -175} {1e8 -14 -200}
    }]
    report [near $found local_crossings 1 0] \
        [near $found local_pm_deg 70 1e-9] \
        [near $found local_gm_db 22 1e-9]
} -result {}

# Reading the curve
test local-4.1 {curve refuses a missing file} -body {
    localloop::curve $scratch/none.txt
} -returnCodes error -match glob -result {cannot read */none.txt}

test local-4.2 {curve refuses a garbled line} -body {
    localloop::curve [scratchFile garbled.txt " 1e3 20 1e3 80\n 1e4 abc 1e4 70\n 1e5 10 1e5 60\n"]
} -returnCodes error -match glob -result {unexpected line in */garbled.txt:  1e4 abc 1e4 70}

test local-4.3 {curve refuses an empty file} -body {
    localloop::curve [scratchFile empty.txt ""]
} -returnCodes error -match glob -result {no loop gain in */empty.txt}

# Failing runs
test local-5.1 {local loop bench fails without SIGNOFF_NETLIST} -body {
    lassign [localBench local-5.1 local_macro.spice SIGNOFF_NETLIST ""] status output
    list $status [string match "*local_loop: SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

# ngspice finds no model no_such_nfet and names the line in its error.
test local-5.2 {local loop bench fails when ngspice cannot simulate the deck} -body {
    lassign [localBench local-5.2 local_unknown_model.spice] status output
    list $status [string match "*local_loop: ngspice failed: Error on line*" $output] \
        [file exists $scratch/local-5.2/loop.txt]
} -result {1 1 0}

# The stand-in writes a good loop gain, so only its error line can fail the run.
test local-5.3 {local loop bench fails on an ngspice error that exits 0} -body {
    file mkdir $scratch/local-5.3/bin
    file copy -force $cases/local_ngspice_error_exit0 $scratch/local-5.3/bin/ngspice
    lassign [localBench local-5.3 local_macro.spice PATH $scratch/local-5.3/bin:$env(PATH)] status output
    list $status [string match "*local_loop: ngspice failed: Error: no such vector i1*" $output] \
        [string match "*local_f0_mhz*" $output]
} -result {1 1 0}

cleanupTests
