# xschem testbenches of the OTA

namespace eval ravgm::bench {
    variable templates [file join $ravgm::kit::root designs ota benches]

    # Symbols of xschem's device library, by the first letter of an element
    # Each gives its pins in netlist order with their points, and the
    # attributes that its format needs besides name and value.
    variable symbols {
        v {symbol vsource.sym pins {p {0 -30} m {0 30}} extra {savecurrent=false}}
        i {symbol isource.sym pins {p {0 -30} m {0 30}} extra {}}
        c {symbol capa.sym pins {p {0 -30} m {0 30}} extra {m=1}}
        r {symbol res.sym pins {P {0 -30} M {0 30}} extra {m=1}}
        l {symbol ind.sym pins {p {0 -30} m {0 30}} extra {m=1}}
        e {symbol vcvs.sym pins {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}} extra {}}
        g {symbol vccs.sym pins {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}} extra {}}
    }

    # Cells that signoff supplies, drawn with the symbols that ravgm write makes
    variable cells {ota ota_cc}

    # Parameters of a template
    # The writer sets the first group from the kit and spec files. The second
    # group keeps the template's value: the switches of the ac sources between
    # runs, and the run length and settling hold of the step bench, which a
    # sign-off row may set.
    variable written {vdd cload ibias vinput vstep vslew}
    variable kept {vac iac vshift tstop hold}
}

# Read a bench template
# The result holds its title, parameters, elements, other dot lines and its
# control section. A line that is not read is refused, and so are models,
# cells and a temperature, which signoff supplies.
proc ravgm::bench::template {path} {
    variable written
    variable kept
    if {![file isfile $path]} {
        error "no bench template $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [regsub -all {\n\+} [string trimright $text] " "] \n]
    set title [string trim [lindex $lines 0]]
    if {![string match {\**} $title]} {
        error "$path: the first line '$title' is not a title comment"
    }
    set found [dict create title [string trim [string range $title 1 end]] params {} elements {} commands {} \
        control {}]

    # Sort the lines before the control section
    set state netlist
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$state eq "control"} {
            dict lappend found control $line
            if {$word eq ".endc"} {
                set state netlist
            }
            continue
        }
        if {$state eq "end"} {
            if {[string trim $line] ne ""} {
                error "$path: line '$line' follows .end"
            }
            continue
        }
        switch -glob -- $word {
            "" - {[*]*} { }
            .control {
                if {[llength [dict get $found control]]} {
                    error "$path has a second control section"
                }
                set state control
                dict lappend found control $line
            }
            .end { set state end }
            .param {
                if {![regexp {^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                    error "$path: cannot read the line '$line'; give one parameter a line"
                }
                if {$name ni $written && $name ni $kept} {
                    error "$path declares .param $name, which the bench writer neither sets nor keeps"
                }
                dict set found params $name $value
            }
            .include - .lib - .subckt - .ends - .temp - .model {
                error "$path: '$line' is refused, because signoff supplies models, cells and temperature"
            }
            .* { dict lappend found commands [string trim $line] }
            default { dict lappend found elements [Element $path $line] }
        }
    }

    # Check the whole
    if {$state eq "control"} {
        error "$path: the control section has no .endc"
    }
    if {![llength [dict get $found control]]} {
        error "$path has no control section"
    }
    if {![llength [lsearch -all -index 1 [dict get $found elements] x]]} {
        error "$path instantiates no cell"
    }
    return $found
}

# Read one element line of a template
# The result is its name, kind, nodes and value, the value being the model
# name of a cell.
proc ravgm::bench::Element {path line} {
    variable symbols
    variable cells
    set words [regexp -all -inline {\S+} $line]
    set name [string tolower [lindex $words 0]]
    set kind [string index $name 0]
    if {$kind eq "x"} {
        set cell [lindex $words end]
        if {$cell ni $cells} {
            error "$path: element $name is a cell '$cell', not one of [join $cells {, }]"
        }
        return [list $name x [lrange $words 1 end-1] $cell]
    }
    if {![dict exists $symbols $kind]} {
        error "$path: element $name is of a kind that the bench writer cannot draw: '$line'"
    }
    set count [llength [dict get $symbols $kind pins]]
    if {![regexp "^\\s*\\S+((?:\\s+\\S+){[expr {$count / 2}]})\\s+(\\S.*?)\\s*\$" $line -> nodes value]} {
        error "$path: cannot read the line '$line'"
    }
    return [list $name $kind [regexp -all -inline {\S+} $nodes] $value]
}

# Give the values that the writer sets
# The supply is the kit's nominal one, and the rest come from the spec's
# fixed choices. The input level is a share of vdd, so that it follows the
# supply that signoff gives each corner.
proc ravgm::bench::Values {kit spec} {
    set data [ravgm::kit::load $kit]
    set fixed [dict get [ravgm::size::spec $spec] fixed]
    foreach name {input_share step slew_step} {
        if {![dict exists $fixed $name]} {
            error "spec file $spec has no fixed '$name'"
        }
    }
    set values [dict create vdd [dict get $data supply nominal] cload [dict get $fixed load] \
        ibias [dict get $fixed ibias] vstep [dict get $fixed step] vslew [dict get $fixed slew_step]]
    dict for {name value} $values {
        if {![ravgm::gmid::Number $value] || $value <= 0} {
            error "the bench value $name of '$value' is not above zero"
        }
        dict set values $name [format %g $value]
    }
    set share [dict get $fixed input_share]
    if {![ravgm::gmid::Number $share] || $share <= 0 || $share >= 1} {
        error "spec file $spec: fixed input_share of '$share' is not between 0 and 1"
    }
    dict set values vinput "{[format %g $share]*vdd}"
    return $values
}

# Quote a value for an xschem attribute in double quotes
# The attribute takes a backslash before a quote or a backslash, and the
# file a backslash before a brace or a backslash.
proc ravgm::bench::Quote {text} {
    set text [string map {\\ \\\\ \" \\\"} $text]
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

# Read the pins of a cell symbol in netlist order
proc ravgm::bench::CellPins {path} {
    if {![file isfile $path]} {
        error "no symbol $path"
    }
    return [ravgm::schematic::SymbolPins $path]
}

# Label each pin of a placed symbol with its net
# The ground net takes xschem's ground symbol.
proc ravgm::bench::Labels {name x y pins nodes} {
    set lines {}
    foreach {pin point} $pins node $nodes {
        lassign $point px py
        set at [list [expr {$x + $px}] [expr {$y + $py}]]
        if {$node eq "0"} {
            lappend lines [format "C {gnd.sym} %g %g 0 0 {name=l_%s_%s lab=0}" {*}$at $name $pin]
        } else {
            lappend lines [format "C {lab_pin.sym} %g %g 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}" \
                {*}$at [expr {$px > 0}] $name $pin $node]
        }
    }
    return $lines
}

# Draw one bench
# The cell sits at the origin and the sources and loads in a row to its
# right, each with a label on every pin. The code block holds the values
# that the writer sets, the kept parameters, the other dot lines of the
# template and its control section.
proc ravgm::bench::schematic {kit name bench values cellFolder command} {
    variable symbols
    set lines [ravgm::schematic::Header $command {"K {}"}]
    lappend lines [format "T {%s} -200 -400 0 0 0.5 0.5 {}" [string map {\{ \\\{ \} \\\}} [dict get $bench title]]]

    # Place the cells, then the other elements
    set x 320
    set first 1
    foreach element [dict get $bench elements] {
        lassign $element instance kind nodes value
        if {$kind eq "x" && $first} {
            set at {0 0}
            set first 0
        } else {
            set at [list $x 0]
            incr x 200
        }
        if {$kind eq "x"} {
            set pins [CellPins [file join $cellFolder $value.sym]]
            set symbol $value.sym
            set attributes "name=$instance"
        } else {
            set pins [dict get $symbols $kind pins]
            set symbol [dict get $symbols $kind symbol]
            set attributes [string trim "name=$instance value=\"[Quote $value]\" [dict get $symbols $kind extra]"]
        }
        if {[llength $nodes] != [dict size $pins]} {
            error "bench $name: $instance has [llength $nodes] nodes, but $symbol has [dict size $pins] pins"
        }
        lappend lines [format "C {%s} %g %g 0 0 {%s}" $symbol {*}$at $attributes]
        lappend lines {*}[Labels $instance {*}$at $pins $nodes]
    }

    # Write the code block
    set code [list "* [dict get $bench title]" "* Written by $command from designs/ota/benches/$name.spice"]
    dict for {param value} $values {
        if {[dict exists $bench params $param]} {
            lappend code ".param $param=$value"
        }
    }
    dict for {param value} [dict get $bench params] {
        if {![dict exists $values $param]} {
            lappend code ".param $param=$value"
        }
    }
    lappend code {*}[dict get $bench commands] {*}[dict get $bench control]
    lappend lines [format {C {code_shown.sym} -200 -340 0 0 {name=bench only_toplevel=false value="%s"}} \
        [Quote [join $code \n]]]
    return [join $lines \n]\n
}

# Write the xschem setup of the benches
# It is the kit's own rc file with the folder above on the library path,
# where the cell symbols lie. xschem_libs keeps the cells' schematics out of
# the netlist, because signoff supplies the cells.
proc ravgm::bench::rcfile {kit command} {
    set lines [ravgm::schematic::RcHead $kit "the OTA testbenches" $command]
    return [join [concat $lines [list \
        {set cells [file dirname [file dirname [file normalize [info script]]]]} \
        {append XSCHEM_LIBRARY_PATH :$cells} \
        {set xschem_libs [list "^[regsub -all {[][{}()*+?.\\^$|]} $cells {\\&}]/ota(_cc)?\\.sym\$"]}]] \n]\n
}

# List the bench templates by name
proc ravgm::bench::names {} {
    variable templates
    set names [lmap path [lsort [glob -nocomplain -directory $templates *.spice]] {
        file rootname [file tail $path]
    }]
    if {![llength $names]} {
        error "no bench template in $templates"
    }
    return $names
}

# Write the testbenches of a kit
# The cell symbols must lie in the folder above, and nothing is written
# unless every file can be made.
proc ravgm::bench::write {kit out spec command} {
    variable templates
    ravgm::kit::load $kit
    set cellFolder [file dirname $out]
    foreach cell {ota ota_cc} {
        if {![file isfile [file join $cellFolder $cell.sym]]} {
            error "no symbol [file join $cellFolder $cell.sym]; write the views first with ravgm write --kit $kit"
        }
    }
    set values [Values $kit $spec]
    set files [dict create xschemrc [rcfile $kit $command]]
    foreach name [names] {
        set bench [template [file join $templates $name.spice]]
        dict set files tb_$name.sch [schematic $kit $name $bench $values $cellFolder $command]
    }
    set written {}
    dict for {name text} $files {
        lappend written [ravgm::kit::save $text [file join $out $name]]
    }
    return $written
}

# Netlist one bench with xschem in batch
# This is ravgm::schematic::netlist with the bench as the top level rather
# than a subcircuit. The netlist must define no subcircuit, because signoff
# supplies the cells, and must instantiate a cell by name.
proc ravgm::bench::netlist {kit name folder out} {
    ravgm::schematic::Kit $kit
    set schematic [file join $folder tb_$name.sch]
    if {![file isfile $schematic]} {
        error "no schematic $schematic; remake the benches with ravgm write --kit $kit --benches"
    }
    set rcfile [file join $folder xschemrc]
    if {![file isfile $rcfile]} {
        error "no xschemrc beside $schematic; remake the benches with ravgm write --kit $kit --benches"
    }
    return [ravgm::schematic::Batch $schematic $rcfile tb_$name [file join $out $name.spice] 0 ravgm::bench::Plain]
}

# Check that a bench netlist is a plain deck around the cells
proc ravgm::bench::Plain {schematic path} {
    variable cells
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*\.subckt\s+(\S+)} $text -> cell]} {
        error "xschem netlist of $schematic defines the subcircuit $cell, which signoff supplies"
    }
    if {![regexp -line -nocase "^x\\S*\\s.*\\s([join $cells |])\\s*\$" $text]} {
        error "xschem netlist of $schematic instantiates none of the cells [join $cells {, }]"
    }
    if {[string trim [lindex [split $text \n] 0]] eq ""} {
        error "xschem netlist of $schematic has no title line"
    }
}

# Netlist every bench of a kit
proc ravgm::bench::netlists {kit folder out} {
    set names [names]
    foreach path [glob -nocomplain -directory $folder tb_*.sch] {
        set name [string range [file rootname [file tail $path]] 3 end]
        if {$name ni $names} {
            error "$path has no template designs/ota/benches/$name.spice; remake the benches with ravgm write --kit $kit --benches"
        }
    }
    set written {}
    foreach name $names {
        puts "ravgm write: netlisting the $name bench of $kit"
        lappend written [netlist $kit $name $folder $out]
    }
    return $written
}
