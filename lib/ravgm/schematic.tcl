# xschem schematics of the OTA

namespace eval ravgm::schematic {
    variable xschem xschem
    variable directions {vdd inout vss inout inp in inn in out out ibias in}

    # Rows of the drawing, by stage
    variable rows {
        {mb1 mb2 mb3 m5 ms m10 mf5}
        {m1 m2 m3 m4 m6 m7}
        {m8 m9 mf1 mf2 mf3 mf4}
        {mo1 mo2 mo3 mo4}
    }
}

# Read the kit's schematic data
proc ravgm::schematic::Kit {kit} {
    set data [ravgm::kit::load $kit]
    foreach {key fields} {xschem {rcfile library pins} cc {area grow edge grid symbol pins attributes}} {
        foreach field $fields {
            if {![dict exists $data $key $field]} {
                error "kit file of $kit gives no $field in its '$key' entry"
            }
        }
    }
    return $data
}

# Read a sizing file for the schematic
# Every device of the OTA must be there with a kit device, a length and a
# whole number of fingers of the kit's width.
proc ravgm::schematic::sizing {kit path} {
    set nets $ravgm::nodal::topology
    set data [Kit $kit]
    set text [ravgm::size::choice $path]
    if {[dict exists $text kit] && [dict get $text kit] ne $kit} {
        error "sizing file $path is of kit [dict get $text kit], not $kit"
    }
    foreach key {cc devices} {
        if {![dict exists $text $key]} {
            error "sizing file $path has no $key"
        }
    }
    set devices [dict get $text devices]
    if {[catch {dict size $devices}]} {
        error "sizing file $path: devices is not a list of names and values"
    }
    foreach device [lsort -unique [concat [dict keys $nets] [dict keys $devices]]] {
        if {![dict exists $nets $device]} {
            error "sizing file $path: device $device is not a device of the OTA"
        }
        if {![dict exists $devices $device]} {
            error "sizing file $path has no device $device"
        }
        set entry [dict get $devices $device]
        foreach key {device w l nf} {
            if {![dict exists $entry $key]} {
                error "sizing file $path: device $device has no $key"
            }
        }
        ravgm::kit::device $kit [dict get $entry device]
        foreach key {w l} {
            if {![ravgm::gmid::Number [dict get $entry $key]] || [dict get $entry $key] <= 0} {
                error "sizing file $path: device $device has $key '[dict get $entry $key]'"
            }
        }
        if {[catch {ravgm::kit::finger $kit [dict get $entry w] [dict get $entry nf]} message]} {
            error "sizing file $path: device $device: $message"
        }
    }
    set sizing [dict create cc [dict get $text cc] devices $devices path $path refused [Refused $path $text]]
    if {[dict exists $text spec]} {
        dict set sizing spec [dict get $text spec]
    }
    return $sizing
}

# List the rules on which a sizing file was refused
# The result is "unjudged" for a file without a verdict. A file's verdict
# must agree with its verdicts, so that a hand-edited file is not drawn as
# something it is not.
proc ravgm::schematic::Refused {path text} {
    set has [list [dict exists $text verdict] [dict exists $text verdicts]]
    if {$has eq {0 0}} {
        return unjudged
    }
    if {$has ne {1 1}} {
        error "sizing file $path has [expr {[lindex $has 0] ? "a verdict but no verdicts" : "verdicts but no verdict"}]"
    }
    set rules {}
    foreach verdict [dict get $text verdicts] {
        if {[dict get $verdict verdict] eq "fail"} {
            lappend rules [dict get $verdict rule]
        }
    }
    set rules [lsort -unique $rules]
    set verdict [dict get $text verdict]
    if {$verdict ni {accepted refused}} {
        error "sizing file $path has verdict '$verdict', not accepted or refused"
    }
    if {($verdict eq "refused") != ([llength $rules] > 0)} {
        error "sizing file $path has verdict $verdict with [llength $rules] failing rules"
    }
    return $rules
}

# Read the schematic and cells entries of a sign-off file's [library] table
# Only the one-line forms of either entry are read. Any other form is
# refused rather than read in part.
proc ravgm::schematic::Library {toml} {
    set channel [open $toml]
    set lines [split [read $channel] \n]
    close $channel
    set patterns {schematic {"([^"\\]+)"} cells {\[([^]]*)\]}}
    set found {schematic {} cells {}}
    set table ""
    foreach line $lines {
        if {[regexp {^\s*\[\[?\s*([^]]*?)\s*\]} $line -> table]} continue
        if {$table ne "library" || ![regexp {^\s*(schematic|cells)\s*=} $line -> key]} continue
        if {![regexp "^\\s*$key\\s*=\\s*[dict get $patterns $key]\\s*(#.*)?\$" $line -> value]} {
            error "$toml: cannot read the line '$line'"
        }

        # Take the names of a cells array, which may end in a comma
        if {$key eq "cells"} {
            set names {}
            foreach item [split $value ,] {
                set item [string trim $item]
                if {$item eq ""} continue
                if {![regexp {^"([^"\\]+)"$} $item -> name]} {
                    error "$toml: cannot read the line '$line'"
                }
                lappend names $name
            }
            set value $names
        }
        dict lappend found $key $value
    }
    return $found
}

# Name the netlist that a sign-off file signs off as the OTA
# The path is read from the schematic entry of the file's [library] table,
# with {cell} standing for the cell's name. It must exist under the tree
# that holds the file, which is the project's root unless another is given,
# and the table must list the cell ota. An empty result means that there
# is no sign-off file.
proc ravgm::schematic::signedOff {toml {top ""}} {
    if {$top eq ""} {
        set top $ravgm::kit::root
    }
    if {![file exists $toml]} {
        return ""
    }
    set found [Library $toml]

    # Check the entries
    foreach key {schematic cells} {
        set count [llength [dict get $found $key]]
        if {$count > 1 || ($key eq "schematic" && $count == 0)} {
            error "$toml has $count $key entries in its \[library\] table, not one"
        }
    }
    set path [string map {\{cell\} ota} [lindex [dict get $found schematic] 0]]
    if {![file isfile [file join $top $path]]} {
        error "$toml signs off $path, which does not exist"
    }
    if {"ota" ni [lindex [dict get $found cells] 0]} {
        error "$toml does not list the cell ota in its \[library\] table"
    }
    return $path
}

# Give a path from the project's root where it lies inside it
# An absolute path is not normalized, because that would follow a linked
# folder of the tree out of the root.
proc ravgm::schematic::Relative {path} {
    set root [file split $ravgm::kit::root]
    set parts [file split [file join [pwd] $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# Write the note that tells the schematic from the signed-off block
# The note is a code element, so that it shows on the sheet and goes into
# the netlist as comment lines of the subcircuit.
proc ravgm::schematic::Note {kit sizing toml} {
    set source [Relative [dict get $sizing path]]
    set refused [dict get $sizing refused]
    if {$refused eq "unjudged"} {
        set lines [list "* Sizing of $kit drawn from $source, which holds no verdict of ravgm size."]
    } elseif {[llength $refused]} {
        set lines [list "* Closest candidate of ravgm size on $kit, drawn from $source." \
            "* ravgm size refused it on [join $refused {, }]."]
    } else {
        set lines [list "* Sizing of ravgm size on $kit, drawn from $source." \
            "* ravgm size accepted it on every rule."]
    }
    set signed [signedOff $toml]
    set file [Relative $toml]
    if {$signed eq ""} {
        lappend lines "* It is not a signed-off block. No OTA of $kit is signed off, as $file does not exist."
    } else {
        lappend lines "* It is not the signed-off block, which is $signed, the schematic of $file."
    }
    set text [join $lines \n]
    if {[regexp {[\{\}"\\]} $text]} {
        error "the note of the schematic cannot hold braces, quotes or backslashes: $text"
    }
    return [format {C {code_shown.sym} -400 -1300 0 0 {name=note only_toplevel=false value="%s"}} $text]
}

# Work out the side of a square Miller capacitor
# The side is rounded to the kit's grid.
proc ravgm::schematic::side {kit cc} {
    set entry [dict get [Kit $kit] cc]
    foreach key {area grow edge grid} {
        set $key [dict get $entry $key]
    }
    if {![ravgm::gmid::Number $cc] || $cc <= 0} {
        error "Cc of '$cc' is not a capacitance"
    }
    set b [expr {2 * $area * $grow + 4 * $edge}]
    set c [expr {$area * $grow ** 2 - $cc}]
    set exact [expr {(-$b + sqrt($b ** 2 - 4 * $area * $c)) / (2 * $area)}]
    return [format %.6g [expr {$grid * round($exact / $grid)}]]
}

# Give the capacitance of a square Miller capacitor
proc ravgm::schematic::capacitance {kit side} {
    set entry [dict get [Kit $kit] cc]
    foreach key {area grow edge} {
        set $key [dict get $entry $key]
    }
    return [expr {$area * ($side + $grow) ** 2 + 4 * $edge * $side}]
}

# Find the pins of a kit symbol
# The result maps each pin's name to its point.
proc ravgm::schematic::Pins {kit symbol} {
    set path [file join [ravgm::kit::expand [dict get [Kit $kit] xschem library]] $symbol]
    if {![file isfile $path]} {
        error "kit $kit has no xschem symbol $path"
    }
    return [SymbolPins $path]
}

# Read the pin points of a symbol file, each the middle of its pin box
proc ravgm::schematic::SymbolPins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $pins
}

# Fill in a kit's attribute template
proc ravgm::schematic::Attributes {template values} {
    set map {}
    dict for {key value} $values {
        lappend map <$key> $value
    }
    return [string map $map $template]
}

# Write a symbol placed at a point with a label on each pin
proc ravgm::schematic::Place {kit symbol x y attributes pinNets} {
    set pins [Pins $kit $symbol]
    set lines [list [format "C {%s} %g %g 0 0 {%s}" $symbol $x $y $attributes]]
    set name [lindex [regexp -inline {name=(\S+)} $attributes] 1]
    foreach {pin net} $pinNets {
        if {![dict exists $pins $pin]} {
            error "symbol $symbol has no pin $pin"
        }
        lassign [dict get $pins $pin] px py
        set flip [expr {$px > 0 ? 1 : 0}]
        lappend lines [format "C {lab_pin.sym} %g %g 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}" \
            [expr {$x + $px}] [expr {$y + $py}] $flip $name $pin $net]
    }
    return $lines
}

# Write the ports of a schematic
proc ravgm::schematic::Ports {ports x y} {
    set lines {}
    set symbols {in ipin.sym out opin.sym inout iopin.sym}
    foreach {port direction} $ports {
        lappend lines [format "C {%s} %g %g 0 0 {name=p_%s lab=%s}" [dict get $symbols $direction] $x $y $port $port]
        incr y 40
    }
    return $lines
}

# Start a schematic or symbol file
proc ravgm::schematic::Header {command body} {
    return [list "v {xschem version=3.4.7 file_version=1.2" \
        "* Generated by ravgm write, do not edit. Remake it with the command below." \
        "* command: $command" "}" "G {}" {*}$body "V {}" "S {}" "E {}"]
}

# Write the OTA's schematic
proc ravgm::schematic::ota {kit sizing command} {
    variable rows
    variable directions
    set data [Kit $kit]
    set pins [dict get $data xschem pins]
    set lines [Header $command {"K {}"}]
    lappend lines {*}[Ports $directions -400 0]

    # Place the devices row by row, bias at the bottom
    set y 0
    foreach row $rows {
        set x 0
        foreach device $row {
            set entry [dict get $sizing devices $device]
            set kitDevice [ravgm::kit::device $kit [dict get $entry device]]
            set values [dict create w [format %g [dict get $entry w]] l [format %g [dict get $entry l]] \
                nf [dict get $entry nf]]
            set attributes "name=[string toupper $device] [Attributes [dict get $kitDevice attributes] $values]"
            set pinNets {}
            foreach pin $pins net [dict get $ravgm::nodal::topology $device] {
                lappend pinNets $pin $net
            }
            lappend lines {*}[Place $kit [dict get $kitDevice symbol] $x $y $attributes $pinNets]
            incr x 240
        }
        incr y -200
    }

    # Place the Miller capacitor cell
    lappend lines "C {ota_cc.sym} 1700 0 0 0 {name=xcc}"
    lappend lines {*}[SymbolLabels 1700 0 {top n1 bot out}]
    lappend lines [format "T {OTA on %s, Cc %.4g pF} -400 -900 0 0 0.4 0.4 {}" $kit [expr {[dict get $sizing cc] * 1e12}]]
    lappend lines [Note $kit $sizing [file join $ravgm::kit::root signoff ota_$kit.toml]]
    return [join $lines \n]\n
}

# Label the pins of a cell symbol that this writer drew
proc ravgm::schematic::SymbolLabels {x y pinNets} {
    set lines {}
    foreach {pin net} $pinNets {
        lassign [dict get [CellPins] $pin] px py
        lappend lines [format "C {lab_pin.sym} %g %g 0 %d {name=l_xcc_%s sig_type=std_logic lab=%s}" \
            [expr {$x + $px}] [expr {$y + $py}] [expr {$px > 0}] $pin $net]
    }
    return $lines
}

# Place the pins of the symbols that this writer draws
# Inputs go on the left, the output on the right, the supplies at the top and
# bottom, and the two plates of the capacitor cell on its left.
proc ravgm::schematic::CellPins {} {
    return {vdd {0 -80} vss {0 80} inp {-80 -20} inn {-80 20} ibias {-80 60} out {80 0}
        top {-60 -20} bot {-60 20}}
}

# Write a symbol with a box and its pins
proc ravgm::schematic::symbol {ports command} {
    set body [list "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} "}"]
    set lines [Header $command $body]
    set pins [CellPins]
    lappend lines "L 4 -60 -60 60 -60 {}" "L 4 60 -60 60 60 {}" "L 4 60 60 -60 60 {}" "L 4 -60 60 -60 -60 {}"
    foreach {port direction} $ports {
        lassign [dict get $pins $port] x y
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port $direction]
        # Draw the pin's stub to the box
        set ex [expr {$x == 0 ? 0 : ($x < 0 ? -60 : 60)}]
        set ey [expr {$x == 0 ? ($y < 0 ? -60 : 60) : $y}]
        lappend lines [format "L 4 %g %g %g %g {}" $x $y $ex $ey]
        lappend lines [format "T {%s} %g %g 0 0 0.2 0.2 {}" $port [expr {$ex == 0 ? 5 : $ex + ($ex < 0 ? 5 : -30)}] \
            [expr {$ey - 10}]]
    }
    lappend lines "T {@symname} -40 -10 0 0 0.25 0.25 {}" "T {@name} -40 -80 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

# Write the Miller capacitor's schematic
proc ravgm::schematic::cc {kit sizing command} {
    set entry [dict get [Kit $kit] cc]
    set side [side $kit [dict get $sizing cc]]
    set attributes "name=C1 [Attributes [dict get $entry attributes] [dict create side $side]]"
    set lines [Header $command {"K {}"}]
    lappend lines {*}[Ports {top inout bot inout} -200 0]
    lassign [dict get $entry pins] top bot
    lappend lines {*}[Place $kit [dict get $entry symbol] 0 0 $attributes [list $top top $bot bot]]
    lappend lines [format "T {Cc %.4g pF, %g by %g um} -200 -120 0 0 0.3 0.3 {}" \
        [expr {[capacitance $kit $side] * 1e12}] $side $side]
    return [join $lines \n]\n
}

# Write the xschem setup of the written views
# It sources the kit's own rc file and puts its own folder on the library
# path, so that the cell symbols are found wherever xschem starts. The kit
# rc files read their PDK's folder from the PDK variable of the shell, which
# may name another kit, so PDK is set to the folder of the kit's rc file.
proc ravgm::schematic::rcfile {kit command} {
    set lines [RcHead $kit "the OTA" $command]
    lappend lines {append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]}
    return [join $lines \n]\n
}

# Give the first lines of a written xschemrc, which source the kit's own
proc ravgm::schematic::RcHead {kit what command} {
    set path [dict get [Kit $kit] xschem rcfile]
    if {![regexp {^\$PDK_ROOT/([^/$]+)/} $path -> pdk]} {
        error "kit file of $kit gives the xschem rcfile $path, which is not in a PDK folder under \$PDK_ROOT"
    }
    set kitFile [regsub -all {\$(\w+)} $path {$env(\1)}]
    return [list "# xschem setup of $what on $kit" \
        "# Generated by ravgm write, do not edit. Remake it with the command below." \
        "# command: $command" "" \
        "set env(PDK) $pdk" \
        "source $kitFile"]
}

# Write the schematics, symbols and xschem setup of a sizing
# Nothing is written unless every file can be made.
proc ravgm::schematic::write {kit path out command} {
    variable directions
    set sizing [sizing $kit $path]
    set files [dict create \
        ota.sch [ota $kit $sizing $command] \
        ota.sym [symbol $directions $command] \
        ota_cc.sch [cc $kit $sizing $command] \
        ota_cc.sym [symbol {top inout bot inout} $command] \
        xschemrc [rcfile $kit $command]]
    set written {}
    dict for {name text} $files {
        lappend written [ravgm::kit::save $text [file join $out $name]]
    }
    return $written
}

# Netlist a schematic with xschem in batch
# xschem starts with the xschemrc beside the schematic, as a designer's
# xschem does in that folder. It needs a ~/.xschem folder, or it may exit
# without a netlist, and an undo kept in memory, so that runs that start
# together do not share files. xschem writes into a folder of its own, and
# only a netlist that passes every check is moved into place, so that a
# failed run leaves no netlist for make to take as made.
proc ravgm::schematic::netlist {kit schematic out} {
    Kit $kit
    if {![file isfile $schematic]} {
        error "no schematic $schematic"
    }
    set rcfile [file join [file dirname $schematic] xschemrc]
    if {![file isfile $rcfile]} {
        error "no xschemrc beside $schematic; remake the views with ravgm write --kit $kit"
    }
    set name [file rootname [file tail $schematic]]
    return [Batch $schematic $rcfile $name [file join $out $name.spice] 1]
}

# Run xschem in batch on a schematic and move the netlist to its target
# The netlist goes into a folder of its own and moves to the target only
# after every check, so a failed run leaves no netlist behind. The extra
# words are a command that checks the netlist further.
proc ravgm::schematic::Batch {schematic rcfile name target subckt {extra ""}} {
    variable xschem
    if {[auto_execok [lindex $xschem end]] eq ""} {
        error "xschem is not on PATH"
    }
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # Clear the last run
    set out [file dirname $target]
    set run [file rootname $target].xschem
    set log [file rootname $target].xschem.log
    file mkdir $out
    file delete -force $target $run $log

    # Run xschem and check what it wrote
    set setup "set top_is_subckt $subckt; set undo_type memory"
    set code [catch {exec {*}$xschem -n -s -q -x -l [file normalize $log] --rcfile [file normalize $rcfile] \
        --tcl $setup -o [file normalize $run] [file normalize $schematic] < /dev/null 2>@1} output]
    set written [file join $run $name.spice]
    if {[catch {
        Checked $schematic $code $output $log $written
        if {$extra ne ""} {
            {*}$extra $schematic $written
        }
    } message]} {
        file delete -force $run
        error $message
    }
    file rename $written $target
    file delete -force $run
    return $target
}

# Check an xschem run from its exit, output, log and netlist
# A missing symbol is only logged, and xschem still exits with 0, so every
# log line that is not one of its start-up lines fails the run.
proc ravgm::schematic::Checked {schematic code output log netlist} {
    if {$code || [string trim $output] ne ""} {
        error "xschem [expr {$code ? "failed" : "printed"}] on $schematic: [string trim $output]"
    }
    if {![file isfile $log]} {
        error "xschem wrote no log $log"
    }
    set channel [open $log]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {![regexp {^Using run time directory XSCHEM_SHAREDIR = |^Sourcing \S+ init file$} $line]} {
            error "xschem on $schematic logged '[string trim $line]'; the log is $log"
        }
    }
    if {![file isfile $netlist]} {
        error "xschem wrote no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        error "xschem netlist of $schematic: [string trim $line]"
    }
}

# Read the devices of a netlist that xschem wrote
# Each kit device is read back with its total width and length in um and its
# finger count, through the attributes that the kit gives its symbol.
proc ravgm::schematic::devices {kit path} {
    set data [Kit $kit]
    set models {}
    dict for {device entry} [dict get $data devices] {
        dict set models [string tolower [dict get $entry model]] $device
    }
    set found {}
    foreach line [ravgm::opmodel::Lines $path] {
        set words [ravgm::opmodel::Words $line]
        lassign [ravgm::opmodel::Instance $words] nodes model
        if {![dict exists $models [string tolower $model]]} continue
        set device [dict get $models [string tolower $model]]
        set name [string tolower [string range [lindex $words 0] 1 end]]
        set entry [dict create device $device nodes $nodes]
        foreach pair [dict get $data devices $device attributes] {
            lassign [split $pair =] key template
            if {![regexp {^<(w|l|nf)>(.*)$} $template -> field suffix]} continue
            set value [lindex [regexp -inline "(?:^|\\s)$key=(\\S+)" $line] 1]
            if {$value eq "" || ![string match *$suffix $value]
                || ![ravgm::gmid::Number [set number [string range $value 0 end-[string length $suffix]]]]} {
                error "$path: device $name has no number in $key, found '$value'"
            }
            dict set entry $field [expr {$number * 1.0}]
        }
        dict set found $name $entry
    }
    return $found
}
