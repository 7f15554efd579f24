# Test helpers

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$::argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases
lappend auto_path $root/lib
package require ravgm

# Time limits in seconds
# Every tool that a test runs gets toolSeconds, and every test file that
# tests/all.tcl runs gets fileSeconds. A run still going at its limit is
# stopped with its process group and fails.
set toolSeconds 300
set fileSeconds 1200

# Give the words that run a command within a limit
proc limited {seconds} {
    return [list timeout --kill-after=10 $seconds]
}

# Tell whether a run ended at its limit, from the options of its catch
proc timedOut {options} {
    if {![dict exists $options -errorcode]} {
        return 0
    }
    set status [dict get $options -errorcode]
    return [expr {[lindex $status 0] eq "CHILDSTATUS" && [lindex $status 2] in {124 137}}]
}

# Read the totals line of a tcltest run as total, passed, skipped and failed
# Nothing is returned where the text holds no totals line.
proc totals {text} {
    if {![regexp -line {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $text -> total passed skipped failed]} {
        return {}
    }
    return [list $total $passed $skipped $failed]
}

# Write a text file under the test file's scratch folder
proc scratchFile {name text} {
    set path $::scratch/$name
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hold ravgm's own ngspice and xschem runs to the tool limit as well
set ::ravgm::sweep::ngspice [list {*}[limited $toolSeconds] ngspice]
set ::ravgm::schematic::xschem [list {*}[limited $toolSeconds] xschem]

# Name the program of a command line, past env and its settings
proc program {command} {
    set words $command
    if {[file tail [lindex $words 0]] eq "env"} {
        set words [lrange $words 1 end]
        while {[string match -* [lindex $words 0]] || [string match *=* [lindex $words 0]]} {
            if {[lindex $words 0] eq "-u"} {
                set words [lrange $words 1 end]
            }
            set words [lrange $words 1 end]
        }
    }
    return [file tail [lindex $words 0]]
}

# Run a tool as exec does, within the tool limit
# A tool stopped at the limit raises an error that names it.
proc tool {args} {
    set code [catch {exec {*}[limited $::toolSeconds] {*}$args} output options]
    if {$code && [timedOut $options]} {
        set name [program $args]
        return -code error -errorcode [list TIMEOUT $name $::toolSeconds] "$name timed out after $::toolSeconds s"
    }
    dict incr options -level
    return -options $options $output
}

# Define a known miss
# A known miss runs as any test does. It stands while it fails for its
# recorded reason, a glob of its error or result, and it fails when it
# passes or fails for another reason, so that the list of misses stays
# current. owner says whose limit it is, ravgm or ngspice.
proc miss {name description owner reason args} {
    if {$owner ni {ravgm ngspice}} {
        error "miss $name: owner $owner is not ravgm or ngspice"
    }
    set options [dict create -body "" -result "" -match exact]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "miss $name: option $option is not one of -body, -result and -match"
        }
        dict set options $option $value
    }
    set body [list ::judgeMiss $name $owner $reason [dict get $options -match] [dict get $options -result] \
        [dict get $options -body]]
    uplevel 1 [list ::tcltest::test $name "$description (known miss of $owner)" -body $body -result "known miss"]
}

# Run the body of a known miss and tell how it ended
# A miss that stands prints one line that tests/all.tcl collects.
proc judgeMiss {name owner reason match expected body} {
    set code [catch {uplevel 1 $body} found]
    switch -- $match {
        exact { set same [expr {$found eq $expected}] }
        glob { set same [string match $expected $found] }
        regexp { set same [regexp -- $expected $found] }
        default { error "miss $name: match $match is not exact, glob or regexp" }
    }
    set text [expr {$code == 1 ? "error: $found" : "result: $found"}]
    set first [lindex [split [string trim $text] \n] 0]
    if {$code != 1 && $same} {
        return "passes, so it is no longer a miss"
    }
    if {![string match $reason $text]} {
        return "fails for a new reason: $first"
    }
    puts "++++ $name MISS of $owner: $first"
    return "known miss"
}
