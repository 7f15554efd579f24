#!/usr/bin/env tclsh
# Plot data of the SKY130 OTA

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ravgm

set out [file join $root build plots]
if {[llength $argv]} {
    set out [file normalize [lindex $argv 0]]
}
set netlists [lmap cell {ota ota_cc} {file join $root build extracted $cell.spice}]

# Check the extracted netlists
foreach netlist $netlists {
    if {![file isfile $netlist]} {
        puts stderr "plotdata: no extracted netlist $netlist; run make gds and signoff extract signoff/ota_sky130.toml ota ota_cc"
        exit 1
    }
}

# List the runs at tt
# Each run is a bench at one load with the lines that write its data file.
# The ac bench of ravgm agree writes loop.txt by itself.
set runs {
    loop_50p ac 50p {}
    loop_100p ac 100p {}
    loop_1n ac 1n {}
    step step 100p {
        {let vout = v(out)}
        {wrdata step.txt vout}
    }
    psrr psrr 100p {
        {let supply_rejection = -db(mag(v(out)/v(vdd)))}
        {wrdata psrr.txt supply_rejection}
    }
    noise noise 100p {
        {noise v(out) vin dec 20 0.1 10meg}
        {setplot previous}
        {wrdata noise.txt inoise_spectrum}
    }
}

file mkdir $out
foreach {name bench cload lines} $runs {
    set folder [file join $out run_$name]
    file delete -force $folder
    file mkdir $folder
    puts "plotdata: $bench bench at $cload in $folder"
    flush stdout

    # Add the data lines at the end of the control section
    set text [ravgm::agree::deck sky130 tt $bench $netlists $cload]
    if {[llength $lines]} {
        set end [string last "\n.endc\n" $text]
        if {$end < 0} {
            puts stderr "plotdata: the $bench bench has no .endc"
            exit 1
        }
        set added [join [list "set wr_singlescale" "set wr_vecnames" {*}$lines] \n]
        set text [string replace $text $end $end "\n$added\n"]
    }

    # Run it and keep its data file
    if {[catch {ravgm::sweep::simulate sky130 $folder $text} log]} {
        puts stderr "plotdata: the $bench bench failed in $folder: $log"
        exit 1
    }
    set written [expr {$bench eq "ac" ? "loop.txt" : "$bench.txt"}]
    if {![file isfile [file join $folder $written]]} {
        puts stderr "plotdata: the $bench bench wrote no $written in $folder"
        exit 1
    }
    file copy -force [file join $folder $written] [file join $out $name.txt]
    puts "plotdata: wrote [file join $out $name.txt]"
}
