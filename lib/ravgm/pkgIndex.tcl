# Package index of ravgm
package ifneeded ravgm 0.1 [list apply {{dir} {
    foreach file {kit sweep lookup paper nodal opmodel mismatch size_spec size_operate size_judge size_search size_report schematic agree bench} {
        source [file join $dir $file.tcl]
    }
    package provide ravgm 0.1
}} $dir]
