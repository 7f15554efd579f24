# Search of the sizer

# Count the fingers that carry a current at a gm/ID at tt
proc ravgm::size::Fingers {kit device l gm_id current} {
    set density [ravgm::lookup [Table $kit $device tt] id_w l $l gm_id $gm_id]
    set finger [dict get [ravgm::kit::load $kit] finger_width]
    return [expr {max(1, round($current / ($density * 1e-6 * $finger)))}]
}

# Lay out the devices of a choice
# A choice holds the currents in fingers of the bias units (tail, stage3,
# fb_tail and sink), the finger ratio of M8 to M9, the lengths of the pair,
# the stage 1 mirror and the PMOS output mirror, the pair's gm/ID and the
# finger count of M6. It may also hold the gm/ID of the diodes, the length
# and gm/ID of the feedback pair, B, the fc share, the lengths of M6 and of
# the diodes and the unit finger count of the PMOS output mirror, each of
# which is otherwise the first value of its list in the spec.
proc ravgm::size::design {kit spec choice} {
    set plan [Plan $spec $kit]
    set choice [dict merge [Defaults $kit $spec] $choice]
    foreach key {tail stage3 fb_tail sink ratio_a3 pair_l load_l pair_gm_id load_gm_id out_l m6
        diode_gm_id fb_l fb_gm_id ratio_out ratio_fc stage2_l diode_l out_fingers} {
        if {![dict exists $choice $key]} {
            error "the choice has no $key"
        }
    }
    foreach key {stage2_l diode_l out_fingers} {
        set value [dict get $choice $key]
        if {![ravgm::gmid::Number $value] || $value <= 0} {
            error "the choice's $key is '$value', not a positive number"
        }
    }
    if {[dict get $choice out_fingers] != round([dict get $choice out_fingers])} {
        error "the choice's out_fingers is '[dict get $choice out_fingers]', not a whole number"
    }

    set sizes [Sources $kit $spec $plan $choice]
    Amplifier $kit $spec $plan $choice sizes
    Feedback $kit $spec $plan $choice sizes
    return $sizes
}

# Place one device at a finger count and length
proc ravgm::size::Place {sizesName kit plan device role nf l} {
    upvar 1 $sizesName sizes
    set finger [dict get [ravgm::kit::load $kit] finger_width]
    dict set sizes $device [dict create device [dict get $plan $role device] w [expr {$nf * $finger}] l $l nf $nf]
}

# Lay out the bias units and the sources that copy them
proc ravgm::size::Sources {kit spec plan choice} {
    set sizes {}
    set nbias [dict get $plan bias_n fingers]
    set pbias [dict get $plan bias_p fingers]
    foreach {device nf} [list mb1 $nbias mb2 $nbias m5 [dict get $choice tail] ms [dict get $choice sink]] {
        Place sizes $kit $plan $device bias_n $nf [dict get $plan bias_n l]
    }
    foreach {device nf} [list mb3 $pbias m10 [dict get $choice stage3] mf5 [dict get $choice fb_tail]] {
        Place sizes $kit $plan $device bias_p $nf [dict get $plan bias_p l]
    }
    return $sizes
}

# Lay out stage 1 at its gm/ID targets and stages 2 and 3
# The diodes M7, M9 and M8 share one current density.
proc ravgm::size::Amplifier {kit spec plan choice sizesName} {
    upvar 1 $sizesName sizes
    set ibias [dict get $spec fixed ibias]
    set i5 [expr {[dict get $choice tail] * $ibias / [dict get $plan bias_n fingers]}]
    set i10 [expr {[dict get $choice stage3] * $ibias / [dict get $plan bias_p fingers]}]

    # Size the pair and its mirror
    foreach {role devices} {pair {m1 m2} load {m3 m4}} {
        set l [dict get $choice ${role}_l]
        set nf [Fingers $kit [dict get $plan $role device] $l [dict get $choice ${role}_gm_id] [expr {$i5 / 2}]]
        foreach device $devices {
            Place sizes $kit $plan $device $role $nf $l
        }
    }
    Place sizes $kit $plan m6 stage2 [dict get $choice m6] [dict get $choice stage2_l]

    # Size the diodes of stages 2 and 3
    set l [dict get $choice diode_l]
    set ratio [dict get $choice ratio_a3]
    set unit [Fingers $kit [dict get $plan diode device] $l [dict get $choice diode_gm_id] [expr {$i10 / (1 + $ratio)}]]
    foreach {device nf} [list m7 $unit m9 $unit m8 [expr {$ratio * $unit}]] {
        Place sizes $kit $plan $device diode $nf $l
    }
}

# Lay out the feedback stage and the output mirrors
proc ravgm::size::Feedback {kit spec plan choice sizesName} {
    upvar 1 $sizesName sizes
    set imf5 [expr {[dict get $choice fb_tail] * [dict get $spec fixed ibias] / [dict get $plan bias_p fingers]}]
    set l [dict get $choice fb_l]
    set nf [Fingers $kit [dict get $plan fb_pair device] $l [dict get $choice fb_gm_id] [expr {$imf5 / 2}]]
    Place sizes $kit $plan mf1 fb_pair $nf $l
    Place sizes $kit $plan mf2 fb_pair $nf $l

    # Copy the feedback diodes into the output mirrors
    set entry [dict get $plan fb_diode]
    set nf [Fingers $kit [dict get $entry device] [dict get $entry l] [dict get $entry gm_id] [expr {$imf5 / 2}]]
    set out [dict get $choice ratio_out]
    set share [dict get $choice ratio_fc]
    foreach {device count} [list mf3 $nf mf4 $nf mo2 [expr {$out * $nf}] mo1 [expr {$share * $nf}]] {
        Place sizes $kit $plan $device fb_diode $count [dict get $entry l]
    }
    set unit [dict get $choice out_fingers]
    Place sizes $kit $plan mo3 out_p [expr {$unit * $share}] [dict get $choice out_l]
    Place sizes $kit $plan mo4 out_p [expr {$unit * $out}] [dict get $choice out_l]
}

# Give the first value of each quantity that an older choice may lack
proc ravgm::size::Defaults {kit spec} {
    set plan [Plan $spec $kit]
    return [dict create diode_gm_id [lindex [dict get $plan diode gm_id] 0] fb_l [lindex [Lengths $plan fb_pair] 0] \
        fb_gm_id [lindex [dict get $plan fb_pair gm_id] 0] ratio_out [lindex [dict get $spec rule ratio_out] 0] \
        ratio_fc [lindex [dict get $spec rule ratio_fc] 0] stage2_l [lindex [Lengths $plan stage2] 0] \
        diode_l [lindex [Lengths $plan diode] 0] out_fingers [lindex [dict get $plan out_p fingers] 0]]
}

# List the lengths of a role, a single l or a list of lengths
proc ravgm::size::Lengths {plan role} {
    set entry [dict get $plan $role]
    return [expr {[dict exists $entry lengths] ? [dict get $entry lengths] : [dict get $entry l]}]
}

# Count the fingers of M6 that match the stage 1 mirror
# M6 then sits at the VSG of M3, so n1 sits at d1 and stage 1 has no
# systematic offset from the VDS of its mirror.
proc ravgm::size::Match {kit spec sizes point} {
    set op [operate $kit $point $sizes $spec]
    set vsg [dict get $op devices m3 vgs]
    set vds [expr {[dict get $point vdd] - [dict get $op nodes n2]}]
    set one [dict merge [dict get $sizes m6] {nf 1 name m6}]
    set each [dict get [At $kit $point $one vgs $vsg $vds 0] id]
    return [expr {max(1, round([dict get $op devices m6 id] / $each))}]
}

proc ravgm::size::Point {points name} {
    foreach point $points {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no point $name"
}

# Make the choices that follow from the tables at tt
# The ratio of M8 to M9 and the sink Ms are picked for the target gain of
# the choice, and then the lengths of the pair and its mirror and the
# mirror's gm/ID of least gate area in stage 1 and M6 that reach the DC
# gain, with 3 dB to spare, and the offset share.
proc ravgm::size::pick {kit spec choice points {folder ""}} {
    set tt [Point $points tt]
    set plan [Plan $spec $kit]
    set choice [Gains $kit $spec $choice $tt $plan]

    set slow [Point $points [dict get $spec row dc_gain corner]]
    set target [expr {[dict get $spec row dc_gain min] + 3}]
    set share [expr {[dict get $spec rule offset_share] * [dict get $spec row offset_3sigma max]}]
    set pairs {}
    foreach pl [dict get $plan pair lengths] {
        foreach ll [dict get $plan load lengths] {
            foreach gm_id [dict get $plan load gm_id] {
                lappend pairs [list [expr {$pl + $ll}] $pl $ll $gm_id]
            }
        }
    }
    set entries {}
    foreach pair $pairs {
        lassign $pair sum pl ll gm_id
        dict set choice pair_l $pl
        dict set choice load_l $ll
        dict set choice load_gm_id $gm_id
        dict set choice m6 [Match $kit $spec [design $kit $spec $choice] $tt]
        set sizes [design $kit $spec $choice]
        set gain [dict get [gains [values $kit [operate $kit $slow $sizes $spec] 1e-12 \
            [dict get $spec fixed load] $plan]] a0_db]
        set offset [dict get [offset $kit [operate $kit $tt $sizes $spec] $folder] three_sigma]
        set area 0.0
        foreach device {m1 m2 m3 m4 m6} {
            set area [expr {$area + [dict get $sizes $device w] * [dict get $sizes $device l]}]
        }
        lappend entries [dict create area $area gain $gain offset $offset choice $choice]
    }
    set found [dict get [Smallest $entries $target $share] choice]

    # Pick the gains again, because the lengths move M6 and the diodes
    return [Gains $kit $spec $found $tt $plan]
}

# Pick the entry of least area that meets the gain target and offset share, else the one of most gain
proc ravgm::size::Smallest {entries target share} {
    set found ""
    set fallback ""
    foreach entry $entries {
        set gain [dict get $entry gain]
        if {$gain >= $target && [dict get $entry offset] <= $share \
            && ($found eq "" || [dict get $entry area] < [dict get $found area])} {
            set found $entry
        }
        if {$fallback eq "" || $gain > [dict get $fallback gain]} {
            set fallback $entry
        }
    }
    if {$fallback eq ""} {
        error "no candidate to pick from"
    }
    return [expr {$found eq "" ? $fallback : $found}]
}

# Pick the ratio of M8 to M9 and the sink Ms for the target gain
# Each is set to the value that puts A3, then A2, nearest the target, with
# M6 matched to the stage 1 mirror each time.
proc ravgm::size::Gains {kit spec choice tt plan} {
    set middle [dict get $choice gain_target]
    foreach {key gain} {ratio_a3 a3 sink a2} {
        set entries {}
        foreach value [dict get $spec rule $key] {
            dict set choice $key $value
            dict set choice m6 [Match $kit $spec [design $kit $spec $choice] $tt]
            set op [operate $kit $tt [design $kit $spec $choice] $spec]
            set figure [dict get [gains [values $kit $op 1e-12 [dict get $spec fixed load] $plan]] $gain]
            lappend entries [dict create value $value figure $figure m6 [dict get $choice m6]]
        }
        set best [Nearest $entries $middle]
        dict set choice $key [dict get $best value]
        dict set choice m6 [dict get $best m6]
    }
    return $choice
}

# Pick the entry whose figure lies nearest the middle, the first of equal ones
proc ravgm::size::Nearest {entries middle} {
    set best ""
    foreach entry $entries {
        set distance [expr {abs([dict get $entry figure] - $middle)}]
        if {$best eq "" || $distance < $least} {
            set best $entry
            set least $distance
        }
    }
    if {$best eq ""} {
        error "no value to pick from"
    }
    return $best
}

# Quantities of the grid
# Each set of the picked quantities is picked once at tt, and the tried
# ones are then laid onto that choice, so the pick is shared among them.
namespace eval ravgm::size {
    variable picked {stage3 tail pair_gm_id out_l gain_target diode_gm_id}
    variable varied {fb_tail fb_l fb_gm_id ratio_out ratio_fc}
}

# List each quantity of the grid with its values, outermost first
proc ravgm::size::Axes {kit spec} {
    set plan [Plan $spec $kit]
    lassign [dict get $spec rule stage_gain] lowest highest
    foreach target [dict get $spec search gain_target] {
        if {$target < $lowest || $target > $highest} {
            error "the gain target $target lies outside the stage gain range of $lowest to $highest"
        }
    }
    set axes [list stage3 [dict get $spec search stage3] tail [dict get $spec search tail] \
        pair_gm_id [dict get $plan pair gm_id] out_l [dict get $plan out_p lengths] \
        gain_target [dict get $spec search gain_target] diode_gm_id [dict get $plan diode gm_id] \
        fb_tail [dict get $spec search fb_tail] fb_l [Lengths $plan fb_pair] \
        fb_gm_id [dict get $plan fb_pair gm_id] ratio_out [dict get $spec rule ratio_out] \
        ratio_fc [dict get $spec rule ratio_fc]]
    foreach {name values} $axes {
        if {![llength $values]} {
            error "the search has no value of $name"
        }
    }
    return $axes
}

# Enumerate the settings of the grid in a fixed order
# A limit keeps the first settings of the order, so every worker of a
# limited search sees the same grid.
proc ravgm::size::grid {kit spec {limit ""}} {
    set rows [list {}]
    foreach {name values} [Axes $kit $spec] {
        set next {}
        foreach row $rows {
            foreach value $values {
                lappend next [dict replace $row $name $value]
            }
        }
        set rows $next
    }
    if {$limit ne "" && $limit < [llength $rows]} {
        set rows [lrange $rows 0 [expr {$limit - 1}]]
    }
    return $rows
}

# List the indices of the settings that one worker of a partition judges
# Worker part of parts takes every index whose remainder by parts is part.
proc ravgm::size::share {count part parts} {
    set indices {}
    for {set index $part} {$index < $count} {incr index $parts} {
        lappend indices $index
    }
    return $indices
}

# Search one part of the grid
# Returns the grid's size, the number of settings judged by every part
# together, the records of this part in the order of their index and the
# seconds that this part took.
proc ravgm::size::search {kit spec points {folder ""} {part 0} {parts 1} {limit ""}} {
    set start [clock milliseconds]
    set size [llength [grid $kit $spec]]
    set settings [grid $kit $spec $limit]
    set total [llength $settings]
    set mine [share $total $part $parts]
    set prefix [expr {$parts > 1 ? "size $kit part $part of $parts" : "size $kit"}]
    puts "$prefix: judging [llength $mine] of $total candidates (the grid holds $size)"
    flush stdout

    set picks {}
    set tried {}
    set closest ""
    foreach index $mine {
        set choice [Picked $kit $spec [lindex $settings $index] $points $folder picks]
        set record [Record $index [Try $kit $spec $choice $points $folder]]
        lappend tried $record
        if {$closest eq "" || [Better [dict get $record key] [dict get $closest key]]} {
            set closest $record
        }
        puts [Progress $prefix [llength $tried] [llength $mine] $record $closest]
        flush stdout
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict create kit $kit size $size total $total part $part parts $parts limit $limit \
        seconds $seconds tried $tried]
}

# Pick the choice of a setting, once for each set of its picked quantities
# The pick runs at the middle feedback tail and the first value of every
# other tried quantity.
proc ravgm::size::Picked {kit spec setting points folder picksName} {
    variable picked
    variable varied
    upvar 1 $picksName picks
    set plan [Plan $spec $kit]
    set key [dict create]
    foreach name $picked {
        dict set key $name [dict get $setting $name]
    }
    if {![dict exists $picks $key]} {
        set tails [dict get $spec search fb_tail]
        set base [dict merge [Defaults $kit $spec] $key [dict create fb_tail [lindex $tails [expr {[llength $tails] / 2}]] \
            sink [lindex [dict get $spec rule sink] 0] ratio_a3 [lindex [dict get $spec rule ratio_a3] 0] \
            pair_l [lindex [dict get $plan pair lengths] 0] load_l [lindex [dict get $plan load lengths] 0] \
            load_gm_id [lindex [dict get $plan load gm_id] 0] m6 1]]
        dict set picks $key [pick $kit $spec $base $points $folder]
    }
    set choice [dict get $picks $key]
    foreach name $varied {
        dict set choice $name [dict get $setting $name]
    }
    return $choice
}

# Keep what the report and the merge need of a tried candidate
proc ravgm::size::Record {index entry} {
    set verdicts [dict get $entry result verdicts]
    return [dict create index $index choice [dict get $entry choice] stage [dict get $entry result stage] \
        supply [dict get $entry supply] key [dict get $entry key] \
        rules [lsort -unique [lmap verdict [Failing $verdicts] {dict get $verdict rule}]]]
}

# Say how far a part has got and which candidate is the closest so far
proc ravgm::size::Progress {prefix done count record closest} {
    set rules [dict get $record rules]
    set verdict [expr {[llength $rules] ? "fails [join $rules {, }]" : "meets every rule"}]
    return [format "%s: %d of %d judged; candidate %d reached %s and %s, shortfall %.3g; closest so far %d (%s, shortfall %.3g)" \
        $prefix $done $count [dict get $record index] [dict get $record stage] $verdict [lindex [dict get $record key] 2] \
        [dict get $closest index] [dict get $closest stage] [lindex [dict get $closest key] 2]]
}

# Check one candidate quickly and rank it
proc ravgm::size::Try {kit spec choice points folder} {
    set sizes [design $kit $spec $choice]
    set result [check $kit $spec $sizes $points "" $folder 1]
    set supplies [lmap {name op} [dict get $result ops] {dict get $op supply}]
    set supply [expr {[llength $supplies] ? [tcl::mathfunc::max {*}$supplies] : Inf}]
    return [dict create choice $choice result $result supply $supply key [Key $result]]
}

# Rank a result
# A result that may be written ranks first, then one that got further
# through the stages of the check, then the one with the least shortfall
# summed over every rule and point, then the least shortfall of the stretch
# rows. The supply current is never ranked.
proc ravgm::size::Key {result} {
    set verdicts [dict get $result verdicts]
    set stage [lsearch -exact {none dc window stability} [dict get $result stage]]
    return [list [expr {[Writable $verdicts] ? 0 : 1}] [expr {-$stage}] \
        [Shortfalls $verdicts {spec dc stability}] [Shortfalls $verdicts stretch]]
}

# Pick the best ranked of the tried candidates
# The first of equal keys is kept.
proc ravgm::size::Best {tried} {
    set best ""
    foreach entry $tried {
        if {$best eq "" || [Better [dict get $entry key] [dict get $best key]]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "no candidate was tried"
    }
    return $best
}

proc ravgm::size::Better {key other} {
    foreach a $key b $other {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}
