# Schematics written by ravgm and netlisted by xschem

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/schematic
file delete -force $scratch
file mkdir $scratch
set sizing $root/designs/ota/sky130/sizing.tcl

# Compare the devices of a netlist with those of a sizing
# Each device must be there with its kit device, width, length, finger
# count and nets, and no other device may be.
proc sameDevices {kit netlist sizing} {
    set read [ravgm::schematic::devices $kit $netlist]
    set wanted [dict get [ravgm::schematic::sizing $kit $sizing] devices]
    set found {}
    foreach device [lsort -unique [concat [dict keys $read] [dict keys $wanted]]] {
        if {![dict exists $read $device] || ![dict exists $wanted $device]} {
            lappend found "$device is in only one of the netlist and the sizing"
            continue
        }
        foreach key {device w l nf} {
            set mine [dict get $read $device $key]
            set theirs [dict get $wanted $device $key]
            if {$key eq "device" ? $mine ne $theirs : abs($mine - $theirs) > 1e-9 * $theirs} {
                lappend found "$device has $key $mine, where the sizing gives $theirs"
            }
        }
        if {[dict get $read $device nodes] ne [dict get $ravgm::nodal::topology $device]} {
            lappend found "$device is wired to [dict get $read $device nodes]"
        }
    }
    return $found
}

# Read the Miller capacitor line of a netlist
proc capacitor {netlist model} {
    foreach line [ravgm::opmodel::Lines $netlist] {
        if {[string match -nocase "* $model *" $line]} {
            return $line
        }
    }
    return ""
}

# Write a sizing file of the devices that design gives a choice
proc designed {kit choice cc name} {
    set spec [ravgm::size::spec $::root/designs/ota/spec.tcl]
    set points [ravgm::size::points $kit $spec]
    ravgm::size::tables $kit $spec [list [ravgm::size::Point $points tt]]
    set lines [list "kit $kit" "spec designs/ota/spec.tcl" "cc $cc" "choice {$choice}" "devices \{"]
    dict for {device entry} [ravgm::size::design $kit $spec $choice] {
        lappend lines "    $device {$entry}"
    }
    lappend lines "\}"
    return [scratchFile $name [join $lines \n]\n]
}

set choice {tail 3 stage3 13 fb_tail 7 sink 12 ratio_a3 5 pair_l 1 load_l 2 pair_gm_id 22 load_gm_id 14 out_l 0.5 gain_target 3.8 m6 5}

test schematic-1.1 {the committed SKY130 views are those that ravgm write makes of the committed sizing} -body {
    ravgm::schematic::write sky130 $sizing $scratch/sky130 "ravgm write --kit sky130"
    set found {}
    foreach name {ota.sch ota.sym ota_cc.sch ota_cc.sym} {
        set channel [open $scratch/sky130/$name]
        set mine [read $channel]
        close $channel
        set channel [open $root/designs/ota/sky130/$name]
        set theirs [read $channel]
        close $channel
        if {$mine ne $theirs} {
            lappend found "$name differs; run ravgm write --kit sky130"
        }
    }
    set found
} -result {}

test schematic-1.2 {xschem netlists the SKY130 schematic with every device of the sizing and its finger count} -body {
    puts "schematic: xschem netlists the SKY130 schematic"
    set netlist [ravgm::schematic::netlist sky130 $scratch/sky130/ota.sch $scratch/sky130/netlist]
    list [sameDevices sky130 $netlist $sizing] [capacitor $netlist sky130_fd_pr__cap_mim_m3_1]
} -result {{} {XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1 m=1}}

test schematic-1.3 {the subcircuit of the SKY130 netlist has the ports of the signed-off cell in order} -body {
    set ports {}
    foreach line [ravgm::opmodel::Lines $scratch/sky130/netlist/ota.spice] {
        if {[string match -nocase ".subckt *" $line]} {
            lappend ports [lrange [ravgm::opmodel::Words $line] 1 end]
        }
    }
    set ports
} -result {{ota vdd vss inp inn out ibias} {ota_cc top bot}}

test schematic-1.4 {an SG13G2 sizing is written and netlisted with its finger counts in ng} -body {
    puts "schematic: xschem netlists an SG13G2 schematic"
    set path [designed sg13g2 $choice 1.3548e-12 sg13g2/sizing.tcl]
    ravgm::schematic::write sg13g2 $path $scratch/sg13g2 "ravgm write --kit sg13g2"
    set netlist [ravgm::schematic::netlist sg13g2 $scratch/sg13g2/ota.sch $scratch/sg13g2/netlist]
    set mo4 [lsearch -inline -regexp [ravgm::opmodel::Lines $netlist] {^XMO4 }]
    list [sameDevices sg13g2 $netlist $path] [lindex [regexp -inline {w=\S+ l=\S+ ng=\d+} $mo4] 0] [capacitor $netlist cap_cmim]
} -result {{} {w=100u l=0.5u ng=20} {XC1 top bot cap_cmim w=30e-6 l=30e-6 m=1}}

# Work the side of a square capacitor by hand
# SKY130: 2 fF/um2 on a square grown by 0.15 um, so 1.63 pF needs
# sqrt(815) - 0.15 = 28.398 um. SG13G2: 1.5 fF/um2 and 0.04 fF/um of edge,
# so 30 um gives 1350 + 4.8 fF.
test schematic-2.1 {the side of Cc agrees with the kits' capacitance worked by hand} -body {
    list [ravgm::schematic::side sky130 1.63e-12] [format %.5g [ravgm::schematic::capacitance sky130 28.4]] \
        [ravgm::schematic::side sg13g2 1.3548e-12] [format %.5g [ravgm::schematic::capacitance sg13g2 30]]
} -result {28.4 1.6302e-12 30 1.3548e-12}

test schematic-2.2 {the drawn SKY130 Cc measures its sizing's Cc in the cc bench} -body {
    puts "schematic: cc bench on the written Cc cell"
    set folder $scratch/cc
    file mkdir $folder
    set text [ravgm::agree::deck sky130 tt cc [list $scratch/sky130/netlist/ota.spice] 100p]
    set log [ravgm::sweep::simulate sky130 $folder $text]
    set pf [dict get [ravgm::agree::figures $log cap_pf] cap_pf]
    expr {abs($pf / 1.63 - 1) < 0.005 ? "within 0.5 percent" : "$pf pF"}
} -result {within 0.5 percent}

test schematic-2.3 {a side that is not a capacitance is refused} -body {
    ravgm::schematic::side sky130 -1e-12
} -returnCodes error -result {Cc of '-1e-12' is not a capacitance}

# Run ravgm and report its exit, its last line and what it left in a folder
proc ravgmRun {args} {
    set code [catch {tool tclsh $::root/bin/ravgm {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} [string trim $output] ""]
    set left [glob -nocomplain -directory $::scratch/out *]
    return [list $code [lindex [split [string trim $output] \n] end] [llength $left]]
}

test schematic-3.1 {nokit stops ravgm write and ravgm agree with the kit named and nothing written} -body {
    file delete -force $scratch/out
    list [ravgmRun write --kit nokit --out $scratch/out] [ravgmRun agree --kit nokit --out $scratch/out]
} -match glob -result {{1 {ravgm write: unknown kit 'nokit';*} 0} {1 {ravgm agree: unknown kit 'nokit';*} 0}}

test schematic-3.2 {a missing sizing file stops ravgm write and ravgm agree and writes nothing} -body {
    file delete -force $scratch/out
    list [ravgmRun write --kit sky130 --sizing build/tests/schematic/none.tcl --out $scratch/out] \
        [ravgmRun agree --kit sky130 --sizing build/tests/schematic/none.tcl --out $scratch/out]
} -match glob -result {{1 {ravgm write: no sizing file */none.tcl} 0} {1 {ravgm agree: no sizing file */none.tcl} 0}}

test schematic-3.3 {a sizing without one device of the OTA is refused and writes nothing} -body {
    set channel [open $sizing]
    set text [read $channel]
    close $channel
    set path [scratchFile short.tcl [regsub -line {^\s+mo4 .*$} $text ""]]
    file delete -force $scratch/out
    list [catch {ravgm::schematic::write sky130 $path $scratch/out x} message] $message [file exists $scratch/out]
} -match glob -result {1 {sizing file */short.tcl has no device mo4} 0}

test schematic-3.4 {a device that is not a whole number of kit fingers is refused} -body {
    set channel [open $sizing]
    set text [read $channel]
    close $channel
    set path [scratchFile wide.tcl [string map {{m1   {device nfet_01v8 w 25 l 1 nf 5}} {m1   {device nfet_01v8 w 25 l 1 nf 4}}} $text]]
    ravgm::schematic::sizing sky130 $path
} -returnCodes error -match glob -result {sizing file */wide.tcl: device m1: a finger of 6.25 um is not the kit's finger width of 5 um}

test schematic-3.5 {a schematic whose cell symbol is missing fails to netlist} -body {
    file mkdir $scratch/lost
    foreach name {ota.sch ota.sym ota_cc.sch} {
        file copy -force $scratch/sky130/$name $scratch/lost/$name
    }
    ravgm::schematic::netlist sky130 $scratch/lost/ota.sch $scratch/lost/netlist
} -returnCodes error -match glob -result {xschem *ota.s*}

test schematic-3.6 {a missing schematic is named} -body {
    ravgm::schematic::netlist sky130 $scratch/none.sch $scratch/none
} -returnCodes error -match glob -result {no schematic */none.sch}

test schematic-3.7 {a netlist value without its unit is refused on read-back} -body {
    set path [scratchFile garbled.spice ".subckt ota a b\nXM1 d g s b sg13_lv_nmos w=5 l=1u ng=1 m=1\n.ends\n"]
    ravgm::schematic::devices sg13g2 $path
} -returnCodes error -result "[file join $scratch garbled.spice]: device m1 has no number in w, found '5'"

cleanupTests
