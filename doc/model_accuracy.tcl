#!/usr/bin/env tclsh
# Model accuracy table of doc/model.md

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/blocklib.tcl
set folder $root/build/model_accuracy

# Print one row of figures
proc row {label dc gbw pm gm p2} {
    puts [format "| %s | %.2f | %.3f | %.2f | %.2f | %.2f |" $label $dc $gbw $pm $gm $p2]
}

puts "| corner, load | DC gain (dB) | GBW (MHz) | PM (deg) | GM (dB) | effective P2 (MHz) |"
puts "| --- | --- | --- | --- | --- | --- |"
foreach corner {tt ss_hot_low ff_cold_high} {

    # Read the block at the corner
    set result [ravgm::opmodel::measure sky130 $root/designs/ota/sky130/ota.spice \
        [list $root/designs/ota/sky130/ota_cc.spice] $corner $folder/op_$corner]
    ravgm::opmodel::write [ravgm::opmodel::text $result 100e-12] $folder/ota_$corner.tcl
    set values [ravgm::nodal::values $folder/ota_$corner.tcl]
    set plain $values
    dict for {device entry} [dict get $plain devices] {
        dict set plain devices $device [dict remove $entry transcap]
    }

    # Run the bench and both models at each load
    foreach cl {100p 1n} load {100e-12 1e-9} name {"100 pF" "1 nF"} {
        set bench [dict get [blockAc $cl $corner] figures]
        dict set values cl $load
        dict set plain cl $load
        set model [ravgm::nodal::analyse $values]
        set two [ravgm::nodal::analyse $plain]
        row "$corner, $name, bench" [dict get $bench gain_db] [dict get $bench gbw_mhz] [dict get $bench pm_deg] \
            [dict get $bench gm_db] [expr {[dict get $bench gbw_mhz] * tan([dict get $bench pm_deg] / 57.29577951308232)}]
        foreach {label figures} [list model $model "two-terminal only" $two] {
            row "$corner, $name, $label" {*}[lmap key {dc_db gbw_mhz pm_deg gm_db p2_mhz} {dict get $figures $key}]
        }
    }
}
