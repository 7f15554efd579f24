# ravgm inside xschem and Magic

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set folder $root/build/tests/hosts
file delete -force $folder
file mkdir $folder
set expected [ravgm::lookup [ravgm::table sky130 nfet_01v8 tt] id_w l 1 gm_id 15]

# Run a host in batch and read the answer it printed
proc host {args} {
    set here [pwd]
    cd $::folder
    set code [catch {tool {*}$args < /dev/null 2>@1} output]
    cd $here
    puts $output
    if {$code} {
        return "exit: $output"
    }
    if {![regexp -line {^host lookup: Tcl (\S+), id_w = (\S+)$} $output -> version value]} {
        return "no answer in: $output"
    }
    if {abs($value - $::expected) > 1e-12 * abs($::expected)} {
        return "id_w = $value, where tclsh gives $::expected"
    }
    return "Tcl $version"
}

test hosts-1.1 {xschem loads ravgm and answers a lookup while it netlists in batch} -body {
    host xschem -n -s -q -x -r -o $folder --tcl "source $cases/host_lookup.tcl" $cases/host.sch
} -match glob -result {Tcl 8.6*}

test hosts-1.2 {Magic loads ravgm and answers a lookup in batch} -body {
    host magic -dnull -noconsole -rcfile /dev/null $cases/host_lookup.tcl
} -match glob -result {Tcl 8.6*}

cleanupTests
