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
    set sizing [dict create cc [dict get $text cc] devices $devices path $path]
    if {[dict exists $text spec]} {
        dict set sizing spec [dict get $text spec]
    }
    return $sizing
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

# Write the schematics and symbols of a sizing
# Nothing is written unless every file can be made.
proc ravgm::schematic::write {kit path out command} {
    variable directions
    set sizing [sizing $kit $path]
    set files [dict create \
        ota.sch [ota $kit $sizing $command] \
        ota.sym [symbol $directions $command] \
        ota_cc.sch [cc $kit $sizing $command] \
        ota_cc.sym [symbol {top inout bot inout} $command]]
    set written {}
    dict for {name text} $files {
        lappend written [ravgm::kit::save $text [file join $out $name]]
    }
    return $written
}

# Netlist a schematic with xschem in batch
# The kit's rc file gives its symbols, and the schematic's folder holds the
# cell symbols. xschem needs a ~/.xschem folder, or it may exit without a
# netlist, and an undo kept in memory, so that runs that start together do
# not share files.
proc ravgm::schematic::netlist {kit schematic out} {
    variable xschem
    set data [Kit $kit]
    if {![file isfile $schematic]} {
        error "no schematic $schematic"
    }
    if {[auto_execok [lindex $xschem end]] eq ""} {
        error "xschem is not on PATH"
    }
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set folder [file normalize [file dirname $schematic]]
    set name [file rootname [file tail $schematic]]
    set target [file join $out $name.spice]
    file mkdir $out
    file delete -force $target
    set setup "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$folder"
    set code [catch {exec {*}$xschem -n -s -q -x --rcfile [ravgm::kit::expand [dict get $data xschem rcfile]] \
        --tcl $setup -o [file normalize $out] [file normalize $schematic] 2>@1} output]
    if {$code} {
        error "xschem failed on $schematic: [string trim $output]"
    }
    if {![file isfile $target]} {
        error "xschem wrote no netlist $target"
    }
    set channel [open $target]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        error "xschem netlist $target: [string trim $line]"
    }
    return $target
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
