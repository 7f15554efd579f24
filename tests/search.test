# Partitioned search of the sizer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch $root/build/tests/search
file delete -force $scratch
file mkdir $scratch

set spec [ravgm::size::spec $root/designs/ota/spec.tcl]
set small $cases/search_spec.tcl
set smallSpec [ravgm::size::spec $small]

# Run bin/ravgm and return its exit code and output
proc ravgm {args} {
    set code [catch {tool [info nameofexecutable] $::root/bin/ravgm {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

# Find the index of a choice in the small grid
proc index {choice} {
    set index 0
    foreach setting [ravgm::size::grid sky130 [ravgm::size::spec $::small]] {
        set same 1
        dict for {name value} $setting {
            if {[dict get $choice $name] != $value} {
                set same 0
            }
        }
        if {$same} {
            return $index
        }
        incr index
    }
    error "the choice $choice is not in the small grid"
}

puts "search: the grid and its partition"

test search-1.1 {the grid holds every combination of the spec's lists, and its first setting takes each list's first value} -body {
    set grid [ravgm::size::grid sky130 $spec]
    set product 1
    foreach {name values} [ravgm::size::Axes sky130 $spec] {
        set product [expr {$product * [llength $values]}]
    }
    set first [lindex $grid 0]
    list [llength $grid] $product [llength [lsort -unique $grid]] \
        [dict get $first fb_l] [dict get $first fb_gm_id] [dict get $first diode_gm_id] \
        [dict get $first ratio_out] [dict get $first ratio_fc] \
        [expr {[dict filter [ravgm::size::Defaults sky130 $spec] script {name value} {
            expr {[dict exists $first $name] && [dict get $first $name] != $value}
        }] eq ""}] \
        [lsort [dict keys [dict filter [ravgm::size::Defaults sky130 $spec] script {name value} {
            expr {![dict exists $first $name]}
        }]]]
} -result {13824 13824 13824 0.5 16 19 10 3 1 {diode_l out_fingers stage2_l}}

test search-1.2 {the committed SKY130 choice is a setting of the grid} -body {
    set choice [dict merge [ravgm::size::Defaults sky130 $spec] [dict get [ravgm::size::choice $root/designs/ota/sky130/sizing.tcl] choice]]
    set found {}
    set index 0
    foreach setting [ravgm::size::grid sky130 $spec] {
        if {[dict size [dict filter $setting script {name value} {expr {[dict get $choice $name] != $value}}]] == 0} {
            lappend found $index
        }
        incr index
    }
    llength $found
} -result 1

test search-1.3 {the workers of every partition take each index exactly once} -body {
    set misses {}
    foreach count {0 1 7 12 13} {
        foreach parts {1 2 3 5 16} {
            set all {}
            for {set part 0} {$part < $parts} {incr part} {
                lappend all {*}[ravgm::size::share $count $part $parts]
            }
            set expected {}
            for {set index 0} {$index < $count} {incr index} {
                lappend expected $index
            }
            if {[lsort -integer $all] ne $expected} {
                lappend misses "$count by $parts: [lsort -integer $all]"
            }
        }
    }
    set misses
} -result {}

test search-1.4 {a limit keeps the first settings of the grid, and a limit past its end keeps them all} -body {
    set grid [ravgm::size::grid sky130 $spec]
    list [expr {[ravgm::size::grid sky130 $spec 40] eq [lrange $grid 0 39]}] \
        [llength [ravgm::size::grid sky130 $spec 20000]]
} -result {1 13824}

test search-1.5 {a gain target outside the stage gain range stops the grid} -body {
    set changed $spec
    dict set changed search gain_target {3.2 4.5}
    ravgm::size::grid sky130 $changed
} -returnCodes error -result {the gain target 4.5 lies outside the stage gain range of 3 to 4}

puts "search: devices of the new quantities, from the tables at tt"

test search-1.6 {design takes each new quantity from the choice, and the committed choice still gives its devices} -body {
    set points [ravgm::size::points sky130 $spec]
    ravgm::size::tables sky130 $spec [list [ravgm::size::Point $points tt]]
    set file [ravgm::size::choice $root/designs/ota/sky130/sizing.tcl]
    set choice [dict get $file choice]
    ravgm::size::Same committed [dict get $file devices] [ravgm::size::design sky130 $spec $choice]
    set old [ravgm::size::design sky130 $spec $choice]
    set new [ravgm::size::design sky130 $spec [dict merge $choice {diode_gm_id 22 fb_l 0.35 fb_gm_id 12 ratio_out 7 ratio_fc 2}]]
    list [dict get $new mf1 l] [dict get $new mf2 l] \
        [expr {[dict get $new m7 nf] > [dict get $old m7 nf]}] [expr {[dict get $new mf1 nf] < [dict get $old mf1 nf]}] \
        [expr {[dict get $new mo2 nf] == 7 * [dict get $new mf3 nf]}] [expr {[dict get $new mo1 nf] == 2 * [dict get $new mf4 nf]}] \
        [dict get $new mo4 nf] [dict get $new mo3 nf]
} -result {0.35 0.35 1 1 1 1 7 2}

test search-1.7 {design takes the lengths of M6 and the diodes and the output mirror's unit count, and a choice without them takes the spec's first values} -body {
    set choice [dict get [ravgm::size::choice $root/designs/ota/sky130/sizing.tcl] choice]
    set bare [dict remove $choice stage2_l diode_l out_fingers]
    set old [ravgm::size::design sky130 $spec $bare]
    set new [ravgm::size::design sky130 $spec [dict merge $bare {stage2_l 0.35 diode_l 0.25 out_fingers 3}]]
    list [expr {$old eq [ravgm::size::design sky130 $spec [dict merge $bare {stage2_l 0.5 diode_l 0.35 out_fingers 2}]]}] \
        [dict get $old m6 l] [dict get $new m6 l] [dict get $old m6 nf] [dict get $new m6 nf] \
        [lmap device {m7 m8 m9} {dict get $new $device l}] [dict get $old mf3 l] \
        [dict get $new mo3 nf] [dict get $new mo4 nf] [dict get $new mo3 l] [dict get $new mo4 w]
} -result {1 0.5 0.35 7 7 {0.25 0.25 0.25} 0.35 9 24 0.5 120.0}

test search-1.8 {a garbled length or unit count of the choice stops design} -body {
    set choice [dict get [ravgm::size::choice $root/designs/ota/sky130/sizing.tcl] choice]
    lmap change {{stage2_l 0.35um} {diode_l 0} {diode_l -0.25} {out_fingers 1.5} {out_fingers {}}} {
        catch {ravgm::size::design sky130 $spec [dict merge $choice $change]} message
        set message
    }
} -result {{the choice's stage2_l is '0.35um', not a positive number} {the choice's diode_l is '0', not a positive number} {the choice's diode_l is '-0.25', not a positive number} {the choice's out_fingers is '1.5', not a whole number} {the choice's out_fingers is '', not a positive number}}

# Stand in for the tables and checks from here on
source $cases/search_stubs.tcl

# Run one worker of the small grid into a folder of its own
proc worker {name part parts {limit ""}} {
    set ::judged {}
    set ::picks {}
    set folder $::scratch/$name/part_$part
    ravgm::size::worker sky130 $::small $part $parts $folder "" $limit
    return $folder
}

# Read a file with the figures of time masked
proc masked {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {in \d+ s of worker time(, \S+ candidates per core-second)?} $text {in T s of worker time} text
    return $text
}

# Read the candidate counts of a report as judged, listed and stopped
proc counts {path} {
    set text [masked $path]
    regexp {judged (\d+) candidates} $text -> judged
    set listed 0
    regexp {(\d+) reached the stability stage} $text -> listed
    set stopped [lmap {- count} [regexp -all -inline {(\d+) stopped at the} $text] {set count}]
    return [list $judged $listed $stopped]
}

# List the candidate column of the report's table of candidates
proc listed {path} {
    set text [masked $path]
    set section [lindex [regexp -inline {## Candidates.*?\n## } $text] 0]
    return [lmap {- index} [regexp -all -line -inline {^\| (\d+) \|} $section] {set index}]
}

puts "search: two workers against one"

test search-2.1 {two workers together judge every candidate exactly once, in both orders of finishing} -body {
    set found {}
    foreach order {{0 1} {1 0}} {
        set all {}
        foreach part $order {
            worker finish[join $order {}] $part 2
            lappend all {*}[lmap choice $::judged {index $choice}]
        }
        lappend found [lsort -integer $all]
    }
    set found
} -result {{0 1 2 3 4 5 6 7 8 9 10 11} {0 1 2 3 4 5 6 7 8 9 10 11}}

test search-2.2 {the merged report and sizing are those of one worker, in both orders of finishing and of the folders} -body {
    ravgm::size::run sky130 $small $scratch/one
    set found {}
    foreach order {{0 1} {1 0}} {
        set folders [lmap part $order {file join $scratch finish[join $order {}] part_$part}]
        foreach folders [list $folders [lreverse $folders]] {
            set out $scratch/merged[join $order {}][file tail [lindex $folders 0]]
            ravgm::size::gather sky130 $small $folders $out
            lappend found [expr {[masked $out/sizing.md] eq [masked $scratch/one/sizing.md]}] \
                [expr {[masked $out/sizing.tcl] eq [masked $scratch/one/sizing.tcl]}]
        }
    }
    lappend found [index [dict get [ravgm::size::choice $scratch/one/sizing.tcl] choice]]
} -result {1 1 1 1 1 1 1 1 3}

test search-2.3 {a limited search of two workers judges the first candidates exactly once and merges as one} -body {
    set all {}
    foreach part {1 0} {
        worker limited $part 2 5
        lappend all {*}[lmap choice $::judged {index $choice}]
    }
    ravgm::size::run sky130 $small $scratch/limitedOne "" 5
    ravgm::size::gather sky130 $small [list $scratch/limited/part_0 $scratch/limited/part_1] $scratch/limitedMerged
    list [lsort -integer $all] [expr {[masked $scratch/limitedMerged/sizing.md] eq [masked $scratch/limitedOne/sizing.md]}] \
        [string match "*# command: ravgm size --kit sky130 --spec $small --limit 5\n*" [masked $scratch/limitedMerged/sizing.tcl]]
} -result {{0 1 2 3 4} 1 1}

test search-2.4 {each worker picks once for each set of picked quantities} -body {
    set found {}
    foreach part {0 1} {
        worker picks $part 2
        lappend found [lsort $::picks]
    }
    set found
} -result {{3 4} {3 4}}

test search-2.5 {a worker prints each candidate judged out of its share, and the closest so far} -body {
    set script [join [list [list set auto_path [list $root/lib {*}$auto_path]] {package require ravgm} \
        [list source $cases/search_stubs.tcl] \
        [list ravgm::size::worker sky130 $small 1 2 $scratch/printed/part_1]] \n]
    set lines [split [tool [info nameofexecutable] << $script] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {7 {size sky130 part 1 of 2: judging 6 of 12 candidates (the grid holds 12)} {size sky130 part 1 of 2: 1 of 6 judged; candidate 1 reached dc and fails n2_low, shortfall 0.2; closest so far 1 (dc, shortfall 0.2)} {size sky130 part 1 of 2: 6 of 6 judged; candidate 11 reached window and fails cc_window, shortfall 0.5; closest so far 3 (stability, shortfall 1)}}

puts "search: the report's counts"

test search-3.1 {the stage counts of a small search add up to its candidate count} -body {
    lassign [counts $scratch/one/sizing.md] judged listed stopped
    list $judged $listed $stopped [expr {$listed + [tcl::mathop::+ {*}$stopped]}]
} -result {12 6 {4 2} 12}

test search-3.2 {a search in which no candidate reaches stability counts each at its stage} -body {
    ravgm::size::run sky130 $small $scratch/none "" 2
    lassign [counts $scratch/none/sizing.md] judged listed stopped
    list $judged $listed $stopped [regexp {None reached the stability stage, and 2 stopped at the DC stage\.} [masked $scratch/none/sizing.md]]
} -result {2 0 2 1}

test search-3.3 {the report lists only the candidates that reached stability, in the order of their rank} -body {
    listed $scratch/one/sizing.md
} -result {3 4 9 10 2 8}

puts "search: part files that cannot be merged"

# Write a copy of a good part file changed by a script on its text
proc changed {name script} {
    set channel [open $::scratch/finish01/part_0/part.tcl]
    set text [read $channel]
    close $channel
    set text [apply [list text $script] $text]
    set folder $::scratch/changed/$name
    file mkdir $folder
    set channel [open $folder/part.tcl w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Merge folders and return the error
proc merged {args} {
    if {![catch {ravgm::size::gather sky130 $::small $args $::scratch/changed/out} message]} {
        return "merged"
    }
    return [string map [list $::scratch/ ""] $message]
}

set good $scratch/finish01/part_1

test search-4.1 {a missing part file stops the merge with its name} -body {
    file mkdir $scratch/changed/empty
    merged $scratch/changed/empty $good
} -result {no part file changed/empty/part.tcl}

test search-4.2 {garbled part files stop the merge with their names} -body {
    list [merged [changed braces {string map {"tried \{" "tried \{\{"} $text}] $good] \
        [merged [changed key {regsub {key \{[^\}]*\}} $text {key {0 -1 2.5}}} ] $good] \
        [merged [changed stage {string map {"stage dc" "stage bias"} $text}] $good] \
        [merged [changed seconds {regsub {seconds \S+} $text {seconds soon}}] $good] \
        [merged [changed nolimit {regsub {\nlimit \{\}} $text {}}] $good]
} -result {{part file changed/braces/part.tcl is not a list of names and values} {part file changed/key/part.tcl: candidate 0 has the key '0 -1 2.5', not four numbers} {part file changed/stage/part.tcl: candidate 0 has the stage 'bias'} {part file changed/seconds/part.tcl: seconds is 'soon', not a time} {part file changed/nolimit/part.tcl has no limit}}

test search-4.3 {a missing or doubled part stops the merge} -body {
    list [merged $good] [merged $good $scratch/finish10/part_1]
} -result {{the merge has no part 0 of 2} {part file finish10/part_1/part.tcl holds part 1 of 2, as finish01/part_1/part.tcl does}}

test search-4.4 {a part that lacks a candidate, holds one twice or holds another part's stops the merge} -body {
    list [merged [changed lacks {regsub -line {^    \{index 2 .*\n} $text {}}] $good] \
        [merged [changed twice {regsub -line {^(    \{index 2 .*\n)} $text {\1\1}}] $good] \
        [merged [changed other {regsub {\{index 2 } $text "\{index 3 "}] $good]
} -result {{part file changed/lacks/part.tcl lacks candidate 2 of part 0} {part file changed/twice/part.tcl holds candidate 2 twice} {part file changed/other/part.tcl holds candidate 3, which is not of part 0 of 2}}

test search-4.5 {a part of another grid, limit or specification, or a candidate that is not the grid's, stops the merge} -body {
    list [merged $good [changed limit {regsub {\nlimit \{\}} $text "\nlimit 5"}]] \
        [merged [changed setting {regsub {fb_tail 7 } $text {fb_tail 10 }}] $good] \
        [catch {ravgm::size::merge sky130 $spec [list $good/part.tcl]} message] \
        [string map [list $scratch/ "" $root/ ""] $message] \
        [catch {ravgm::size::merge sky130 [dict replace $smallSpec row [dict replace [dict get $smallSpec row] gbw {min 6e6 unit Hz}]] \
            [list $good/part.tcl]} message] [string map [list $scratch/ "" $root/ ""] $message]
} -result {{part file changed/limit/part.tcl has limit '5' where the first part has ''} {part file changed/setting/part.tcl: candidate 0 is not the grid's setting of fb_tail 7} 1 {part file finish01/part_1/part.tcl has a grid of 12 candidates, where designs/ota/spec.tcl gives 13824} 1 {part file finish01/part_1/part.tcl was made from another specification than tests/cases/search_spec.tcl now holds}}

puts "search: options of ravgm size"

test search-5.1 {the part, merge and limit options stop on a wrong use before anything is loaded} -body {
    set found {}
    foreach arguments {
        {--part 1}
        {--part 2 --parts 2}
        {--part -1 --parts 2}
        {--part 0 --parts 0}
        {--limit 0}
        {--limit many}
        {--choice designs/ota/sky130/sizing.tcl --limit 4}
        {--merge build --part 0 --parts 2}
    } {
        lassign [ravgm size --kit sky130 --spec designs/ota/spec.tcl {*}$arguments] code output
        lappend found "$code [lindex [split $output \n] 0]"
    }
    join $found \n
} -result {1 ravgm size: --part and --parts go together
1 ravgm size: --part is '2', not a worker from 0 to 1
1 ravgm size: --part is '-1', not a worker from 0 to 1
1 ravgm size: --parts is '0', not a count of workers
1 ravgm size: --limit is '0', not a count of candidates
1 ravgm size: --limit is 'many', not a count of candidates
1 ravgm size: --choice takes no --limit
1 ravgm size: --merge takes no --part}

cleanupTests
