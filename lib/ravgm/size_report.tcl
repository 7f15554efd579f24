# Files, report and runs of the sizer

# Read a sizing file
# Lines that start with # are comments, and the rest is a dict. It must
# hold a choice, and it may hold the kit, the drawn Cc, the devices and the
# verdicts of an earlier run. A choice that a user writes needs only the
# choice.
proc ravgm::size::choice {path} {
    if {![file isfile $path]} {
        error "no sizing file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {![string match "#*" [string trimleft $line]]} {
            lappend kept $line
        }
    }
    set text [join $kept \n]
    if {[catch {dict size $text}]} {
        error "sizing file $path is not a list of names and values"
    }
    if {![dict exists $text choice]} {
        error "sizing file $path has no choice"
    }
    set choice [dict get $text choice]
    if {[catch {dict size $choice}]} {
        error "sizing file $path: the choice is not a list of names and values"
    }
    foreach key {tail stage3 fb_tail sink ratio_a3 pair_l load_l pair_gm_id load_gm_id out_l m6} {
        if {![dict exists $choice $key] || ![ravgm::gmid::Number [dict get $choice $key]]} {
            error "sizing file $path: the choice has no number $key"
        }
    }
    foreach key {diode_gm_id fb_l fb_gm_id ratio_out ratio_fc} {
        if {[dict exists $choice $key] && ![ravgm::gmid::Number [dict get $choice $key]]} {
            error "sizing file $path: the choice's $key is '[dict get $choice $key]', not a number"
        }
    }
    if {[dict exists $text cc] && (![ravgm::gmid::Number [dict get $text cc]] || [dict get $text cc] <= 0)} {
        error "sizing file $path: cc is '[dict get $text cc]', not a capacitance"
    }
    if {[dict exists $text verdicts]} {
        foreach verdict [dict get $text verdicts] {
            Garbled $path $verdict
        }
    }
    return $text
}

# Stop on an entry of a file that is no dict of the given keys
proc ravgm::size::Fields {file noun entry keys} {
    if {[catch {dict size $entry}]} {
        error "$file: the $noun '$entry' is not a list of names and values"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$file: a $noun has no $key: $entry"
        }
    }
}

# Stop on a verdict of a sizing file that cannot be compared
proc ravgm::size::Garbled {path verdict} {
    Fields "sizing file $path" verdict $verdict {rule point load kind verdict value sense bound}
    set where "the verdict of [dict get $verdict rule] at [dict get $verdict point]"
    if {[dict get $verdict verdict] ni {pass fail} || [dict get $verdict sense] ni {min max equal}} {
        error "sizing file $path: $where is garbled: $verdict"
    }
    foreach key {value bound load} {
        set value [dict get $verdict $key]
        if {$value ne "" && ![ravgm::gmid::Number $value]} {
            error "sizing file $path: $where has $key '$value', not a number"
        }
    }
    if {[dict get $verdict bound] eq ""} {
        error "sizing file $path: $where has no bound"
    }
}

# Compare fresh verdicts with those of a sizing file
# A verdict is known by its rule, point and load. One that fails where the
# file has it passing or has none is new, and one that falls short of its
# bound by more than the file's does, by over a millionth of the bound, is
# worse. A verdict of the file that is not judged again is missing. Returns
# a line for each.
proc ravgm::size::compare {old new} {
    set known {}
    foreach verdict $old {
        dict set known [Name $verdict] $verdict
    }
    set found {}
    foreach verdict $new {
        if {[dict get $verdict verdict] eq "pass"} continue
        set name [Name $verdict]
        set text "[dict get $verdict figure], limit [dict get $verdict limit]"
        if {![dict exists $known $name] || [dict get $known $name verdict] eq "pass"} {
            lappend found "new: $name fails: $text"
        } elseif {[Shortfall $verdict] > [Shortfall [dict get $known $name]] + 1e-6} {
            lappend found "worse: $name: $text, where the file has [dict get $known $name figure]"
        }
    }

    # Name each verdict of the file that was not judged again
    set judged [lmap verdict $new {Name $verdict}]
    dict for {name verdict} $known {
        if {$name ni $judged} {
            lappend found "missing: $name was not judged, where the file has [dict get $verdict figure]"
        }
    }
    return $found
}

# Name the rule, point and load of a verdict
proc ravgm::size::Name {verdict} {
    set name "[dict get $verdict rule] at [dict get $verdict point]"
    if {[dict get $verdict load] ne ""} {
        append name " at [Si [dict get $verdict load] F]"
    }
    return $name
}

# Read the sizes of a hand-written OTA netlist
# Each device line names its kit device by model, with w, l and nf, and
# every finger must be the kit's finger width.
proc ravgm::size::netlist {kit path} {
    set models {}
    foreach device [ravgm::kit::devices $kit] {
        dict set models [string tolower [dict get [ravgm::kit::device $kit $device] model]] $device
    }
    if {![file isfile $path]} {
        error "netlist $path does not exist"
    }
    set sizes {}
    foreach line [ravgm::opmodel::Lines $path] {
        set words [ravgm::opmodel::Words $line]
        if {![regexp -nocase {^x(m\w+)$} [lindex $words 0] -> name]} continue
        set name [string tolower $name]
        set model [lindex [ravgm::opmodel::Instance $words] 1]
        if {![dict exists $models [string tolower $model]]} {
            error "$path: device $name is a $model, which kit $kit does not hold"
        }
        set entry [dict create device [dict get $models [string tolower $model]]]
        foreach key {w l nf} {
            set found [lsearch -inline -nocase [lrange $words 1 end] $key=*]
            if {$found eq "" || ![ravgm::gmid::Number [set value [string range $found [string length $key=] end]]]} {
                error "$path: device $name has no $key"
            }
            dict set entry $key $value
        }
        if {[catch {ravgm::kit::finger $kit [dict get $entry w] [dict get $entry nf]} message]} {
            error "$path: device $name: $message"
        }
        dict set sizes $name $entry
    }
    return $sizes
}

# Format a number in engineering units
proc ravgm::size::Si {value unit {digits 3}} {
    if {$value eq ""} {
        return none
    }
    foreach {scale prefix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $scale * 1000} {
            return "[format %.${digits}g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.${digits}g $value] $unit"
}

# Write the sizing file of a result
# The file keeps the choice, the drawn Cc, the devices and every verdict with
# its figure, so that a later run can judge the same candidate again and
# compare. Its header says whether the sizer refuses it and which block
# sign-off judges instead, read from the sign-off file under top.
proc ravgm::size::sizing {kit spec result command {top ""}} {
    set verdicts [dict get $result verdicts]
    set lines [list "# Sizing of the OTA on $kit" \
        "# Generated by ravgm size, do not edit. Remake it with the command below." \
        "# command: $command" {*}[Standing $kit $verdicts $top] "kit $kit" "spec [dict get $spec path]" \
        "cc [format %.10g [dict get $result cc]]" "choice {[dict get $result choice]}" "devices \{"]
    dict for {device entry} [dict get $result sizes] {
        lappend lines [format "    %-4s {device %s w %g l %g nf %d}" $device [dict get $entry device] \
            [dict get $entry w] [dict get $entry l] [dict get $entry nf]]
    }
    lappend lines "\}" "verdict [expr {[llength [Failing $verdicts]] ? "refused" : "accepted"}]" "verdicts \{"
    foreach verdict $verdicts {
        set fields {}
        foreach key {rule point load kind verdict} {
            lappend fields $key [dict get $verdict $key]
        }
        foreach key {value bound} {
            set value [dict get $verdict $key]
            lappend fields $key [expr {$value eq "" ? "" : [format %.8g $value]}]
        }
        foreach key {sense figure limit} {
            lappend fields $key [dict get $verdict $key]
        }
        lappend lines "    [list $fields]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Say in comment lines whether the sizing is refused and what sign-off judges
proc ravgm::size::Standing {kit verdicts top} {
    set rules [lsort -unique [lmap verdict [Failing $verdicts] {dict get $verdict rule}]]
    if {[llength $rules]} {
        set lines [list "# The sizer refuses this sizing on [join $rules {, }]." \
            "# It is written with that verdict because it meets every binding row and DC rule."]
    } else {
        set lines [list "# The sizing meets every rule of the sizer."]
    }
    if {$top eq ""} {
        set top $ravgm::kit::root
    }
    set block [ravgm::schematic::signedOff [file join $top signoff ota_$kit.toml] $top]
    if {$block eq ""} {
        lappend lines "# Sign-off judges no block of $kit, because signoff/ota_$kit.toml does not exist."
    } else {
        lappend lines "# Sign-off does not judge this sizing. It judges $block," \
            "# the schematic of cell ota in signoff/ota_$kit.toml."
    }
    return $lines
}

# Write the pending rows of the failing rules
# Each rule gets one row that names its points, with the load where it has
# one, and its worst figure, that of the greatest shortfall, the first of
# equal ones.
proc ravgm::size::pending {kit verdicts} {
    set rules {}
    foreach verdict [Failing $verdicts] {
        dict lappend rules [dict get $verdict rule] $verdict
    }
    set rows {}
    dict for {rule found} $rules {
        set worst ""
        set places {}
        foreach verdict $found {
            dict lappend places [dict get $verdict load] [dict get $verdict point]
            if {$worst eq "" || [Shortfall $verdict] > [Shortfall $worst]} {
                set worst $verdict
            }
        }
        set where [join [lmap {load names} $places {
            expr {$load eq "" ? [join $names {, }] : "[join $names {, }] at [Si $load F]"}
        }] {; }]
        set at [dict get $worst point]
        if {[dict get $worst load] ne ""} {
            append at ", [Si [dict get $worst load] F]"
        }
        lappend rows "ravgm:size:$kit:$rule  fails at $where; worst [dict get $worst figure] at $at, limit [dict get $worst limit]"
    }
    return $rows
}

# Write the report of a result
proc ravgm::size::report {kit spec result command {search {}}} {
    set lines [list "# Sizing of the OTA on $kit" "" \
        "Generated by ravgm size, do not edit. Remake it with \`$command\`." ""]
    lappend lines {*}[Summary $result] {*}[Devices $result] {*}[Stages $spec $result] {*}[Robustness $result] \
        {*}[Nodes $result] {*}[Offset $result] {*}[Points $spec $result]
    if {[dict size $search]} {
        lappend lines {*}[Candidates $spec $kit $search]
    }
    lappend lines "## Verdicts" "" "| rule | kind | point | load | figure | limit | verdict |" \
        "| --- | --- | --- | --- | --- | --- | --- |"
    foreach verdict [dict get $result verdicts] {
        set load [expr {[dict get $verdict load] eq "" ? "" : [Si [dict get $verdict load] F]}]
        lappend lines "| [dict get $verdict rule] | [dict get $verdict kind] | [dict get $verdict point] | $load | [dict get $verdict figure] | [dict get $verdict limit] | [dict get $verdict verdict] |"
    }
    set rows [pending $kit [dict get $result verdicts]]
    if {[llength $rows]} {
        lappend lines "" "## Pending rows" "" "Each failing rule stands in signoff/pending with this row." "" "```" {*}$rows "```"
    }
    return [join $lines \n]\n
}

# Say whether the sizing stands and list what fails
proc ravgm::size::Summary {result} {
    set verdicts [dict get $result verdicts]
    set failed [Failing $verdicts]
    if {![llength $failed]} {
        return [list "The sizing meets every rule of the sizer at every point." ""]
    }
    set lines [list "The sizer refuses this sizing, the closest candidate it found. Each failing rule is listed with its figure."]
    if {[Writable $verdicts]} {
        lappend lines "" "It meets every binding row of the specification and every DC rule, so sizing.tcl is written beside this report with this verdict, and the tool exits with 3."
    } else {
        lappend lines "" "It misses a binding row of the specification or a DC rule, so no sizing.tcl is written, and the tool exits with 3."
    }
    lappend lines "" "| rule | point | load | figure | limit |" "| --- | --- | --- | --- | --- |"
    foreach verdict $failed {
        set load [expr {[dict get $verdict load] eq "" ? "" : [Si [dict get $verdict load] F]}]
        lappend lines "| [dict get $verdict rule] | [dict get $verdict point] | $load | [dict get $verdict figure] | [dict get $verdict limit] |"
    }
    return [lappend lines ""]
}

# List the devices with their operating point at tt
proc ravgm::size::Devices {result} {
    variable roles
    set lines [list "## Devices" ""]
    if {![dict exists $result ops tt]} {
        return [lappend lines "tt has no operating point." ""]
    }
    lappend lines "Operating point at tt, from the tables." "" \
        "| device | role | kit device | W (um) | L (um) | fingers | ID (uA) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSsat (V) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    dict for {device entry} [dict get $result sizes] {
        set row [dict get $result ops tt devices $device]
        lappend lines [format "| %s | %s | %s | %g | %g | %d | %.2f | %.1f | %.3f | %.3f | %.3f |" $device \
            [dict get $roles $device] [dict get $entry device] [dict get $entry w] [dict get $entry l] \
            [dict get $entry nf] [expr {1e6 * [dict get $row id]}] [dict get $row gm_id] [dict get $row vgs] \
            [dict get $row vds] [dict get $row vdsat]]
    }
    lappend lines ""
    if {[dict exists $result cc]} {
        lappend lines "Cc is [Si [dict get $result cc] F 4] drawn. The choice: [dict get $result choice]." ""
    }
    return $lines
}

# Tabulate the gains, margins and poles at the sign-off corners
proc ravgm::size::Stages {spec result} {
    if {![dict exists $result figures] || ![dict size [dict get $result figures]]} {
        return {}
    }
    set lines [list "## Stages and stability" "" \
        "At [Si [dict get $spec fixed load] F], with each corner's capacitor corner and the wiring allowance." "" \
        "| corner | A1 (dB) | A2 | A3 | Af (dB) | A0 (dB) | gf (mS) | GBW (MHz) | PM (deg) | GM (dB) | crossings | P2 (MHz) | damping |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    dict for {name figure} [dict get $result figures] {
        set gains [dict get $figure gains]
        set nominal [dict get $figure nominal]
        lappend lines [format "| %s | %.1f | %.2f | %.2f | %.1f | %.1f | %.2f | %s | %s | %s | %s | %s | %s |" $name \
            [expr {20 * log10([dict get $gains a1])}] [dict get $gains a2] [dict get $gains a3] \
            [expr {20 * log10([dict get $gains af])}] [dict get $gains a0_db] [expr {1e3 * [dict get $gains gf]}] \
            [Show [dict get $nominal gbw_mhz] %.2f] [Show [dict get $nominal pm_deg] %.1f] \
            [Show [dict get $nominal gm_db] %.2f] [dict get $nominal crossings] \
            [Show [dict get $nominal p2_mhz] %.1f] [Show [dict get $nominal damping] %.2f]]
    }
    if {[dict exists $result figures tt]} {
        set two [expr {2 * acos(-1) * 1e6}]
        set poles [lmap root [dict get $result figures tt nominal poles] {
            lassign $root re im
            expr {$im == 0 ? [format %.4g [expr {$re / $two}]] : [format "%.4g%+.4gj" [expr {$re / $two}] [expr {$im / $two}]]}
        }]
        lappend lines "" "Open-loop poles at tt (MHz, real and imaginary part):" "" [join $poles {, }]
    }
    set window [dict get $result window]
    lappend lines "" [format "The window of Cc runs from %s (phase margin at ff_cold_high) to %s (GBW at ss_hot_low)." \
        [Si [dict get $window least] F 4] [Si [dict get $window greatest] F 4]] ""
    return $lines
}

# Tabulate the worst robustness case of each figure at each corner and load
proc ravgm::size::Robustness {result} {
    if {![dict exists $result figures] || ![dict size [dict get $result figures]]} {
        return {}
    }
    set lines [list "## Robustness" "" \
        "The worst of the 17 robustness cases of each figure, with the case that sets it." "" \
        "| corner | load | PM (deg) | GM (dB) | crossings | damping |" "| --- | --- | --- | --- | --- | --- |"]
    dict for {name figure} [dict get $result figures] {
        dict for {load worst} [dict get $figure robust] {
            set cells {}
            foreach {key format} {pm_deg %.1f gm_db %.2f crossings %d damping %.3f} {
                lassign [dict get $worst $key] case value
                lappend cells "[Show $value $format] ($case)"
            }
            lappend lines "| $name | [Si $load F] | [join $cells { | }] |"
        }
    }
    return [lappend lines ""]
}

# Tabulate the nodes inside the local loop at each sign-off corner
proc ravgm::size::Nodes {result} {
    if {![dict exists $result figures] || ![dict size [dict get $result figures]]} {
        return {}
    }
    set lines [list "## Nodes of the local loop" "" \
        "Each node's capacitance sums the two-terminal capacitances on it with the wiring allowance, and its own pole is its conductance to ground (the diode's gm and the gds of every device on it) over that capacitance. The lowest pole of each corner is marked." "" \
        "| corner | node | capacitance (fF) | conductance (uS) | own pole (MHz) | lowest |" \
        "| --- | --- | --- | --- | --- | --- |"]
    dict for {name figure} [dict get $result figures] {
        set nodes [dict get $figure nodes]
        set lowest ""
        dict for {node entry} $nodes {
            if {$lowest eq "" || [dict get $entry pole] < [dict get $nodes $lowest pole]} {
                set lowest $node
            }
        }
        dict for {node entry} $nodes {
            lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %s |" $name $node \
                [expr {1e15 * [dict get $entry capacitance]}] [expr {1e6 * [dict get $entry conductance]}] \
                [expr {1e-6 * [dict get $entry pole]}] [expr {$node eq $lowest ? "lowest" : ""}]]
        }
    }
    return [lappend lines ""]
}

# Give the predicted offset with each device's share
proc ravgm::size::Offset {result} {
    if {![dict exists $result offset]} {
        return {}
    }
    set offset [dict get $result offset]
    set lines [list "## Offset" "" [format "Predicted at tt: mean %.3f mV, sigma %.3f mV, |mean| + 3 sigma %.2f mV." \
        [expr {1e3 * [dict get $offset mean]}] [expr {1e3 * [dict get $offset sigma]}] \
        [expr {1e3 * [dict get $offset three_sigma]}]] "" \
        "| device | AVT (mV um) | sigma(VT) (mV) | gain to the input | share of sigma (mV) |" "| --- | --- | --- | --- | --- |"]
    dict for {device part} [dict get $offset parts] {
        lappend lines [format "| %s | %.2f | %.3f | %.3f | %.3f |" $device [expr {1e3 * [dict get $part avt]}] \
            [expr {1e3 * [dict get $part sigma_vt]}] [dict get $part gain] [expr {1e3 * [dict get $part share]}]]
    }
    return [lappend lines ""]
}

# Tabulate the headroom and supply at every point
proc ravgm::size::Points {spec result} {
    set ops [dict get $result ops]
    set margin [dict get $spec rule headroom]
    set lines [list "## Headroom and supply" "" \
        "Spare is VDS less VDSsat less the [format %g [expr {1e3 * $margin}]] mV margin, for the device with the least at each point. A point that lies off a table is not judged." "" \
        "| point | vdd (V) | n2 (mV) | Ms spare (mV) | Mf5 spare (mV) | least spare | supply (uA) |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach verdict [dict get $result verdicts] {
        set name [dict get $verdict point]
        if {[dict get $verdict rule] ne "headroom"} continue
        if {![dict exists $ops $name]} {
            lappend lines "| $name | | | | | [dict get $verdict figure] | |"
            continue
        }
        set op [dict get $ops $name]
        set spare [headroom $op $margin]
        set least [Least $spare]
        lappend lines [format "| %s | %.2f | %.0f | %.0f | %.0f | %s %.0f mV | %.1f |" $name [dict get $op point vdd] \
            [expr {1e3 * [dict get $op nodes n2]}] [expr {1e3 * [dict get $spare ms spare]}] \
            [expr {1e3 * [dict get $spare mf5 spare]}] [dict get $least device] [expr {1e3 * [dict get $least spare]}] \
            [expr {1e6 * [dict get $op supply]}]]
    }
    return [lappend lines ""]
}

# List the candidates of the search that reached the stability stage
# The rest are counted by the stage at which they stopped.
proc ravgm::size::Candidates {spec kit search} {
    set tried [dict get $search tried]
    set listed {}
    set stopped {}
    foreach record $tried {
        set stage [dict get $record stage]
        if {$stage eq "stability"} {
            lappend listed $record
        } else {
            dict incr stopped $stage
        }
    }
    set names {none "operating point" dc DC window window}
    set counts [join [lmap {stage name} $names {
        if {![dict exists $stopped $stage]} continue
        format "%d stopped at the %s stage" [dict get $stopped $stage] $name
    }] " and "]
    set seconds [dict get $search seconds]
    set rate [expr {$seconds > 0 ? [format ", %.3g candidates per core-second" [expr {[llength $tried] / $seconds}]] : ""}]
    set text [format "The search judged %d candidates of a grid of %d in %.0f s of worker time%s." \
        [llength $tried] [dict get $search size] $seconds $rate]
    if {![llength $listed]} {
        append text " None reached the stability stage, and $counts."
        return [list "## Candidates" "" $text ""]
    }
    append text [format " %d reached the stability stage and are listed below in the order of their rank, first those that may be written, then by the shortfall summed over every rule and point." [llength $listed]]
    if {$counts ne ""} {
        append text " Of the rest, $counts."
    }
    return [list "## Candidates" "" $text "" {*}[Listed $spec $kit $listed] ""]
}

# Tabulate the listed candidates in the order of their rank
proc ravgm::size::Listed {spec kit listed} {
    set lines [list "Each finger of Mf5 carries [Si [expr {[dict get $spec fixed ibias] / [dict get $spec kit $kit bias_p fingers]}] A 3]." "" \
        "| candidate | tail | stage3 | fb_tail | pair gm/ID | L out | gain target | diode gm/ID | L fb pair | fb pair gm/ID | B | fc share | sink | M8/M9 | L pair | L load | worst supply (uA) | shortfall | stretch shortfall | failing rules |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach record [lsort -command [list apply {{a b} {
        expr {[ravgm::size::Better [dict get $a key] [dict get $b key]] ? -1 : [ravgm::size::Better [dict get $b key] [dict get $a key]]}
    }}] $listed] {
        set choice [dict get $record choice]
        set rules [dict get $record rules]
        set cells [list [dict get $record index]]
        foreach name {tail stage3 fb_tail pair_gm_id out_l gain_target diode_gm_id fb_l fb_gm_id ratio_out ratio_fc
            sink ratio_a3 pair_l load_l} {
            lappend cells [format %g [dict get $choice $name]]
        }
        lappend cells [format %.1f [expr {1e6 * [dict get $record supply]}]] \
            [format %.3g [lindex [dict get $record key] 2]] [format %.3g [lindex [dict get $record key] 3]] \
            [expr {[llength $rules] ? [join $rules {, }] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# Write the records of one part of a search
proc ravgm::size::part {spec found command} {
    set lines [list "# Part [dict get $found part] of [dict get $found parts] of the sizer's search on [dict get $found kit]" \
        "# Generated by ravgm size, do not edit. Remake it with the command below." "# command: $command"]
    foreach key {kit size total part parts limit seconds} {
        lappend lines [list $key [dict get $found $key]]
    }
    lappend lines [list spec [dict get $spec path]] [list specification [dict remove $spec path]] "tried \{"
    foreach record [dict get $found tried] {
        lappend lines "    [list $record]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Read the part file of a search
# Every field and every record is checked, so that a garbled file stops the
# merge with its name rather than drop or misrank a candidate.
proc ravgm::size::Part {path} {
    if {![file isfile $path]} {
        error "no part file $path"
    }
    set channel [open $path]
    set text [join [lmap line [split [read $channel] \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        set line
    }] \n]
    close $channel
    if {[catch {dict size $text}]} {
        error "part file $path is not a list of names and values"
    }
    foreach key {kit spec specification size total part parts limit seconds tried} {
        if {![dict exists $text $key]} {
            error "part file $path has no $key"
        }
    }
    foreach key {size total part parts} {
        if {![string is entier -strict [dict get $text $key]] || [dict get $text $key] < 0} {
            error "part file $path: $key is '[dict get $text $key]', not a count"
        }
    }
    if {![ravgm::gmid::Number [dict get $text seconds]] || [dict get $text seconds] < 0} {
        error "part file $path: seconds is '[dict get $text seconds]', not a time"
    }
    set limit [dict get $text limit]
    if {$limit ne "" && (![string is entier -strict $limit] || $limit < 1)} {
        error "part file $path: limit is '$limit', not a count"
    }
    foreach record [dict get $text tried] {
        Entry $path $record
    }
    return $text
}

# Stop on a record of a part file that cannot be merged
proc ravgm::size::Entry {path record} {
    Fields "part file $path" record $record {index choice stage supply key rules}
    set index [dict get $record index]
    if {![string is entier -strict $index] || $index < 0} {
        error "part file $path: a record has the index '$index', not a count"
    }
    if {[dict get $record stage] ni {none dc window stability}} {
        error "part file $path: candidate $index has the stage '[dict get $record stage]'"
    }
    set key [dict get $record key]
    if {[llength $key] != 4 || [llength [lmap value $key {if {[ravgm::gmid::Number $value]} continue; set value}]]} {
        error "part file $path: candidate $index has the key '$key', not four numbers"
    }
    if {![ravgm::gmid::Number [dict get $record supply]] && [dict get $record supply] ne "Inf"} {
        error "part file $path: candidate $index has the supply '[dict get $record supply]', not a current"
    }
    if {[catch {dict size [dict get $record choice]}]} {
        error "part file $path: the choice of candidate $index is not a list of names and values"
    }
}

# Merge the part files of a search into the result of one worker
# The parts must be every part of one partition of the same grid, each
# candidate judged once by the part that owns it. The records are put in
# the order of their index, so the merge ranks them as one worker would
# whatever the order in which the parts finished.
proc ravgm::size::merge {kit spec paths} {
    if {![llength $paths]} {
        error "no part file to merge"
    }
    set settings {}
    set owners {}
    set tried {}
    set seconds 0.0
    foreach path $paths {
        set found [Part $path]
        if {![info exists first]} {
            set first $found
            set settings [grid $kit $spec [dict get $found limit]]
        }
        Matching $path $kit $spec $found $first [llength $settings]
        set part [dict get $found part]
        if {[dict exists $owners $part]} {
            error "part file $path holds part $part of [dict get $found parts], as [dict get $owners $part] does"
        }
        dict set owners $part $path
        set seconds [expr {$seconds + [dict get $found seconds]}]
        lappend tried {*}[Owned $path $found $settings]
    }
    set parts [dict get $first parts]
    for {set part 0} {$part < $parts} {incr part} {
        if {![dict exists $owners $part]} {
            error "the merge has no part $part of $parts"
        }
    }
    return [dict create kit $kit size [dict get $first size] total [llength $settings] part 0 parts $parts \
        limit [dict get $first limit] seconds $seconds tried [lsort -command [list apply {{a b} {
            expr {[dict get $a index] - [dict get $b index]}
        }}] $tried]]
}

# Stop where a part file is not of the partition and grid of the first
proc ravgm::size::Matching {path kit spec found first count} {
    if {[dict get $found kit] ne $kit} {
        error "part file $path is of kit [dict get $found kit], not $kit"
    }
    foreach key {spec parts limit total size} {
        if {[dict get $found $key] ne [dict get $first $key]} {
            error "part file $path has $key '[dict get $found $key]' where the first part has '[dict get $first $key]'"
        }
    }
    if {[dict get $found total] != $count} {
        error "part file $path has a grid of [dict get $found total] candidates, where [dict get $spec path] gives $count"
    }
    if {[dict get $found specification] ne [dict remove $spec path]} {
        error "part file $path was made from another specification than [dict get $spec path] now holds"
    }
    if {[dict get $found part] >= [dict get $found parts]} {
        error "part file $path is part [dict get $found part] of only [dict get $found parts]"
    }
}

# Check that a part judged exactly its own settings, each once
proc ravgm::size::Owned {path found settings} {
    set part [dict get $found part]
    set parts [dict get $found parts]
    set judged {}
    foreach record [dict get $found tried] {
        set index [dict get $record index]
        if {$index >= [llength $settings] || $index % $parts != $part} {
            error "part file $path holds candidate $index, which is not of part $part of $parts"
        }
        if {[dict exists $judged $index]} {
            error "part file $path holds candidate $index twice"
        }
        dict for {name value} [lindex $settings $index] {
            if {![dict exists $record choice $name] || [dict get $record choice $name] != $value} {
                error "part file $path: candidate $index is not the grid's setting of $name $value"
            }
        }
        dict set judged $index 1
    }
    foreach index [share [llength $settings] $part $parts] {
        if {![dict exists $judged $index]} {
            error "part file $path lacks candidate $index of part $part"
        }
    }
    return [dict get $found tried]
}

# Load what a sizing needs
# A missing table or mismatch entry, or a sign-off file that is garbled or
# names a missing netlist, stops the sizer before it sizes.
proc ravgm::size::Setup {kit path folder} {
    ravgm::kit::load $kit
    set spec [spec $path]
    set plan [Plan $spec $kit]
    set points [points $kit $spec]
    tables $kit $spec $points $folder
    foreach role {pair load} {
        Avt $kit [dict get $plan $role device] ""
    }
    ravgm::schematic::signedOff [file join $ravgm::kit::root signoff ota_$kit.toml]
    return [list $spec $points]
}

# Write the report and, where the result may be written, the sizing
# A result that misses a binding row or a DC rule writes the report alone
# and removes an older sizing file, which no longer stands.
proc ravgm::size::save {kit spec result command out {search {}}} {
    set writable [Writable [dict get $result verdicts]]
    if {$writable} {
        set text [sizing $kit $spec $result $command]
    }
    ravgm::kit::save [report $kit $spec $result $command $search] [file join $out sizing.md]
    set target [file join $out sizing.tcl]
    if {$writable} {
        ravgm::kit::save $text $target
    } else {
        file delete $target
    }
}

proc ravgm::size::Done {result out worse} {
    set verdicts [dict get $result verdicts]
    return [dict create result $result failed [Failing $verdicts] written [Writable $verdicts] out $out worse $worse]
}

# Size the OTA of a kit and write its sizing and report
# An error writes nothing.
proc ravgm::size::run {kit path {out ""} {folder ""} {limit ""}} {
    lassign [Setup $kit $path $folder] spec points
    set found [search $kit $spec $points $folder 0 1 $limit]
    return [Finish $kit $spec $points $folder $found $path $out]
}

# Search one part of the grid and write its part file
proc ravgm::size::worker {kit path part parts out {folder ""} {limit ""}} {
    lassign [Setup $kit $path $folder] spec points
    set found [search $kit $spec $points $folder $part $parts $limit]
    set command "ravgm size --kit $kit --spec $path --part $part --parts $parts"
    if {$limit ne ""} {
        append command " --limit $limit"
    }
    set target [file join $out part.tcl]
    ravgm::kit::save [ravgm::size::part $spec $found $command] $target
    return [dict create found $found file $target]
}

# Merge the part files in some folders and write the sizing and report
proc ravgm::size::gather {kit path folders {out ""} {folder ""}} {
    set spec [spec $path]
    set found [merge $kit $spec [lmap name $folders {file join $name part.tcl}]]
    lassign [Setup $kit $path $folder] spec points
    return [Finish $kit $spec $points $folder $found $path $out]
}

# Check the best ranked candidate in full and write its sizing and report
# The command named in the files is that of one worker, which gives the
# same result as any partition of the same grid.
proc ravgm::size::Finish {kit spec points folder found path out} {
    if {$out eq ""} {
        set out [file join $ravgm::kit::root designs ota $kit]
    }
    set best [Best [dict get $found tried]]
    set result [check $kit $spec [design $kit $spec [dict get $best choice]] $points "" $folder]
    dict set result choice [dict get $best choice]
    set command "ravgm size --kit $kit --spec $path"
    if {[dict get $found limit] ne ""} {
        append command " --limit [dict get $found limit]"
    }
    save $kit $spec $result $command $out $found
    return [Done $result $out {}]
}

# Judge the choice of a sizing file again and write its sizing and report
# The candidate is the file's choice, at the file's Cc where it gives one.
# Verdicts that are new or worse than the file's are returned under worse.
proc ravgm::size::rejudge {kit path file {out ""} {folder ""}} {
    lassign [Setup $kit $path $folder] spec points
    if {$out eq ""} {
        set out [file join $ravgm::kit::root designs ota $kit]
    }
    set old [choice $file]
    if {[dict exists $old kit] && [dict get $old kit] ne $kit} {
        error "sizing file $file is of kit [dict get $old kit], not $kit"
    }
    set sizes [design $kit $spec [dict get $old choice]]
    if {[dict exists $old devices]} {
        Same $file [dict get $old devices] $sizes
    }
    set cc [expr {[dict exists $old cc] ? [dict get $old cc] : ""}]
    set result [check $kit $spec $sizes $points $cc $folder]
    dict set result choice [dict get $old choice]
    set worse {}
    if {[dict exists $old verdicts]} {
        set worse [compare [dict get $old verdicts] [dict get $result verdicts]]
    }
    save $kit $spec $result "ravgm size --kit $kit --spec $path --choice $file" $out
    return [Done $result $out $worse]
}

# Stop where a sizing file's devices are not those of its choice
proc ravgm::size::Same {path devices sizes} {
    if {[catch {dict size $devices}]} {
        error "sizing file $path: devices is not a list of names and values"
    }
    foreach device [lsort -unique [concat [dict keys $devices] [dict keys $sizes]]] {
        if {![dict exists $sizes $device] || ![dict exists $devices $device]} {
            error "sizing file $path: device $device is in only one of the file's devices and its choice"
        }
        foreach key {device w l nf} {
            if {![dict exists $devices $device $key]} {
                error "sizing file $path: device $device has no $key"
            }
            set ours [dict get $devices $device $key]
            set theirs [dict get $sizes $device $key]
            if {$key eq "device" ? $ours ne $theirs : abs($ours - $theirs) > 1e-9 * max(1.0, abs($theirs))} {
                error "sizing file $path: device $device has $key $ours where its choice gives $theirs"
            }
        }
    }
}
