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
    foreach name {ota.sch ota.sym ota_cc.sch ota_cc.sym xschemrc} {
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
} -result {{} {XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=28.28 L=28.28 MF=1 m=1}}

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
    expr {abs($pf / 1.617 - 1) < 0.005 ? "within 0.5 percent" : "$pf pF"}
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

test schematic-3.5 {a schematic whose cell symbol is missing fails to netlist and leaves no netlist} -body {
    file mkdir $scratch/lost
    foreach name {ota.sch ota.sym ota_cc.sch xschemrc} {
        file copy -force $scratch/sky130/$name $scratch/lost/$name
    }
    list [catch {ravgm::schematic::netlist sky130 $scratch/lost/ota.sch $scratch/lost/netlist} message] $message \
        [glob -nocomplain -tails -directory $scratch/lost/netlist *.spice]
} -match glob -result {1 {xschem on */lost/ota.sch logged 'l_s_d(): Symbol not found: ota_cc.sym'*} {}}

test schematic-3.6 {a missing schematic is named} -body {
    ravgm::schematic::netlist sky130 $scratch/none.sch $scratch/none
} -returnCodes error -match glob -result {no schematic */none.sch}

test schematic-3.7 {a netlist value without its unit is refused on read-back} -body {
    set path [scratchFile garbled.spice ".subckt ota a b\nXM1 d g s b sg13_lv_nmos w=5 l=1u ng=1 m=1\n.ends\n"]
    ravgm::schematic::devices sg13g2 $path
} -returnCodes error -result "[file join $scratch garbled.spice]: device m1 has no number in w, found '5'"

test schematic-3.8 {a schematic without its xschemrc is refused with the file named} -body {
    file mkdir $scratch/norc
    foreach name {ota.sch ota.sym ota_cc.sch ota_cc.sym} {
        file copy -force $scratch/sky130/$name $scratch/norc/$name
    }
    ravgm::schematic::netlist sky130 $scratch/norc/ota.sch $scratch/norc/netlist
} -returnCodes error -match glob -result {no xschemrc beside */norc/ota.sch;*}

# Write the SKY130 views with one device on a symbol that does not exist
proc lostSymbol {folder} {
    file mkdir $folder
    foreach name {ota.sym ota_cc.sch ota_cc.sym xschemrc} {
        file copy -force $::scratch/sky130/$name $folder/$name
    }
    set channel [open $::scratch/sky130/ota.sch]
    set text [read $channel]
    close $channel
    set text [regsub {sky130_fd_pr/nfet_01v8.sym(\} \S+ \S+ \S+ \S+ \{name=MB1 )} $text {sky130_fd_pr/nfet_01v8_none.sym\1}]
    if {![string match *nfet_01v8_none.sym* $text]} {
        error "MB1 is not on nfet_01v8.sym in the written schematic"
    }
    set channel [open $folder/ota.sch w]
    puts -nonewline $channel $text
    close $channel
}

test schematic-3.9 {ravgm netlist fails twice on a missing device symbol and leaves no netlist} -body {
    puts "schematic: ravgm netlist on a missing device symbol"
    lostSymbol $scratch/nosymbol
    set out $scratch/nosymbol/netlist
    scratchFile nosymbol/netlist/ota.spice "* stale netlist of an earlier run\n"
    set runs {}
    foreach run {1 2} {
        set code [catch {tool tclsh $root/bin/ravgm netlist --kit sky130 --schematic $scratch/nosymbol/ota.sch \
            --out $out 2>@1} output]
        lappend runs $code [string match "*Symbol not found: sky130_fd_pr/nfet_01v8_none.sym*" $output] \
            [glob -nocomplain -tails -directory $out *.spice]
    }
    set runs
} -result {1 1 {} 1 1 {}}

# Copy what make needs to netlist the SKY130 views into a tree of its own
# bin, lib, the Makefile and the SKY130 design folder are copied, and the
# rest is linked.
proc makeTree {name} {
    set top $::scratch/$name
    file delete -force $top
    file mkdir $top/designs/ota
    foreach tail {Makefile bin lib} {
        file copy $::root/$tail $top/$tail
    }
    foreach tail {kits data signoff} {
        file link -symbolic $top/$tail $::root/$tail
    }
    foreach path [glob -directory $::root/designs/ota *] {
        set tail [file tail $path]
        if {$tail eq "sky130"} {
            file copy $path $top/designs/ota/$tail
        } else {
            file link -symbolic $top/designs/ota/$tail $path
        }
    }
    return $top
}

# Run make in a tree and give its exit, the lines that name a file and whether a netlist is left
proc makeRun {top pattern args} {
    set code [catch {tool make -C $top {*}$args 2>@1} output]
    set lines [lsearch -all -inline -glob [split $output \n] $pattern]
    return [list [expr {$code != 0}] [llength $lines] [file exists $top/build/xschem/sky130/ota.spice]]
}

test schematic-3.10 {make netlists fails twice on a missing device symbol and leaves no netlist} -body {
    puts "schematic: make netlists on a missing device symbol"
    set top [makeTree make_symbol]
    lostSymbol $top/designs/ota/sky130
    list [makeRun $top *nfet_01v8_none.sym* netlists] [makeRun $top *nfet_01v8_none.sym* netlists]
} -result {{1 1 0} {1 1 0}}

test schematic-3.11 {make netlists and make agree name a missing ota.sch} -body {
    puts "schematic: make netlists and agree without ota.sch"
    set top [makeTree make_missing]
    file delete $top/designs/ota/sky130/ota.sch
    list [makeRun $top "missing designs/ota/sky130/ota.sch;*" netlists] \
        [makeRun $top "missing designs/ota/sky130/ota.sch;*" agree KIT=sky130]
} -result {{1 1 0} {1 1 0}}

# Run xschem in batch in a folder as a designer would
# Gives the rc file that xschem sourced last, the lines of its log past
# start-up and the missing cells of its netlist.
proc designerRun {folder out args} {
    file delete -force $out
    file mkdir $out
    set here [pwd]
    cd $folder
    try {
        tool xschem -n -s -q -x -l $out/xschem.log --tcl "set undo_type memory" -o $out {*}$args < /dev/null
    } finally {
        cd $here
    }
    set channel [open $out/xschem.log]
    set log [split [string trim [read $channel]] \n]
    close $channel
    set sourced [file normalize [file join $folder [lindex [regexp -all -inline -line {^Sourcing (\S+) init file$} [join $log \n]] end]]]
    set other [lsearch -all -inline -regexp -not $log {^Using run time directory |^Sourcing \S+ init file$}]
    set missing [lsearch -all -inline -glob [ravgm::opmodel::Lines $out/ota.spice] *MISSING*]
    return [list $sourced $other $missing]
}

test schematic-3.12 {the committed SKY130 views open with no missing symbol from the root and from their folder} -body {
    puts "schematic: xschem on the committed views from the root and from designs/ota/sky130"
    list [designerRun $root $scratch/designer/root --rcfile designs/ota/sky130/xschemrc designs/ota/sky130/ota.sch] \
        [designerRun $root/designs/ota/sky130 $scratch/designer/folder ota.sch]
} -result [lrepeat 2 [list [file normalize $root/designs/ota/sky130/xschemrc] {} {}]]

# Read the note of a schematic, or its comment lines in a netlist
proc noteLines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[file extension $path] eq ".sch"} {
        return [split [lindex [regexp -inline {\{name=note only_toplevel=false value="([^"]*)"\}} $text] 1] \n]
    }
    return [lsearch -all -inline -regexp [split $text \n] {^\* (Closest|Sizing|ravgm|It is)}]
}

# Write a copy of the committed sizing with its text mapped
proc mappedSizing {name map} {
    set channel [open $::sizing]
    set text [read $channel]
    close $channel
    return [scratchFile $name [string map $map $text]]
}

test schematic-4.1 {the SKY130 schematic and its netlist say that it is the refused closest candidate and name the signed-off netlist} -body {
    set rules [lsort -unique [lmap verdict [dict get [ravgm::size::choice $sizing] verdicts] {
        if {[dict get $verdict verdict] ne "fail"} continue
        dict get $verdict rule
    }]]
    set wanted [list "* Closest candidate of ravgm size on sky130, drawn from designs/ota/sky130/sizing.tcl." \
        "* ravgm size refused it on [join $rules {, }]." \
        "* It is not the signed-off block, which is designs/ota/sky130/ota.spice, the schematic of signoff/ota_sky130.toml."]
    list [expr {[llength $rules] > 0}] [expr {[noteLines $scratch/sky130/ota.sch] eq $wanted}] \
        [expr {[noteLines $scratch/sky130/netlist/ota.spice] eq $wanted}]
} -result {1 1 1}

test schematic-4.2 {xschem draws the note on the SKY130 sheet} -body {
    puts "schematic: xschem plots the SKY130 sheet"
    set plot $scratch/sky130/ota.svg
    file delete $plot
    tool xschem -q -x -l $scratch/sky130/plot.log --rcfile $scratch/sky130/xschemrc --svg --plotfile $plot \
        $scratch/sky130/ota.sch < /dev/null
    set channel [open $plot]
    set text [read $channel]
    close $channel
    set drawn [lmap {- line} [regexp -all -inline -line {<text [^>]*>(\* [^<]*)</text>} $text] {set line}]
    set note [noteLines $scratch/sky130/ota.sch]
    list [llength $note] [expr {$drawn eq $note}]
} -result {3 1}

test schematic-4.3 {a sizing whose every verdict passes is drawn as accepted, with no refusal} -body {
    set path [mappedSizing accepted.tcl {"verdict fail" "verdict pass" "verdict refused" "verdict accepted"}]
    set text [ravgm::schematic::ota sky130 [ravgm::schematic::sizing sky130 $path] x]
    list [string match *refused* $text] [string match "*ravgm size accepted it on every rule.*" $text] \
        [string match "*It is not the signed-off block, which is designs/ota/sky130/ota.spice,*" $text]
} -result {0 1 1}

test schematic-4.4 {a sizing whose verdict disagrees with its verdicts is refused, in both orders} -body {
    set refused [mappedSizing refused.tcl {"verdict fail" "verdict pass"}]
    set accepted [mappedSizing accepted_failing.tcl {"verdict refused" "verdict accepted"}]
    list [catch {ravgm::schematic::sizing sky130 $refused} one] $one \
        [catch {ravgm::schematic::sizing sky130 $accepted} two] $two
} -match glob -result {1 {sizing file */refused.tcl has verdict refused with 0 failing rules} 1 {sizing file */accepted_failing.tcl has verdict accepted with * failing rules}}

test schematic-4.5 {a sizing with a verdict and no verdicts, or an unknown verdict, is refused} -body {
    set channel [open $sizing]
    set text [read $channel]
    close $channel
    set short [scratchFile short_verdicts.tcl [regsub {\nverdicts \{.*$} $text \n]]
    set odd [mappedSizing odd.tcl {"verdict refused" "verdict maybe"}]
    list [catch {ravgm::schematic::sizing sky130 $short} one] $one [catch {ravgm::schematic::sizing sky130 $odd} two] $two
} -match glob -result {1 {sizing file */short_verdicts.tcl has a verdict but no verdicts} 1 {sizing file */odd.tcl has verdict 'maybe', not accepted or refused}}

test schematic-4.6 {a sizing without a verdict says so, and a kit without a sign-off file says that none is signed off} -body {
    set channel [open $scratch/sg13g2/ota.sch]
    set text [read $channel]
    close $channel
    list [string match "*Sizing of sg13g2 drawn from build/tests/schematic/sg13g2/sizing.tcl, which holds no verdict of ravgm size.*" $text] \
        [string match "*No OTA of sg13g2 is signed off, as signoff/ota_sg13g2.toml does not exist.*" $text] \
        [string match *refused* $text]
} -result {1 1 0}

test schematic-4.7 {the signed-off netlist is read from the library table of a sign-off file} -body {
    list [ravgm::schematic::signedOff $cases/schematic_cell.toml] [ravgm::schematic::signedOff $root/signoff/ota_sky130.toml] \
        [ravgm::schematic::signedOff $cases/none.toml]
} -result {designs/ota/sky130/ota.spice designs/ota/sky130/ota.spice {}}

test schematic-4.8 {a sign-off file with no, two, unread or absent schematics in its library, or without the cell ota, is refused} -body {
    set paths [lmap name {outside twice quoted absent} {file join $cases schematic_$name.toml}]
    lappend paths [scratchFile schematic_nocell.toml "\[library\]\ncells = \[\"ota_cc\"\]\nschematic = \"designs/ota/sky130/{cell}.spice\"\n"]
    lmap path $paths {
        catch {ravgm::schematic::signedOff $path} message
        string map [list $cases/ "" $scratch/ ""] $message
    }
} -result {{schematic_outside.toml has 0 schematic entries in its [library] table, not one} {schematic_twice.toml has 2 schematic entries in its [library] table, not one} {schematic_quoted.toml: cannot read the line 'schematic = 'designs/ota/sky130/{cell}.spice''} {schematic_absent.toml signs off designs/ota/sky130/ota_none.spice, which does not exist} {schematic_nocell.toml does not list the cell ota in its [library] table}}

test schematic-4.9 {a note that would break the schematic's quoting is refused} -body {
    ravgm::schematic::Note sky130 [dict create path {/tmp/odd"name.tcl} refused {}] $cases/none.toml
} -returnCodes error -match glob -result {the note of the schematic cannot hold braces, quotes or backslashes:*}

cleanupTests
