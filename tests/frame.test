# Build frame: missing tools

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set tools {ngspice magic netgen klayout xschem signoff tclsh}

# Run 'make tools' with one tool left off the PATH
# The PATH holds links to every other tool and to make and sh, so that only
# the missing one can fail the check.
proc withoutTool {missing} {
    set folder $::root/build/tests/frame_$missing
    file delete -force $folder
    file mkdir $folder
    foreach tool [concat $::tools {make sh env}] {
        if {$tool eq $missing} continue
        set program [auto_execok $tool]
        if {$program eq ""} {
            error "$tool is not on PATH, so this test cannot run"
        }
        file link -symbolic $folder/$tool [lindex $program 0]
    }
    set code [catch {tool env PATH=$folder make -s -C $::root tools 2>@1} output]
    return [list $code $output]
}

foreach tool $tools {
    test frame-1.$tool "make tools stops and names a missing $tool" -body {
        lassign [withoutTool $tool] code output
        list $code [string match "*missing tool: $tool*" $output]
    } -result {1 1}
}

test frame-2.1 {make tools passes with every tool on PATH} -body {
    tool make -s -C $root tools
} -result ""

cleanupTests
