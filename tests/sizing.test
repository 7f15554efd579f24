# First sizing of the SKY130 OTA

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Copy the sizing script and the netlists into a scratch tree of the same shape
proc scratch {name} {
    set top $::root/build/tests/sizing_$name
    file delete -force $top
    set folder $top/designs/ota/sky130
    file mkdir $folder
    foreach file {first_sizing.tcl ota.spice ota_cc.spice} {
        file copy $::root/designs/ota/sky130/$file $folder/$file
    }
    return $folder
}

# Run the script and return its exit code and output
proc size {folder} {
    set code [catch {tool [info nameofexecutable] $folder/first_sizing.tcl 2>@1} output]
    return [list $code $output]
}

test sizing-1.1 {the first sizing agrees with every finger count in ota.spice} -body {
    lassign [size [scratch agree]] code output
    list $code [regexp {ota.spice has nf=} $output] \
        [regexp {GBW = gm1/Cc\s+[0-9.]+ MHz} $output] \
        [regexp {slew prediction\s+[0-9.]+ V/us} $output]
} -result {0 0 1 1}

test sizing-1.2 {the first sizing stops on a netlist whose M6 differs from it} -body {
    set folder [scratch differ]
    set handle [open $folder/ota.spice]
    set text [read $handle]
    close $handle
    regsub {(xm6 [^\n]*) w=30 l=0.5 nf=6} $text {\1 w=35 l=0.5 nf=7} text
    set handle [open $folder/ota.spice w]
    puts -nonewline $handle $text
    close $handle
    lassign [size $folder] code output
    list $code [regexp {ota.spice has nf=7 on m6, this sizing gives 6} $output]
} -result {1 1}

test sizing-1.3 {the first sizing stops when PDK_ROOT is not set} -body {
    set folder [scratch nopdk]
    set code [catch {tool env -u PDK_ROOT [info nameofexecutable] $folder/first_sizing.tcl 2>@1} output]
    list $code [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

cleanupTests
