# Test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set known 0
set misses {}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout

    # run each file in its own tclsh and echo its progress
    set command [list [info nameofexecutable] $file -verbose {start pass skip error}]
    set channel [open |[concat $command [list 2>@1]] r]
    set counts {}
    set skips {}
    set inSkipList 0
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: knownBug$} $line -> name]} {
            lappend misses $name
        }
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total pass skip fail]} {
            set counts [list $total $pass $skip $fail]
        } elseif {[string match "Number of tests skipped for each constraint:*" $line]} {
            set inSkipList 1
        } elseif {$inSkipList && [regexp {^\t(\d+)\t(.+)$} $line -> count constraint]} {
            dict incr skips $constraint $count
        } else {
            set inSkipList 0
        }
    }
    set crashed [catch {close $channel} message]

    # count what the file reported
    # A file that stops early or exits non-zero counts as one failure on top of what it reported.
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

    # take knownBug skips as known misses and every other skip as a failure
    set bugs [expr {[dict exists $skips knownBug] ? [dict get $skips knownBug] : 0}]
    incr known $bugs
    if {$skip > $bugs} {
        puts "$name skipped [expr {$skip - $bugs}] tests for other reasons than knownBug"
        incr failed [expr {$skip - $bugs}]
    }
}

if {$known > 0} {
    puts "known misses (constraint knownBug, not run): $known"
    puts "  [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
