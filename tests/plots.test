# Data check of the datasheet's plot script

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/plots
file delete -force $scratch
file mkdir $scratch

set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}

# Copy the good data files into a folder of a test's own
proc dataCopy {name} {
    set folder $::scratch/$name
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::cases/plots *.txt] {
        file copy $path $folder
    }
    return $folder
}

# Replace one line of a data file
proc editLine {path number text} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}] $text]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Check a data folder with the script and return its exit code and message
proc check {folder} {
    puts "plots: doc/plots.py --check on $folder"
    flush stdout
    set code [catch {tool $::python $::root/doc/plots.py --check --data $folder 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [string trim $output]]
}

test plots-1.1 {the good data files pass the check} -body {
    check [dataCopy good]
} -match glob -result {0 {plots: 6 data files read from *}}

test plots-1.2 {a missing data file fails with its name} -body {
    set folder [dataCopy missing]
    file delete $folder/step.txt
    check $folder
} -match glob -result {1 {plots: */missing/step.txt is missing; *}}

test plots-1.3 {a value that is not a number fails with its file and line} -body {
    set folder [dataCopy garbled]
    editLine $folder/psrr.txt 3 " 1.00000000e+05  6.0000000x"
    check $folder
} -match glob -result {1 {plots: */garbled/psrr.txt line 3 is garbled: *}}

test plots-1.4 {a row with a column short fails} -body {
    set folder [dataCopy short]
    editLine $folder/loop_1n.txt 2 " 1.00000000e+00  1.00000000e+02"
    check $folder
} -match glob -result {1 {plots: */short/loop_1n.txt line 2 is garbled: *}}

test plots-1.5 {a nan from ngspice fails} -body {
    set folder [dataCopy nan]
    editLine $folder/noise.txt 3 " 1.00000000e+03  nan"
    check $folder
} -match glob -result {1 {plots: */nan/noise.txt line 3 is garbled: *}}

test plots-1.6 {a header with other vectors fails} -body {
    set folder [dataCopy header]
    editLine $folder/loop_100p.txt 1 " frequency       tph             tdb"
    check $folder
} -match glob -result {1 {plots: */header/loop_100p.txt line 1 has the header *}}

test plots-1.7 {an empty data file and one with a single row fail} -body {
    set empty [dataCopy empty]
    close [open $empty/step.txt w]
    set single [dataCopy single]
    editLine $single/step.txt 3 ""
    editLine $single/step.txt 4 ""
    list [check $empty] [check $single]
} -match glob -result {{1 {plots: */empty/step.txt is empty}} {1 {plots: */single/step.txt holds 1 rows, too few to draw}}}

test plots-1.8 {a falling scale and a frequency of zero fail} -body {
    set falling [dataCopy falling]
    editLine $falling/psrr.txt 4 " 1.00000000e+04  1.00000000e+01"
    set zero [dataCopy zero]
    editLine $zero/noise.txt 2 " 0.00000000e+00  1.00000000e-05"
    list [check $falling] [check $zero]
} -match glob -result {{1 {plots: */falling/psrr.txt line 4: the frequency falls}} {1 {plots: */zero/noise.txt line 2: a frequency of 0.00000000e+00 cannot go on a log scale}}}

cleanupTests
