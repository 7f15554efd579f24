#!/usr/bin/env tclsh
# Robustness case of the SKY130 sizing in simulation

set root [pwd]
if {![file isfile [file join $root bin ravgm]]} {
    puts stderr "robust_sim: run this from the project's root (tclsh doc/robust_sim.tcl)"
    exit 2
}
lappend auto_path [file join $root lib]
package require ravgm

set kit sky130
set specPath designs/ota/spec.tcl
set sizingPath designs/ota/$kit/sizing.tcl
set folder build/robust
set ports {vdd vss inp inn out ibias}
set missing {}

# Run a command and stop on a failure
# signoff sim exits with 1 where a row of the limits is missed. Its runs
# list 1 in codes, and every figure that they lack is named at the end.
proc Run {words {codes {0}}} {
    puts "robust_sim: [join $words]"
    set code 0
    if {[catch {exec {*}$words 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            error "[lindex $words 0] did not run: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    if {$code ni $codes} {
        puts stderr $output
        error "[join [lrange $words 0 2]] exited with $code"
    }
    return $output
}

# Split the xschem netlist into one file a cell, as signoff reads them
proc Cells {netlist out names} {
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set cells {}
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name $found
        }
        if {$name ne ""} {
            dict lappend cells $name $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set name ""
        }
    }
    file mkdir $out
    foreach cell $names {
        if {![dict exists $cells $cell]} {
            error "$netlist holds no subcircuit $cell"
        }
        ravgm::kit::save "[join [dict get $cells $cell] \n]\n" [file join $out $cell.spice]
    }
    return [dict get $cells ota]
}

# Write a configuration that signs off nothing and only simulates
# It includes the locked limits, so that every row is printed against its bench.
proc Config {path name cells benches} {
    set text "# Schematic of the written sizing, for signoff sim only\n"
    append text "# Written by tclsh doc/robust_sim.tcl.\n"
    append text "include = \"signoff/ota_sky130.limits.toml\"\nname = \"$name\"\n\n"
    append text "\[library\]\ncells = \[\"ota\", \"ota_cc\"\]\nlayout = \"build/gds/{cell}.gds\"\n"
    append text "schematic = \"$cells/{cell}.spice\"\nparasitics = \"rc\"\n\n"
    append text "\[\[cell\]\]\nname = \"ota\"\nports = \"vdd vss inp inn out ibias\"\n\n"
    append text "\[\[cell\]\]\nname = \"ota_cc\"\nports = \"top bot\"\n"
    dict for {bench deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$deck\"\n"
    }
    ravgm::kit::save $text $path
}

# Read the figures of signoff sim as bench, corner and load
# A run that printed no figures is kept as a note with its reason, and so
# is every note that a bench wrote into its log, because a note says why a
# figure is missing.
proc Figures {output} {
    set found {}
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(ac|op|step) (\S+)(?: cload=(\S+))?: (.*)$} $line -> bench corner load list]} {
            if {![regexp {^(\s*\w+=[^,]+)(,\s*\w+=[^,]+)*$} $list]} {
                lappend notes "$bench $corner $load failed: $list"
                continue
            }
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                    error "unparsed figure '$pair' in the line '$line'"
                }
                dict set found $bench $corner $load $name $value
            }
        } elseif {[regexp {runs in (\S+)$} $line -> runs]} {
            foreach log [lsort [glob -nocomplain -directory $runs */*/run.log]] {
                set channel [open $log]
                foreach text [regexp -all -inline -line {^note: .*$} [read $channel]] {
                    lappend notes "[file tail [file dirname [file dirname $log]]] [file tail [file dirname $log]]: [string range $text 6 end]"
                }
                close $channel
            }
        }
    }
    return [list $found $notes]
}

# Take one figure, or record it as missing
proc Figure {figures bench corner load name} {
    if {[dict exists $figures $bench $corner $load $name]} {
        return [dict get $figures $bench $corner $load $name]
    }
    lappend ::missing "$bench.$name at $corner[expr {$load eq "" ? "" : ", $load"}]"
    return ""
}

# Format a number, or none
proc Show {value format} {
    if {$value eq ""} {
        return none
    }
    return [format $format $value]
}

# Turn a load in F into the form signoff takes
proc Picofarads {load {unit p}} {
    return [format %g%s [expr {$load * 1e12}] $unit]
}

# Find the corner and case of the worst figure at one load
proc Worst {figures load key} {
    set byCorner {}
    dict for {corner figure} $figures {
        lassign [dict get $figure robust $load $key] case value
        dict set byCorner $corner [dict create $key $value case $case]
    }
    lassign [ravgm::nodal::worst $byCorner $key] corner value
    return [list $corner [dict get $byCorner $corner case] $value]
}

# Build the sizer's nodal model of a corner at one load
proc Model {kit spec result corner load} {
    set op [dict get $result ops $corner]
    set drawn [expr {[dict get $result cc] * [dict get $op point cap]}]
    return [ravgm::size::values $kit $op $drawn $load [ravgm::size::Plan $spec $kit]]
}

# Map a node of the OTA to its net in a bench
# Ports take the bench's own nets, and inner nodes the hierarchical name,
# which must be a net of the subcircuit, or ngspice would add a new one.
proc Net {node nets cell} {
    if {[dict exists $nets $node]} {
        return [dict get $nets $node]
    }
    if {![regexp "\\s${node}(\\s|\$)" [join $cell \n]]} {
        error "node $node is no net of the ota subcircuit"
    }
    return xdut.$node
}

# Write the elements of one robustness case for a bench
proc Elements {bare scales nets cell label} {
    set lines [list "* robustness case $label of ravgm size"]
    if {[dict exists $scales node]} {
        set totals [ravgm::size::nodes $bare [dict keys [dict get $scales node]]]
        lappend lines "* Scale each node's capacitance by the sizer's own total on it, without wiring."
        dict for {node factor} [dict get $scales node] {
            set added [expr {($factor - 1) * [dict get $totals $node capacitance]}]
            lappend lines [format "crobust_%s %s 0 %.6g" $node [Net $node $nets $cell] $added]
        }
    }
    if {[dict exists $scales gm]} {
        lappend lines "* Scale each stage's gm by a VCCS beside its driver, at the sizer's own gm." \
            "* The VCCS reads the driver's gate-source voltage through a 1000 s high-pass," \
            "* so that it carries no DC current and leaves the operating point as it is."
        dict for {device factor} [dict get $scales gm] {
            lassign [dict get $ravgm::nodal::topology $device] drain gate source
            set gm [dict get $bare devices $device gm]
            set d [Net $drain $nets $cell]
            lappend lines "egain_$device gain_$device 0 [Net $gate $nets $cell] [Net $source $nets $cell] 1" \
                "cgain_$device gain_$device gain_${device}_ac 1k" "rgain_$device gain_${device}_ac 0 1" \
                [format "ggain_%s %s %s gain_%s_ac 0 %.6g" $device $d [Net $source $nets $cell] $device \
                    [expr {($factor - 1) * $gm}]]
        }
    }
    return $lines
}

# Copy a bench with a case's elements placed before its control section
proc CaseDeck {source target bare scales ports cell label} {
    set channel [open $source]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set instance [lsearch -regexp $lines {^xdut\s}]
    set control [lsearch -regexp $lines {^\.control\s*$}]
    if {$instance < 0 || $control < 0} {
        error "$source has no xdut line or no .control line"
    }
    set words [lrange [regexp -all -inline {\S+} [lindex $lines $instance]] 1 end-1]
    if {[llength $words] != [llength $ports]} {
        error "$source connects xdut to [llength $words] nets, not to the ports $ports"
    }
    set nets {}
    foreach port $ports net $words {
        dict set nets $port $net
    }
    set elements [Elements $bare $scales $nets $cell $label]

    # Integrate a transient with a negative capacitor by gear
    # A node scaled by 0.7 gets a negative capacitor, and with it the default
    # trapezoidal rule grew an oscillation from 8 us at 0.5 ns steps and
    # stopped with a timestep too small before the step at 0.1 ns steps.
    set negative [lsearch -regexp $elements {^crobust_\S+ \S+ 0 -}]
    if {$negative >= 0 && [lsearch -regexp $lines {^\s*tran\s}] >= 0} {
        lappend elements "* A scaled-down node needs gear integration in a transient." ".options method=gear"
    }
    ravgm::kit::save "[join [concat [lrange $lines 0 $control-1] $elements {{}} [lrange $lines $control end]] \n]\n" $target
}

# Print the simulated figures of every corner and load beside the model's
proc Nominal {kit spec result simulated loads} {
    puts "\nNominal figures of the written schematic (simulated) and of the sizer's model without wiring\n"
    puts "| corner | load | A0 (dB) | GBW (MHz) | PM (deg) | PM model (deg) | GM (dB) | GM model (dB) | crossings | overshoot (%) | settling (ns) | supply (uA) |"
    puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach corner [dict keys [dict get $result figures]] {
        foreach load $loads {
            set at [Picofarads $load]
            set model [ravgm::nodal::analyse [dict remove [Model $kit $spec $result $corner $load] wiring coupling]]
            set row [list $corner "[format %g [expr {$load * 1e12}]] pF"]
            foreach {bench name format} {ac gain_db %.1f ac gbw_mhz %.2f ac pm_deg %.1f} {
                lappend row [Show [Figure $simulated $bench $corner $at $name] $format]
            }
            lappend row [Show [dict get $model pm_deg] %.1f] [Show [Figure $simulated ac $corner $at gm_db] %.2f] \
                [Show [dict get $model gm_db] %.2f] [Show [Figure $simulated ac $corner $at crossings] %.0f] \
                [Show [Figure $simulated step $corner $at overshoot_pct] %.2f] \
                [Show [Figure $simulated step $corner $at settle_ns] %.0f] \
                [Show [Figure $simulated op $corner "" idd_ua] %.1f]
            puts "| [join $row { | }] |"
        }
    }
}

# Print the sizer's figures of a case beside the simulated ones
proc Compare {title sizer bare simulated nominal corner at} {
    puts "\n$title\n"
    puts "| figure | sizer, with wiring | sizer, without wiring | schematic with the case | schematic, nominal |"
    puts "| --- | --- | --- | --- | --- |"
    foreach {label key bench name format} {
        "GBW (MHz)" gbw_mhz ac gbw_mhz %.2f
        "phase margin (deg)" pm_deg ac pm_deg %.1f
        "gain margin (dB)" gm_db ac gm_db %.2f
        "0 dB crossings" crossings ac crossings %.0f
        "least damping" damping "" "" %.3f
        "step overshoot (%)" "" step overshoot_pct %.2f
        "settling to 1 % (ns)" "" step settle_ns %.0f
    } {
        set row [list $label]
        foreach model [list $sizer $bare] {
            if {$key eq ""} {
                lappend row "not modelled"
            } else {
                lappend row [Show [dict get $model $key] $format]
            }
        }
        foreach figures [list $simulated $nominal] {
            if {$bench eq ""} {
                lappend row "not measured"
            } else {
                lappend row [Show [Figure $figures $bench $corner $at $name] $format]
            }
        }
        puts "| [join $row { | }] |"
    }
}

# Name the commit that this run is made on
if {[catch {exec git rev-parse --short HEAD 2>@1} commit]} {
    set commit "none (not a git checkout)"
} elseif {[catch {exec git diff-index --quiet HEAD --}]} {
    append commit " with uncommitted changes"
}
puts "robust_sim: commit $commit"

# Write the views and netlist them
file mkdir $folder
Run [list tclsh bin/ravgm write --kit $kit --out $folder/views]
Run [list tclsh bin/ravgm netlist --kit $kit --schematic $folder/views/ota.sch --out $folder/xschem]
set cell [Cells $folder/xschem/ota.spice $folder/cells {ota ota_cc}]

# Copy the benches and write the configuration
file mkdir $folder/benches
set benches {}
foreach bench {ac op step} {
    file copy -force designs/ota/benches/$bench.spice $folder/benches/$bench.spice
    dict set benches $bench $folder/benches/$bench.spice
}
Config $folder/ota_sky130.toml ota_sky130_robust $folder/cells $benches

# Judge the committed sizing again
puts "robust_sim: ravgm size --kit $kit --spec $specPath --choice $sizingPath --out $folder/size"
set done [ravgm::size::rejudge $kit $specPath $sizingPath $folder/size]
foreach line [dict get $done worse] {
    puts "robust_sim: the sizer's figures moved: $line"
}
set result [dict get $done result]
set spec [ravgm::size::spec $specPath]
set loads [dict get [ravgm::size::Loads $spec] robust]
set least [tcl::mathfunc::min {*}$loads]
set leastKey [format %g $least]
set corners [dict keys [dict get $result figures]]

# Simulate every corner at both loads
set at [join [lmap load $loads {Picofarads $load}] ,]
set output [Run [list signoff sim $folder/ota_sky130.toml ac step --schematic --at cload=$at] {0 1}]
append output \n [Run [list signoff sim $folder/ota_sky130.toml op --schematic] {0 1}]
lassign [Figures $output] simulated notes
foreach corner [dict keys [dict get $simulated ac]] {
    if {$corner ni $corners} {
        error "signoff simulated the corner $corner, which the sizer does not judge"
    }
}
Nominal $kit $spec $result $simulated $loads
foreach note $notes {
    puts "note: $note"
}

# Simulate the worst case of the gain margin and of the damping at the least load
set chosen {}
foreach key {gm_db damping} {
    lassign [Worst [dict get $result figures] $leastKey $key] corner case value
    dict lappend chosen [list $corner $case] $key $value
}
set number 0
dict for {pick worst} $chosen {
    lassign $pick corner case
    set label "[join [dict keys $worst] { and }] case"
    incr number
    puts "\nrobust_sim: the sizer's worst $label at $corner, [Picofarads $least " pF"]: $case"

    # Work out the case in the sizer's model, with and without wiring
    set model [Model $kit $spec $result $corner $least]
    set scales [dict get [ravgm::nodal::cases $model] $case]
    set sizer [ravgm::nodal::analyse $model $scales]
    dict for {key value} $worst {
        if {abs([dict get $sizer $key] - $value) > 1e-9 * max(1.0, abs($value))} {
            error "the case gives $key [dict get $sizer $key], where the sizer's verdict has $value"
        }
    }
    set bare [dict remove $model wiring coupling]
    set plain [ravgm::nodal::analyse $bare $scales]

    # Place the case in copies of the ac and step benches and simulate it
    set caseFolder $folder/case$number
    set caseBenches {}
    foreach bench {ac step} {
        CaseDeck designs/ota/benches/$bench.spice $caseFolder/$bench.spice $bare $scales $ports $cell $case
        dict set caseBenches $bench $caseFolder/$bench.spice
    }
    Config $caseFolder/ota_sky130.toml ota_sky130_robust_case$number $folder/cells $caseBenches
    set output [Run [list signoff sim $caseFolder/ota_sky130.toml ac step --schematic --corner $corner \
        --at cload=[Picofarads $least]] {0 1}]
    lassign [Figures $output] caseFigures caseNotes
    set channel [open $caseFolder/ac.spice]
    set deck [read $channel]
    close $channel
    puts "\nElements added to the benches\n\n```"
    puts [string trim [lindex [regexp -inline {\* robustness case.*?\n\n} $deck] 0]]
    puts "```"
    Compare "Case $case at $corner, [Picofarads $least " pF"]" $sizer $plain $caseFigures $simulated $corner \
        [Picofarads $least]
    foreach note $caseNotes {
        puts "note: $note"
    }
}

# Name every figure that no bench gave
if {[llength $missing]} {
    puts "robust_sim: [llength $missing] figures are missing, for the reasons in the notes above: [join $missing {; }]"
    exit 1
}
puts "robust_sim: done"
