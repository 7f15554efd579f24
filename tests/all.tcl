# Test runner

set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set misses {}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout

    # run each file in its own tclsh within the file limit and echo its progress
    set command [list {*}[limited $fileSeconds] [info nameofexecutable] $file -verbose {start pass skip error}]
    set channel [open |[concat $command [list 2>@1]] r]
    set counts {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\+\+\+\+ (\S+) MISS of (\w+): (.*)$} $line -> test owner reason]} {
            lappend misses "$test ($owner): $reason"
        }
        if {[llength [totals $line]]} {
            set counts [totals $line]
        }
    }
    set crashed [catch {close $channel} message options]

    # count what the file reported
    # A file that times out, stops early or exits non-zero counts as one
    # failure on top of what it reported, and every skip as a failure.
    if {[timedOut $options]} {
        puts "$name timed out after $fileSeconds s"
        incr failed
        continue
    }
    if {[llength $counts] == 0} {
        puts "$name did not finish: $message"
        incr failed
        continue
    }
    lassign $counts total pass skip fail
    incr passed $pass
    incr failed $fail
    if {$crashed} {
        puts "$name exited with an error: $message"
        incr failed
    }
    if {$skip > 0} {
        puts "$name skipped $skip tests"
        incr failed $skip
    }
}

if {[llength $misses]} {
    puts "known misses, run and failing for their recorded reasons: [llength $misses]"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
