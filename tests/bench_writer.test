# Testbenches written by ravgm and netlisted by xschem

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/bench_writer
file delete -force $scratch
file mkdir $scratch
set spec $root/designs/ota/spec.tcl

# Set up a cell folder with the committed symbols, for benches beside it
proc cellFolder {name} {
    set folder $::scratch/$name
    file mkdir $folder/benches
    foreach cell {ota ota_cc} {
        file copy -force $::root/designs/ota/sky130/$cell.sym $folder
    }
    return $folder
}

# Read a text file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a spec file with some fixed choices changed
proc changedSpec {name changes} {
    set text [slurp $::spec]
    dict for {key value} $changes {
        if {![regsub -line "^fixed $key .*\$" $text "fixed $key $value" text]} {
            error "the spec has no fixed $key"
        }
    }
    return [scratchFile $name $text]
}

# Read the .param lines of a written bench schematic
proc writtenParams {path} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} [slurp $path]] {
        dict set found $name $value
    }
    return $found
}

# Write a deck around a bench for one run at tt
# The models, temperature and netlists come first, and vdd and cload at the
# end, as ravgm::agree::deck and signoff place them. The offset bench takes
# the mismatch models and one seed.
proc wrapped {bench path} {
    set data [ravgm::kit::load sky130]
    set place [ravgm::kit::corner sky130 tt]
    set lines [split [string trimright [slurp $path]] \n]
    set models [expr {$bench eq "offset" ? [dict get $data mismatch] : [dict get $data models]}]
    set deck [list [lindex $lines 0] \
        [string map [list <process> [dict get $place process]] [ravgm::kit::expand $models]]]
    if {[dict exists $data cc library]} {
        lappend deck [ravgm::kit::expand [dict get $data cc library]]
    }
    lappend deck ".option seed=1" ".temp [dict get $place temp]" \
        ".include \"$::root/designs/ota/sky130/ota.spice\"" \
        ".include \"$::root/designs/ota/sky130/ota_cc.spice\""
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend deck $line
        }
    }
    lappend deck ".param vdd=[dict get $place vdd]" ".param cload=100p" ".end"
    return [join $deck \n]\n
}

# Read the figures of a bench's log
# A missing, doubled or garbled figure stops the test with the bench's name.
proc benchFigures {bench log names} {
    set found [ravgm::agree::figures $log $names]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "bench $bench printed no $name"
        }
        if {![string is double -strict [dict get $found $name]]} {
            error "bench $bench: [dict get $found $name]"
        }
    }
    return $found
}

# Run a deck in its own folder under the scratch folder
proc runBench {run kit text} {
    set folder $::scratch/runs/$run
    file delete -force $folder
    file mkdir $folder
    puts "bench_writer: $run in $folder"
    flush stdout
    return [ravgm::sweep::simulate $kit $folder $text]
}

# Compare the figures of two runs of a bench
# Each must hold within 0.1 percent, or 0.1 degree for a phase.
proc sameFigures {bench hand written} {
    set found {}
    dict for {name value} $hand {
        set other [dict get $written $name]
        puts "bench_writer: $bench $name hand-written $value, written $other"
        if {[string match *_deg $name]} {
            set ok [expr {abs($other - $value) <= 0.1}]
        } else {
            set ok [expr {abs($other - $value) <= 1e-3 * max(abs($value), abs($other))}]
        }
        if {!$ok} {
            lappend found "$bench $name: written $other, hand-written $value"
        }
    }
    return $found
}

# Writer
test bench_writer-1.1 {the committed SKY130 benches are those that ravgm write --benches makes} -body {
    set folder [cellFolder committed]
    ravgm::bench::write sky130 $folder/benches $spec "ravgm write --kit sky130 --benches"
    set found {}
    set names [lsort [lmap path [glob -directory $folder/benches *] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory $root/designs/ota/sky130/benches *] {file tail $path}]]
    if {$names ne $committed} {
        lappend found "written $names, committed $committed"
    }
    foreach name $names {
        if {[file exists $root/designs/ota/sky130/benches/$name]
                && [slurp $folder/benches/$name] ne [slurp $root/designs/ota/sky130/benches/$name]} {
            lappend found "$name differs; run ravgm write --kit sky130 --benches"
        }
    }
    set found
} -result {}

test bench_writer-1.2 {every bench template has a written schematic} -body {
    lmap name [ravgm::bench::names] {
        if {[file isfile $root/designs/ota/sky130/benches/tb_$name.sch]} continue
        set name
    }
} -result {}

test bench_writer-1.3 {the kit name nokit stops ravgm write --benches with a clear message and writes nothing} -body {
    set out $scratch/nokit/benches
    set code [catch {tool tclsh $root/bin/ravgm write --kit nokit --benches --out $out} message]
    list $code [string match "*unknown kit 'nokit'*" $message] [file exists $scratch/nokit] \
        [file exists $root/designs/ota/nokit]
} -result {1 1 0 0}

test bench_writer-1.4 {the written benches take the spec's values, not the template's} -body {
    set folder [cellFolder changed]
    set path [changedSpec changed_spec.tcl {ibias 7e-6 load 33e-12 input_share 0.4 step 20e-3 slew_step 0.3}]
    ravgm::bench::write sky130 $folder/benches $path "ravgm write --kit sky130 --benches"
    list [writtenParams $folder/benches/tb_step.sch] [writtenParams $folder/benches/tb_slew.sch] \
        [writtenParams $folder/benches/tb_ac.sch]
} -result {{vdd 1.8 cload 3.3e-11 ibias 7e-06 vstep 0.02 vinput {\{0.4*vdd\}} tstop 11u hold 3u} {vdd 1.8 cload 3.3e-11 ibias 7e-06 vslew 0.3 vinput {\{0.4*vdd\}}} {vdd 1.8 cload 3.3e-11 ibias 7e-06 vinput {\{0.4*vdd\}} vac 1 iac 0}}

test bench_writer-1.5 {an input share just inside 0 and 1 is taken, and one at either end is refused} -body {
    lmap share {0.001 0.999 0 1} {
        set path [changedSpec share_$share.tcl [list input_share $share]]
        expr {[catch {ravgm::bench::Values sky130 $path} message] ? [string match "*input_share*" $message] : "taken"}
    }
} -result {taken taken 1 1}

test bench_writer-1.6 {a step of zero and a spec without the step are refused} -body {
    set zero [changedSpec step_zero.tcl {step 0}]
    set none [scratchFile no_step.tcl [regsub -line {^fixed step .*$} [slurp $spec] ""]]
    list [catch {ravgm::bench::Values sky130 $zero} message] [string match "*vstep*not above zero*" $message] \
        [catch {ravgm::bench::Values sky130 $none} message] [string match "*no fixed 'step'*" $message]
} -result {1 1 1 1}

test bench_writer-1.7 {a template that the writer cannot read fully is refused with its reason} -body {
    lmap name {writer_unknown_param writer_include writer_unknown_element writer_no_control writer_open_control
            writer_no_cell writer_two_params writer_after_end} {
        catch {ravgm::bench::template $cases/$name.spice} message
        string map [list $cases/ ""] $message
    }
} -result {{writer_unknown_param.spice declares .param ib, which the bench writer neither sets nor keeps} {writer_include.spice: '.include "models.spice"' is refused, because signoff supplies models, cells and temperature} {writer_unknown_element.spice: element q1 is of a kind that the bench writer cannot draw: 'q1 out inp 0 npn'} {writer_no_control.spice has no control section} {writer_open_control.spice: the control section has no .endc} {writer_no_cell.spice instantiates no cell} {writer_two_params.spice: cannot read the line '.param vdd=1.8 cload=100p'; give one parameter a line} {writer_after_end.spice: line 'vin inp 0 1' follows .end}}

# Run length and hold of the step bench
# A sign-off row sets tstop and hold over the template's values, so the drawn bench must keep
# them as parameters and never take them from the spec.
test bench_writer-1.8 {the written step bench keeps tstop and hold at the template's values} -body {
    set template [writtenParams $root/designs/ota/benches/step.spice]
    set folder [cellFolder kept]
    ravgm::bench::write sky130 $folder/benches [changedSpec kept_spec.tcl {load 50e-12}] \
        "ravgm write --kit sky130 --benches"
    set drawn [dict create committed $root/designs/ota/sky130/benches/tb_step.sch \
        "written at 50 pF" $folder/benches/tb_step.sch]
    set found {}
    foreach name {tstop hold} {
        if {![dict exists $template $name]} {
            lappend found "the step template sets no $name"
            continue
        }
        set value [dict get $template $name]
        dict for {label path} $drawn {
            set params [writtenParams $path]
            if {![dict exists $params $name] || [dict get $params $name] ne $value} {
                lappend found "$label tb_step.sch: $name is not the template's $value"
            }
            if {[string first ".csparam $name=\\{$name\\}" [slurp $path]] < 0} {
                lappend found "$label tb_step.sch passes no $name to its control section"
            }
        }
    }
    set found
} -result {}

# Netlists
set written $scratch/netlists
puts "bench_writer: netlisting the committed SKY130 benches"
set netlistError ""
if {[catch {ravgm::bench::netlists sky130 $root/designs/ota/sky130/benches $written} message]} {
    set netlistError $message
    puts "bench_writer: $netlistError"
}

# Read the element lines of a deck as name and nodes
proc elements {path} {
    set found {}
    regsub -all -nocase {\n\.control\n.*?\n\.endc\n} [slurp $path] \n text
    foreach line [lrange [split $text \n] 1 end] {
        if {![regexp {^\s*([a-zA-Z]\S*)\s} $line -> name]} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index $name 0]]
        set count [dict get {x 0 v 2 i 2 c 2 r 2 l 2 e 4 g 4} $kind]
        if {$kind eq "x"} {
            lappend found [lrange $words 0 end]
        } else {
            lappend found [lrange $words 0 $count]
        }
    }
    return $found
}

test bench_writer-2.1 {every written bench netlists with no missing symbol and the template's elements} -body {
    if {$netlistError ne ""} {
        error $netlistError
    }
    set found {}
    foreach name [ravgm::bench::names] {
        set netlist $written/$name.spice
        if {![file isfile $netlist]} {
            lappend found "$name: no netlist"
            continue
        }
        set text [slurp $netlist]
        if {[string match -nocase "*IS MISSING*" $text] || [regexp -line -nocase {^\s*\.subckt} $text]} {
            lappend found "$name: a missing symbol or a subcircuit"
        }
        set template [elements $root/designs/ota/benches/$name.spice]
        set drawn [elements $netlist]
        if {[lsort $template] ne [lsort $drawn]} {
            lappend found "$name: the netlist has $drawn, the template $template"
        }
    }
    set found
} -result {}

test bench_writer-2.2 {a bench with a missing symbol fails and leaves no netlist} -body {
    set folder [cellFolder missing]
    file copy -force $root/designs/ota/sky130/benches/xschemrc $folder/benches
    set text [string map {capa.sym nosuchsymbol.sym} [slurp $root/designs/ota/sky130/benches/tb_step.sch]]
    scratchFile missing/benches/tb_step.sch $text
    set code [catch {ravgm::bench::netlist sky130 step $folder/benches $folder/out} message]
    list $code [string match "*nosuchsymbol*" $message] [file exists $folder/out/step.spice]
} -result {1 1 0}

test bench_writer-2.3 {a bench netlist that defines the OTA is refused and leaves no netlist} -body {
    set folder [cellFolder descended]
    file copy -force $root/designs/ota/sky130/ota.sch $root/designs/ota/sky130/ota_cc.sch $folder
    regsub -line {^set xschem_libs .*$} [slurp $root/designs/ota/sky130/benches/xschemrc] "" text
    scratchFile descended/benches/xschemrc $text
    file copy -force $root/designs/ota/sky130/benches/tb_op.sch $folder/benches
    set code [catch {ravgm::bench::netlist sky130 op $folder/benches $folder/out} message]
    list $code [string match "*defines the subcircuit ota*" $message] [file exists $folder/out/op.spice]
} -result {1 1 0}

test bench_writer-2.4 {a netlist that instantiates no cell is refused} -body {
    set path [scratchFile plain/no_cell.spice "* title\nv1 a 0 1\nr1 a 0 1k\n.end\n"]
    catch {ravgm::bench::Plain tb_none.sch $path} message
    set message
} -result {xschem netlist of tb_none.sch instantiates none of the cells ota, ota_cc}

# Figures
test bench_writer-3.1 {a missing or garbled bench output stops the test with the bench's name} -body {
    set names {rise_vus fall_vus}
    list [catch {benchFigures slew [slurp $cases/writer_output_missing.txt] $names} message] $message \
        [catch {benchFigures slew [slurp $cases/writer_output_garbled.txt] $names} message] $message
} -result {1 {bench slew printed no fall_vus} 1 {bench slew: garbled: 'fall_vus = 1.0e+00x'}}

test bench_writer-3.2 {the written slew bench prints no figure where the output rings before an edge} -body {
    if {$netlistError ne ""} {
        error $netlistError
    }
    set text [slurp $written/slew.spice]
    set lines [split [string trimright $text] \n]
    set deck [join [list [lindex $lines 0] ".include \"$cases/slew_ring_before_rise.spice\"" \
        {*}[lrange $lines 1 end-1] ".param vdd=1.8" ".param cload=100p" ".end"] \n]
    set folder $scratch/runs/ringing
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/deck.spice w]
    puts $channel $deck
    close $channel
    set log [tool ngspice -b $folder/deck.spice 2>@1]
    list [dict keys [ravgm::agree::figures $log {rise_vus fall_vus}]] \
        [string match "*moved by more than 5 mV before an edge*" $log]
} -result {{} 1}

# Run every bench both ways on the SKY130 netlist at tt
set printed {
    ac {gain_db gbw_mhz pm_deg gm_db crossings}
    op {idd_ua fb_tail_mv tail1_mv pair1_mv fb_pair_mv sink_mv stage2_gain stage3_gain}
    offset {vos_mv}
    step {overshoot_pct settle_ns}
    slew {rise_vus fall_vus}
}
dict for {bench names} $printed {
    test bench_writer-4.$bench "the written $bench bench gives the hand-written deck's figures at tt" -body {
        if {$netlistError ne ""} {
            error $netlistError
        }
        set hand [benchFigures $bench [runBench hand_$bench sky130 \
            [wrapped $bench $root/designs/ota/benches/$bench.spice]] $names]
        set mine [benchFigures $bench [runBench written_$bench sky130 [wrapped $bench $written/$bench.spice]] $names]
        sameFigures $bench $hand $mine
    } -result {}
}

cleanupTests
