# Planted bugs that the suite must catch

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/faults
file delete -force $scratch
file mkdir $scratch

# Planted bugs of the tool
# Each names its patch in tests/faults, the test file that must catch it and
# globs of the tests of that file of which at least one must fail under it.
set faults {
    gbw_limit_ignored     size.test  {size-14.1}
    crossings_two_pass    size.test  {size-14.3 size-14.6}
    load_range_greater    size.test  {size-14.9}
    better_inverted       size.test  {size-8.* size-15.*}
    m1_vds_from_vdd       size.test  {size-3.1 size-3.5 size-3.6}
    robust_scales_one     nodal.test {nodal-11.*}
    robust_gds_scaled     nodal.test {nodal-11.*}
    crossing_points_misplaced nodal.test {nodal-12.1}
    netlist_left_behind   schematic.test {schematic-3.5 schematic-3.9 schematic-3.10}
    mf5_drain_node        size.test  {size-3.7 size-3.8 size-3.10}
    routh_undecided_count size.test  {size-14.13}
    nodes_pole_doubled    size.test  {size-17.1 size-17.3}
    gbw_degree_band       agree.test {agree-2.9}
    merge_unsorted        search.test {search-2.2 search-2.3}
    share_overlap         search.test {search-1.3 search-2.1}
    transcap_one_finger   tables.test {tables-4.2}
    stage2_length_ignored search.test {search-1.6 search-1.7}
    bench_template_values bench_writer.test {bench_writer-1.1 bench_writer-1.4}
}

# Copy the tree into a folder of its own
# bin, lib and tests are copied, so that a patch and the test files' own
# paths stay in the copy, and the rest of the tree is linked.
proc copyTree {name} {
    set top $::scratch/$name
    file delete -force $top
    file mkdir $top
    foreach path [glob -directory $::root *] {
        set tail [file tail $path]
        if {$tail eq "build"} continue
        if {$tail in {bin lib tests}} {
            file copy $path $top/$tail
        } else {
            file link -symbolic $top/$tail $path
        }
    }
    file delete -force $top/tests/faults.test
    return $top
}

# Start one test file of a tree in the background
# Its output and exit status go to files beside the copy, so that many runs
# can share the cores.
proc startFile {top file} {
    set out $top/$file.out
    set status $top/$file.status
    file delete -force $out $status
    set command [list {*}[limited $::toolSeconds] [info nameofexecutable] $top/tests/$file]
    exec sh -c {status=$1; shift; "$@" > "$0" 2>&1; echo $? > "$status"} $out $status {*}$command &
}

# Run test files of trees, as many at once as there are cores
# Each job is a tree and a file. Progress is printed as each run ends.
proc runAll {jobs} {
    set cores 2
    catch {set cores [exec nproc]}
    set waiting $jobs
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $cores} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            startFile {*}$job
            lappend running $job
            puts "  started tests/[lindex $job 1] in [lindex $job 0]"
            flush stdout
        }
        after 500
        set still {}
        foreach job $running {
            lassign $job top file
            if {[file exists $top/$file.status] && [file size $top/$file.status] > 0} {
                puts "  ended tests/$file in $top"
                flush stdout
            } else {
                lappend still $job
            }
        }
        set running $still
    }
}

# Read the run of one test file of a tree and list the tests that failed
# A run that timed out or printed no totals is an error, never a pass.
proc runFile {top file} {
    set status [string trim [read [set channel [open $top/$file.status]]]]
    close $channel
    set channel [open $top/$file.out]
    set output [read $channel]
    close $channel
    if {$status in {124 137}} {
        error "tests/$file of $top timed out after $::toolSeconds s; its output is in $top/$file.out"
    }
    set counts [totals $output]
    if {![llength $counts]} {
        error "tests/$file of $top printed no totals; its output is in $top/$file.out"
    }
    lassign $counts total passed skipped failed
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    return [dict create total $total failed $failed names [lmap {- name} $names {set name}]]
}

# Make every copy and run the files on all of them
# A patch that does not apply is kept as an error for its test.
puts "faults: the copies and their runs"
set files [lsort -unique [lmap {name file tests} $faults {set file}]]
set clean [copyTree clean]
set jobs [lmap file $files {list $clean $file}]
set applied {}
foreach {name file tests} $faults {
    set top [copyTree $name]
    if {[catch {tool patch --batch --forward -p1 -d $top -i $root/tests/faults/$name.patch} message]} {
        dict set applied $name $message
        continue
    }
    dict set applied $name ""
    lappend jobs [list $top $file]
}
runAll $jobs

test faults-1.1 {every patch under tests/faults says in its first line that it is a deliberate test bug} -body {
    set wrong {}
    foreach path [lsort [glob -directory $root/tests/faults *.patch]] {
        set channel [open $path]
        set first [gets $channel]
        close $channel
        if {![string match "Deliberate test bug*" $first]} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}

test faults-1.2 {every planted bug of the list has its patch} -body {
    lmap {name file tests} $faults {
        if {[file isfile $root/tests/faults/$name.patch]} continue
        set name
    }
} -result {}

puts "faults: the test files on a clean copy"

test faults-2.1 {a clean copy of the tree passes each test file that catches a fault} -body {
    lmap file $files {
        set found [runFile $clean $file]
        puts "  tests/$file: [dict get $found failed] of [dict get $found total] failed"
        list $file [dict get $found failed]
    }
} -result {{agree.test 0} {bench_writer.test 0} {nodal.test 0} {schematic.test 0} {search.test 0} {size.test 0} {tables.test 0}}

puts "faults: each planted bug on a copy of its own"

foreach {name file tests} $faults {
    test faults-3.$name "tests/$file catches the planted bug $name" -body {
        set top $scratch/$name
        if {[dict get $applied $name] ne ""} {
            error "tests/faults/$name.patch does not apply: [dict get $applied $name]"
        }
        set found [runFile $top $file]
        set caught {}
        foreach test [dict get $found names] {
            foreach pattern $tests {
                if {[string match $pattern $test]} {
                    lappend caught $test
                    break
                }
            }
        }
        puts "  $name: [dict get $found failed] of [dict get $found total] failed, among them [join $caught {, }]"
        expr {[llength $caught] > 0}
    } -result 1
}

cleanupTests
