# Small-signal values from ravgm opmodel

source [file join [file dirname [file normalize [info script]]] blocklib.tcl]

set netlist $root/designs/ota/sky130/ota.spice
set capacitor $root/designs/ota/sky130/ota_cc.spice
set keys {nodes model id gm gds gmbs cgs cgd cgb cdb csb}

# Run opmodel once per kit and keep the result
# A failed run is kept as well, so that it is not repeated by every test.
proc result {kit} {
    if {![info exists ::results($kit)]} {
        puts "opmodel of the $kit netlist at tt"
        flush stdout
        if {$kit eq "sky130"} {
            set arguments [list $::netlist [list $::capacitor]]
        } else {
            set arguments [list $::cases/ota_sg13g2.spice {}]
        }
        set folder $::root/build/tests/opmodel/${kit}_tt
        set ::results($kit) [list [catch {ravgm::opmodel::measure $kit {*}$arguments tt $folder} value] $value]
    }
    lassign $::results($kit) code value
    if {$code} {
        error "opmodel of the $kit netlist failed: $value"
    }
    return $value
}

# Read a written dict as the nodal model does, past its comment lines
proc readBack {text} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
}

# List the transistors of an ota netlist as name, nodes and model
proc transistors {file prefix} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^x(\\w+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+${prefix}(\\w+)\\s" $line -> name d g s b model]} {
            lappend found $name [list $d $g $s $b] $model
        }
    }
    return $found
}

# Compare a value with a reference
proc within {what value reference fraction} {
    if {abs($value - $reference) > $fraction * abs($reference)} {
        return [format "%s = %.5g, against %.5g" $what $value $reference]
    }
    return ""
}

# Check every device of a written dict against its netlist
proc checkDict {text file prefix} {
    set problems {}
    set written [readBack $text]
    set devices [dict get $written devices]
    set listed [transistors $file $prefix]
    if {[dict keys $devices] ne [lmap {name nodes model} $listed {set name}]} {
        lappend problems "devices [dict keys $devices], where the netlist has [lmap {name nodes model} $listed {set name}]"
    }
    foreach {name nodes model} $listed {
        if {![dict exists $devices $name]} {
            continue
        }
        set entry [dict get $devices $name]
        if {[dict exists $entry transcap]} {
            set transcap [dict get $entry transcap]
            set entry [dict remove $entry transcap]
            if {[dict keys $transcap] ne {dg ds sg sd ss}} {
                lappend problems "$name has the transcapacitances [dict keys $transcap]"
            }
            dict for {key value} $transcap {
                if {![ravgm::gmid::Number $value]} {
                    lappend problems "$name has transcap $key = $value"
                }
            }
        }
        if {[dict keys $entry] ne $::keys} {
            lappend problems "$name has the keys [dict keys $entry]"
            continue
        }
        if {[dict get $entry nodes] ne $nodes || [dict get $entry model] ne $model} {
            lappend problems "$name has nodes [dict get $entry nodes] and model [dict get $entry model], where the netlist has $nodes and $model"
        }
        foreach key [lrange $::keys 2 end] {
            set value [dict get $entry $key]
            if {![ravgm::gmid::Number $value] || $value <= 0} {
                lappend problems "$name has $key = $value"
            }
        }
    }
    return [join $problems \n]
}

# Work out the MIM capacitor of the Cc cell from the model's area and density
# The density and the growth of each side are read from a parameter file of
# the combined library, with its corner factor at 1.
proc mimCapacitance {parameters} {
    set channel [open $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$parameters]
    set text [read $channel]
    close $channel
    foreach name {ca dw} {
        if {![regexp "sw_cap_mim_$name\\s*=\\s*\\{(\[-+.\\deE\]+)\\+corner_factor\\*(\[-+.\\deE\]+)\\}" $text -> base step]} {
            error "no sw_cap_mim_$name in $parameters"
        }
        set $name [expr {$base + $step}]
    }
    set channel [open $::capacitor]
    set text [read $channel]
    close $channel
    if {![regexp {cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $text -> width length]} {
        error "no MIM capacitor with w and l in $::capacitor"
    }
    return [expr {$ca * ($width + $dw * 1e6) * ($length + $dw * 1e6)}]
}

# Run bin/ravgm opmodel and return its exit code and output
proc command {args} {
    set code [catch {tool [info nameofexecutable] $::root/bin/ravgm opmodel {*}$args 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# The OTA on SKY130
test opmodel-1.1 {the OTA at tt gives every device with all keys, positive values and the netlist's nodes} -body {
    set text [ravgm::opmodel::text [result sky130] 100e-12]
    set written [readBack $text]
    list [lindex [split $text \n] 0] [dict get $written kit] [dict get $written corner] \
        [dict get $written cl] [dict size [dict get $written devices]] \
        [checkDict $text $netlist sky130_fd_pr__]
} -result [list "# Small-signal values of $netlist at tt, written by ravgm opmodel" sky130 tt 1e-10 23 ""]

test opmodel-1.2 {cc is the MIM area times the density of the model file} -body {
    puts "  cc [dict get [result sky130] cc] F"
    within cc [dict get [result sky130] cc] [mimCapacitance parameters_cap_nom.spice] 1e-4
} -result ""

# Devices on their own
# m2 is an NMOS of the input pair and mf2 a PMOS of the feedback pair. A
# tolerance of 1 percent catches a factor of 2 and a swapped sign of any term.
set bench {}
proc bench {kit} {
    if {![dict exists $::bench $kit]} {
        set devices [expr {$kit eq "sky130" ? {m2 mf2} : {m2 m4}}]
        puts "bench of [join $devices { and }] on $kit"
        flush stdout
        dict set ::bench $kit [deviceBench [result $kit] $devices]
    }
    return [dict get $::bench $kit]
}

proc conductances {kit device} {
    set values [dict get [result $kit] devices $device]
    set measured [dict get [bench $kit] $device]
    report [within "id of $device" [dict get $values id] [dict get $measured id_fd] 1e-3] \
        [within "gm of $device" [dict get $values gm] [dict get $measured gm_fd] 0.01] \
        [within "gds of $device" [dict get $values gds] [dict get $measured gds_fd] 0.01] \
        [within "gmbs of $device" [dict get $values gmbs] [dict get $measured gmbs_fd] 0.01]
}

proc capacitances {kit device} {
    set values [dict get [result $kit] devices $device]
    set measured [dict get [bench $kit] $device]
    report [within "cgs of $device" [dict get $values cgs] [dict get $measured cgs_ac] 0.01] \
        [within "cgd of $device" [dict get $values cgd] [dict get $measured cgd_ac] 0.01] \
        [within "cdb + cgd of $device" [expr {[dict get $values cdb] + [dict get $values cgd]}] [dict get $measured cdd_ac] 0.01] \
        [within "cgb of $device" [dict get $values cgb] [dict get $measured cgb_ac] 0.01] \
        [within "csb of $device" [dict get $values csb] [dict get $measured csb_ac] 0.01] \
        [within "cgs + cgd + cgb of $device" \
            [expr {[dict get $values cgs] + [dict get $values cgd] + [dict get $values cgb]}] [dict get $measured cgg_ac] 0.01]
}

test opmodel-2.1 {id, gm, gds and gmbs of m2 agree with an op at plus and minus 1 mV} -body {
    conductances sky130 m2
} -result ""

test opmodel-2.2 {the capacitances of m2 agree with an ac run of the device at its bias} -body {
    capacitances sky130 m2
} -result ""

test opmodel-2.3 {id, gm, gds and gmbs of the PMOS mf2 agree with an op at plus and minus 1 mV} -body {
    conductances sky130 mf2
} -result ""

test opmodel-2.4 {the capacitances of the PMOS mf2 agree with an ac run of the device at its bias} -body {
    capacitances sky130 mf2
} -result ""

# The two-terminal form holds one cgd for both directions. In saturation the
# drain takes part of the channel charge, so the drain current of a moving
# gate is many times what cgd gives, and the model leaves that out.
miss opmodel-2.5 {cgd of m2 gives the drain current when the gate moves} ravgm \
    {result: cgd of m2 = *, against *} -body {
    within "cgd of m2" [dict get [result sky130] devices m2 cgd] [dict get [bench sky130] m2 cdg_ac] 0.1
} -result ""

# The rest of the drain's row of the charge matrix is written apart as a
# transcapacitance from the gate, so cgd less it gives the drain current.
test opmodel-2.6 {cgd less transcap dg gives the drain current when the gate moves} -body {
    report {*}[lmap device {m2 mf2} {
        set entry [dict get [result sky130] devices $device]
        within "cgd less transcap dg of $device" [expr {[dict get $entry cgd] - [dict get $entry transcap dg]}] \
            [dict get [bench sky130] $device cdg_ac] 0.01
    }]
} -result ""

# The stand-in on SG13G2
test opmodel-3.1 {ravgm opmodel writes the SG13G2 stand-in with every device and its Cc} -body {
    set out $root/build/tests/opmodel/ota_sg13g2.tcl
    file delete $out
    lassign [command --kit sg13g2 --netlist $cases/ota_sg13g2.spice --out $out] code output
    set channel [open $out]
    set text [read $channel]
    close $channel
    list $code [dict get [readBack $text] cc] [checkDict $text $cases/ota_sg13g2.spice ""]
} -result {0 5e-13 {}}

test opmodel-3.2 {without --out ravgm opmodel prints the dict} -body {
    lassign [command --kit sg13g2 --netlist $cases/ota_sg13g2.spice --cl 1e-9] code output
    set lines [lsearch -all -inline -not -glob [split $output \n] "opmodel *"]
    list $code [dict get [readBack [join $lines \n]] cl] [dict size [dict get [readBack [join $lines \n]] devices]]
} -result {0 1e-9 6}

test opmodel-3.4 {cgd less transcap dg of the SG13G2 stand-in gives the drain current when the gate moves} -body {
    report {*}[lmap device {m2 m4} {
        set entry [dict get [result sg13g2] devices $device]
        within "cgd less transcap dg of $device" [expr {[dict get $entry cgd] - [dict get $entry transcap dg]}] \
            [dict get [bench sg13g2] $device cdg_ac] 0.01
    }]
} -result ""

test opmodel-3.3 {the values of the NMOS m2 and the PMOS m4 on SG13G2 agree with op and ac runs} -body {
    report [conductances sg13g2 m2] [capacitances sg13g2 m2] [conductances sg13g2 m4] [capacitances sg13g2 m4]
} -result ""

# Bad input
proc refused {args} {
    catch {ravgm::opmodel::measure {*}$args} message
    return $message
}

test opmodel-4.1 {a missing netlist file is named} -body {
    refused sky130 $cases/nothing.spice {} tt
} -match glob -result "netlist */tests/cases/nothing.spice does not exist"

test opmodel-4.2 {a netlist without an ota subcircuit is refused} -body {
    refused sky130 $cases/no_ota.spice {} tt
} -match glob -result "no subcircuit 'ota' in */tests/cases/no_ota.spice"

test opmodel-4.3 {the kit nokit is refused} -body {
    refused nokit $netlist [list $capacitor] tt
} -result {unknown kit 'nokit'; the kits are: sg13g2, sky130}

test opmodel-4.4 {an unknown corner is refused} -body {
    refused sky130 $netlist [list $capacitor] typical
} -match glob -result {kit sky130 has no corner 'typical'*}

test opmodel-4.5 {a Cc cell whose file is not given is named} -body {
    refused sky130 $netlist {} tt
} -result {xcc in cell ota calls ota_cc, which is neither a device of kit sky130 nor a cell of the netlists read}

test opmodel-4.6 {a load capacitance with a SPICE suffix is refused before any run} -body {
    command --kit sky130 --netlist $netlist --cells $capacitor --cl 100p
} -result {1 {ravgm opmodel: load capacitance '100p' is not a positive number of farads}}

# Stand-ins for ngspice
proc stubbed {stub args} {
    set saved $ravgm::sweep::ngspice
    set ravgm::sweep::ngspice [list sh $::cases/$stub {*}$args]
    set message [refused sky130 $::netlist [list $::capacitor] tt $::root/build/tests/opmodel/$stub]
    set ravgm::sweep::ngspice $saved
    return $message
}

test opmodel-5.1 {a garbled op value names the value and the device} -body {
    stubbed ngspice_op_values garbled
} -result {garbled value '8.2e-05.1' of gm of device mb1 (@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[gm])}

test opmodel-5.2 {a device whose op values are missing is named} -body {
    stubbed ngspice_op_values missing
} -result {ngspice printed no id of device m2 (@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])}

test opmodel-5.3 {a capacitance that comes out below zero is refused} -body {
    stubbed ngspice_op_values negative
} -result {csb of device mb1 comes out as -1e-14 from +capbs -cbs, where it must be positive}

test opmodel-5.4 {an error line of ngspice stops the run} -body {
    stubbed ngspice_error
} -match glob -result {ngspice failed on */build/tests/opmodel/ngspice_error/deck.sp: Error: unknown subckt*}

# The block's loop gain
test opmodel-6.1 {the ac bench on the OTA netlist at 100 pF reads like the signed-off block} -body {
    puts "ac bench of the OTA at 100 pF"
    flush stdout
    set loop [blockAc 100p]
    set found [dict get $loop figures]
    set points [dict get $loop points]
    puts "  [join [lmap {name value} $found {format "%s %.4g" $name $value}] {, }]"

    # Find the first crossing in the points
    set crossing ""
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous f1 db1 ph1
        lassign $point f2 db2 ph2
        if {$db1 >= 0 && $db2 < 0} {
            set share [expr {$db1 / ($db1 - $db2)}]
            set crossing [list [expr {10 ** (log10($f1) + $share * (log10($f2) - log10($f1))) / 1e6}] \
                [expr {180 + $ph1 + $share * ($ph2 - $ph1)}]]
            break
        }
    }
    report [expr {[figure $found crossings] == 1 ? "" : "crossings = [figure $found crossings]"}] \
        [expr {[figure $found gain_db] >= 90 ? "" : "gain_db = [figure $found gain_db]"}] \
        [near $found gbw_mhz 7.9 0.6] \
        [near $found pm_deg 65 5] \
        [expr {[figure $found gm_db] >= 6 ? "" : "gm_db = [figure $found gm_db]"}] \
        [expr {[llength $points] == 1201 ? "" : "[llength $points] points"}] \
        [within "magnitude at 10 mHz" [lindex $points 0 1] [figure $found gain_db] 1e-4] \
        [expr {$crossing eq "" ? "the points never cross 0 dB" : ""}] \
        [within "crossing of the points in MHz" [lindex $crossing 0] [figure $found gbw_mhz] 1e-3] \
        [within "phase margin of the points" [lindex $crossing 1] [figure $found pm_deg] 1e-3]
} -result ""

# Signoff runs ss_hot_low with the high capacitor corner, but the kit's corner
# names a process only, so the models load the nominal MIM density.
miss opmodel-7.1 {cc at ss_hot_low follows the high capacitor corner that signoff pairs with it} ravgm \
    {result: cc = *, against *} -body {
    set corner [ravgm::opmodel::measure sky130 $netlist [list $capacitor] ss_hot_low]
    within cc [dict get $corner cc] [mimCapacitance parameters_cap_high.spice] 0.01
} -result ""

cleanupTests
