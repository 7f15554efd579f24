# Test runner, time limits and known misses

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/suite
file delete -force $scratch
file mkdir $scratch

# Make a folder with a sleeping ngspice in it
proc sleepingTools {} {
    set folder $::scratch/sleeping
    scratchFile sleeping/ngspice "#!/bin/sh\nsleep 600\n"
    file attributes $folder/ngspice -permissions 0755
    return $folder
}

# Time a script in seconds and return them with its error or result
proc timed {script} {
    set start [clock milliseconds]
    set code [catch {uplevel 1 $script} found]
    return [list [expr {([clock milliseconds] - $start) / 1000.0}] $code $found]
}

puts "suite: tools run within the tool limit"

test suite-1.1 {a tool that ends gives its output and exit status as exec does} -body {
    set ok [tool sh -c "echo ready"]
    set code [catch {tool sh -c "echo broken; exit 3"} message options]
    list $ok $code $message [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2]
} -result {ready 1 {broken
child process exited abnormally} CHILDSTATUS 3}

test suite-1.2 {a sleeping ngspice on the PATH is stopped at a 2 s limit and named} -body {
    set folder [sleepingTools]
    set saved [list $toolSeconds $env(PATH)]
    set toolSeconds 2
    set env(PATH) $folder:$env(PATH)
    lassign [timed {tool ngspice -b deck.spice}] seconds code message
    lassign $saved toolSeconds env(PATH)
    list $code $message [expr {$seconds >= 2 && $seconds < 8}]
} -result {1 {ngspice timed out after 2 s} 1}

test suite-1.3 {a tool behind env and its settings is named by its program} -body {
    list [program {env -u PDK_ROOT PATH=/tmp tclsh first_sizing.tcl}] [program {/usr/bin/ngspice -b deck.spice}] \
        [program {env PATH=/tmp make -s tools}]
} -result {tclsh ngspice make}

test suite-1.4 {ravgm's own ngspice runs carry the tool limit} -body {
    set ::ravgm::sweep::ngspice
} -result [list timeout --kill-after=10 $toolSeconds ngspice]

test suite-1.5 {a sleeping ngspice on the PATH stops ravgm's own simulation at a 2 s limit} -body {
    set folder [sleepingTools]
    set saved [list $::ravgm::sweep::ngspice $env(PATH)]
    set ::ravgm::sweep::ngspice [list {*}[limited 2] ngspice]
    set env(PATH) $folder:$env(PATH)
    file mkdir $scratch/simulate
    lassign [timed {ravgm::sweep::simulate sky130 $scratch/simulate "* empty\n.end\n"}] seconds code message
    lassign $saved ::ravgm::sweep::ngspice env(PATH)
    list $code [string match "ngspice failed on *deck.sp: *" $message] [expr {$seconds >= 2 && $seconds < 8}]
} -result {1 1 1}

test suite-1.6 {the totals line of a run is read, and a garbled or missing one gives nothing} -body {
    list [totals "a.test:\tTotal\t5\tPassed\t3\tSkipped\t1\tFailed\t1\n"] \
        [totals "a.test:\tTotal\t5\tPassed\tthree\tSkipped\t1\tFailed\t1"] [totals ""]
} -result {{5 3 1 1} {} {}}

test suite-1.7 {only exit codes 124 and 137 of a child are taken as a time-out} -body {
    lmap options [list {-code 1 -errorcode {CHILDSTATUS 99 124}} {-code 1 -errorcode {CHILDSTATUS 99 137}} \
        {-code 1 -errorcode {CHILDSTATUS 99 1}} {-code 1 -errorcode NONE} {-code 0}] {
        timedOut $options
    }
} -result {1 1 0 0 0}

puts "suite: known misses"

# Run a miss through tcltest in its own tclsh and return what it printed
proc runMiss {name text} {
    set path [scratchFile misses/$name.test \
        "source [list $::root/tests/helpers.tcl]\n$text\ncleanupTests\n"]
    catch {tool [info nameofexecutable] $path} output
    return $output
}

test suite-2.1 {a miss that fails for its recorded reason stands and prints one line} -body {
    set output [runMiss standing {miss m-1 {one is two} ravgm {result: 1} -body {expr {1}} -result 2}]
    list [regexp -line {^\+\+\+\+ m-1 MISS of ravgm: result: 1$} $output] [regexp {Passed\t1\tSkipped\t0\tFailed\t0} $output]
} -result {1 1}

test suite-2.2 {a miss that passes fails and says so} -body {
    set output [runMiss passing {miss m-2 {two is two} ravgm {result: 1} -body {expr {2}} -result 2}]
    list [regexp {passes, so it is no longer a miss} $output] [regexp {Failed\t1} $output]
} -result {1 1}

test suite-2.3 {a miss that fails for a new reason fails and shows the reason} -body {
    set output [runMiss moved {miss m-3 {ngspice finds it} ngspice {error: *iteration limit*} -body {error "no such vector"} -result ""}]
    list [regexp {fails for a new reason: error: no such vector} $output] [regexp {Failed\t1} $output]
} -result {1 1}

test suite-2.4 {a miss errors on an owner other than ravgm or ngspice and on an unknown option} -body {
    list [catch {miss m-4 {x} kit {*} -body {}} one] $one [catch {miss m-5 {x} ravgm {*} -constraints knownBug} two] $two
} -result {1 {miss m-4: owner kit is not ravgm or ngspice} 1 {miss m-5: option -constraints is not one of -body, -result and -match}}

test suite-2.5 {glob and regexp results of a miss are matched as tcltest matches them} -body {
    list [regexp {MISS} [runMiss glob {miss m-6 {x} ravgm {result: abc} -match glob -body {set _ abc} -result x*}]] \
        [regexp {no longer a miss} [runMiss regexp {miss m-7 {x} ravgm {result: abc} -match regexp -body {set _ abc} -result {^a.c$}}]]
} -result {1 1}

puts "suite: tests/all.tcl on a folder of small test files"

# Run a copy of tests/all.tcl over the given test files
# The copy's helpers hold a file limit of 3 s, and the copy loads ravgm
# through a link to the real lib.
proc runAll {name files} {
    set top $::scratch/all_$name
    file delete -force $top
    file mkdir $top/tests
    file link -symbolic $top/lib $::root/lib
    file copy $::root/tests/all.tcl $top/tests/all.tcl
    set channel [open $::root/tests/helpers.tcl]
    set text [read $channel]
    close $channel
    if {![regsub -line {^set fileSeconds \d+$} $text {set fileSeconds 3} text]} {
        error "tests/helpers.tcl sets no fileSeconds"
    }
    scratchFile all_$name/tests/helpers.tcl $text
    set header "source \[file join \[file dirname \[file normalize \[info script\]\]\] helpers.tcl\]\n"
    foreach {file body} $files {
        scratchFile all_$name/tests/$file "$header$body\ncleanupTests\n"
    }
    set code [catch {tool [info nameofexecutable] $top/tests/all.tcl} output]
    set output [string trim [string map {"child process exited abnormally" ""} $output]]
    return [list $code [lindex [split [string trim $output] \n] end] $output]
}

test suite-3.1 {a file that passes and one with a standing miss pass, and the miss is listed} -body {
    lassign [runAll clean {
        a.test {test a-1 {one} -body {expr {1}} -result 1}
        b.test {miss b-1 {two} ngspice {result: 1} -body {expr {1}} -result 2}
    }] code last output
    list $code $last [regexp -line {^  b-1 \(ngspice\): result: 1$} $output]
} -result {0 {2 passed, 0 failed} 1}

test suite-3.2 {a file that hangs fails at the file limit and the message names the file} -body {
    lassign [runAll hang {
        a.test {test a-1 {sleeps} -body {after 60000; expr {1}} -result 1}
        b.test {test b-1 {one} -body {expr {1}} -result 1}
    }] code last output
    list $code $last [regexp -line {^a.test timed out after 3 s$} $output]
} -result {1 {1 passed, 1 failed} 1}

test suite-3.3 {a file with a miss that then exits with an error, and one that exits early, are named by file} -body {
    lassign [runAll names {
        a.test {miss a-1 {two} ravgm {result: 1} -body {expr {1}} -result 2; cleanupTests; exit 3}
        b.test {puts "b starts"; exit 2}
    }] code last output
    list $code $last [regexp -line {^a.test exited with an error: } $output] [regexp -line {^b.test did not finish: } $output]
} -result {1 {1 passed, 2 failed} 1 1}

test suite-3.4 {a skipped test and a failing test each count as a failure} -body {
    lassign [runAll skips {
        a.test {test a-1 {skipped} -constraints knownBug -body {expr {1}} -result 1}
        b.test {test b-1 {fails} -body {expr {1}} -result 2}
    }] code last output
    list $code $last [regexp -line {^a.test skipped 1 tests$} $output]
} -result {1 {0 passed, 2 failed} 1}

cleanupTests
