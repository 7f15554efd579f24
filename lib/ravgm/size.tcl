# Sizing of the OTA

namespace eval ravgm::size {
    variable pi [expr {acos(-1)}]

    # Role of every device
    # Sources copy the finger of their diode, so their currents are counts of
    # fingers of the bias units.
    variable roles {
        mb1 bias_n mb2 bias_n m5 bias_n ms bias_n
        mb3 bias_p m10 bias_p mf5 bias_p
        m1 pair m2 pair m3 load m4 load
        m6 stage2 m7 diode m8 diode m9 diode
        mf1 fb_pair mf2 fb_pair mf3 fb_diode mf4 fb_diode mo1 fb_diode mo2 fb_diode
        mo3 out_p mo4 out_p
    }
    variable polarity {
        mb1 n mb2 n m5 n ms n mb3 p m10 p mf5 p m1 n m2 n m3 p m4 p
        m6 p m7 n m8 n m9 n mf1 p mf2 p mf3 n mf4 n mo1 n mo2 n mo3 p mo4 p
    }

    # Diode-connected devices that the headroom rule leaves out
    variable diodes {mb1 mb3 m3 m7 m9 mf3 mf4}

    # What the spec file must hold
    variable rows {dc_gain gbw phase_margin gain_margin overshoot supply_current cc offset_3sigma
        pm_load_range gm_load_range slew_rise slew_fall}
    variable fixed {ibias load loads supply corners}
    variable rules {headroom window gbw_margin offset_share ratio_out ratio_fc stage_gain sink ratio_a3}
    variable searches {tail stage3 fb_tail gain_target}
    variable plan {bias_n bias_p pair load stage2 diode fb_pair fb_diode out_p wiring coupling}

    # Loaded tables, by kit, device and corner
    variable tables
    array set tables {}
}

# Read a spec file into a dict
# The file runs in a safe interpreter whose only commands are row, fixed,
# rule, kit and search.
proc ravgm::size::spec {path} {
    variable rows
    variable fixed
    variable rules
    variable searches
    if {![file isfile $path]} {
        error "no spec file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set data [dict create path $path row {} fixed {} rule {} kit {} search {}]
    set reader [interp create -safe]
    foreach command {row fixed rule kit search} {
        interp alias $reader $command {} ravgm::kit::Entry data $command
    }
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "spec file $path: $message"
    }
    foreach {group names} [list row $rows fixed $fixed rule $rules search $searches] {
        foreach name $names {
            if {![dict exists $data $group $name]} {
                error "spec file $path has no $group '$name'"
            }
        }
    }
    dict for {name row} [dict get $data row] {
        if {[catch {dict size $row}] || !([dict exists $row min] || [dict exists $row max])} {
            error "spec file $path: row $name has no min or max"
        }
    }
    return $data
}

# Read the device plan of a kit from the spec
proc ravgm::size::Plan {spec kit} {
    variable plan
    if {![dict exists $spec kit $kit]} {
        error "spec file [dict get $spec path] has no devices for kit $kit"
    }
    set entry [dict get $spec kit $kit]
    foreach role $plan {
        if {![dict exists $entry $role]} {
            error "spec file [dict get $spec path]: kit $kit has no '$role'"
        }
    }
    return $entry
}

# List the points at which a sizing is checked
# The sign-off corners come first, with their capacitor corner. The
# crossings are every process corner with tables at -40 C and 125 C, each at
# both supply ends.
proc ravgm::size::points {kit spec} {
    set data [ravgm::kit::load $kit]
    if {![dict exists $spec fixed supply $kit]} {
        error "spec file [dict get $spec path] gives no supply range of kit $kit"
    }
    lassign [dict get $spec fixed supply $kit] low high
    if {abs($low - [dict get $data supply low]) > 1e-9 || abs($high - [dict get $data supply high]) > 1e-9} {
        error "the spec's supply range of $low to $high V is not that of kit $kit's corners"
    }
    set factors [expr {[dict exists $data cc corners] ? [dict get $data cc corners] : {}}]
    set points {}
    foreach corner [dict get $spec fixed corners] {
        set place [ravgm::kit::corner $kit $corner]
        set factor [expr {[dict exists $factors $corner] ? [dict get $factors $corner] : 1.0}]
        lappend points [dict create name $corner corner $corner process [dict get $place process] \
            temp [dict get $place temp] vdd [dict get $place vdd] cap $factor signoff 1]
    }
    dict for {corner place} [dict get $data corners] {
        if {[dict get $place temp] ni {-40 125}} continue
        foreach vdd [list $low $high] {
            set name [format "%s_%gC_%gV" [dict get $place process] [dict get $place temp] $vdd]
            if {abs($vdd - [dict get $place vdd]) < 1e-9} {
                set name $corner
            }
            if {$name in [lmap point $points {dict get $point name}]} continue
            lappend points [dict create name $name corner $corner process [dict get $place process] \
                temp [dict get $place temp] vdd $vdd cap 1.0 signoff 0]
        }
    }
    return $points
}

# Load every table that a sizing needs
# A missing table stops the sizer with its name before any sizing is done.
proc ravgm::size::tables {kit spec points {folder ""}} {
    variable tables
    set entry [Plan $spec $kit]
    set devices [lsort -unique [lmap role {bias_n bias_p pair load stage2 diode fb_pair fb_diode out_p} {
        dict get $entry $role device
    }]]
    foreach point $points {
        foreach device $devices {
            set corner [dict get $point corner]
            set tables($kit,$device,$corner) [ravgm::table $kit $device $corner $folder]
        }
    }
}

proc ravgm::size::Table {kit device corner} {
    variable tables
    if {![info exists tables($kit,$device,$corner)]} {
        error "no table of $device at corner $corner is loaded"
    }
    return $tables($kit,$device,$corner)
}

# Look up a device at its current or at its gate voltage
# VDS outside the table's range is taken at the nearest end and noted. A
# VSB beyond the table's range moves VGS along the line through its two
# highest points, which overstates the body effect, so a headroom that
# depends on it is not overstated.
proc ravgm::size::At {kit point size known value vds vsb notesName} {
    upvar 1 $notesName notes
    set table [Table $kit [dict get $size device] [dict get $point corner]]
    set axes [dict get $ravgm::gmid::tables($table) axes]
    set finger [dict get [ravgm::kit::load $kit] finger_width]
    set width [expr {[dict get $size nf] * $finger}]
    set l [dict get $size l]
    set name [dict get $size name]

    set low [lindex [dict get $axes vds] 0]
    set high [lindex [dict get $axes vds] end]
    set used [expr {min(max($vds, $low), $high)}]
    if {$used != $vds} {
        dict set notes "$name vds [dict get $point name]" \
            [format "%s at %s: VDS of %.3f V is outside the table's %g to %g V and is taken at %g V" \
                $name [dict get $point name] $vds $low $high $used]
    }
    set top [lindex [dict get $axes vsb] end]
    set extra [expr {max(0.0, $vsb - $top)}]
    set bulk [expr {min(max($vsb, 0.0), $top)}]

    if {$known eq "id"} {
        set density [expr {$value / $width * 1e6}]
        set row [ravgm::lookup $table all l $l id_w $density vds $used vsb $bulk]
        if {$extra > 0} {
            set below [lindex [dict get $axes vsb] end-1]
            set lower [ravgm::lookup $table vgs l $l id_w $density vds $used vsb $below]
            set slope [expr {([dict get $row vgs] - $lower) / ($top - $below)}]
            dict set row vgs [expr {[dict get $row vgs] + $slope * $extra}]
            dict set notes "$name vsb [dict get $point name]" \
                [format "%s at %s: VSB of %.3f V lies beyond the table's %g V, so VGS is extended along its slope" \
                    $name [dict get $point name] $vsb $top]
        }
        set id $value
    } else {
        if {$extra > 0} {
            error "$name at [dict get $point name] has a VSB of $vsb V, beyond the table's $top V"
        }
        set row [ravgm::lookup $table all l $l vgs $value vds $used vsb $bulk]
        set id [expr {[dict get $row id_w] * $width * 1e-6}]
    }
    return [dict merge $row [dict create id $id vds $vds vsb $vsb width $width l $l \
        device [dict get $size device] nf [dict get $size nf]]]
}

# Look up a diode, whose VDS is its own VGS
proc ravgm::size::Diode {kit point size id notesName} {
    upvar 1 $notesName notes
    set vds 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set row [At $kit $point $size id $id $vds 0 notes]
        set vds [dict get $row vgs]
    }
    return [dict set row vds $vds]
}

# Find the DC operating point of a sizing at one point
# The follower holds inp and out at vdd/2. n3 sits at n2 less the small
# difference that the feedback pair needs to balance the output mirrors, and
# stage 2 then carries whatever M7 and Ms take at that n2.
proc ravgm::size::operate {kit point sizes spec} {
    set notes {}
    set vdd [dict get $point vdd]
    set vcm [expr {$vdd / 2.0}]
    set ibias [dict get $spec fixed ibias]
    foreach device [dict keys $sizes] {
        dict set sizes $device name $device
    }

    # Bias
    set mb1 [Diode $kit $point [dict get $sizes mb1] $ibias notes]
    set vib [dict get $mb1 vgs]
    set vsgb 0.8
    for {set pass 0} {$pass < 3} {incr pass} {
        set mb2 [At $kit $point [dict get $sizes mb2] vgs $vib [expr {$vdd - $vsgb}] 0 notes]
        set mb3 [Diode $kit $point [dict get $sizes mb3] [dict get $mb2 id] notes]
        set vsgb [dict get $mb3 vgs]
    }
    set vpb [expr {$vdd - $vsgb}]

    # Stage 1
    set tail [expr {$vcm - 0.6}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set m5 [At $kit $point [dict get $sizes m5] vgs $vib [expr {max($tail, 0.0)}] 0 notes]
        set half [expr {[dict get $m5 id] / 2}]
        set m1 [At $kit $point [dict get $sizes m1] id $half [expr {$vdd - 0.8 - $tail}] [expr {max($tail, 0.0)}] notes]
        set tail [expr {$vcm - [dict get $m1 vgs]}]
    }
    set i5 [dict get $m5 id]
    set m3 [Diode $kit $point [dict get $sizes m3] $half notes]
    set d1 [expr {$vdd - [dict get $m3 vgs]}]

    # Stage 3 and n2
    # At n2 = n3 = v, M10 feeds M8 and M9 at equal gate voltages.
    set low 0.02
    set high [expr {$vdd - 0.02}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set v [expr {($low + $high) / 2}]
        set sum [expr {[dict get [At $kit $point [dict get $sizes m8] vgs $v $v 0 notes] id] \
            + [dict get [At $kit $point [dict get $sizes m9] vgs $v $v 0 notes] id]}]
        set source [dict get [At $kit $point [dict get $sizes m10] vgs $vsgb [expr {$vdd - $v}] 0 notes] id]
        if {$sum > $source} {
            set high $v
        } else {
            set low $v
        }
    }
    set n2 $v
    set n3 $v
    set skew 0.0

    for {set round 0} {$round < 2} {incr round} {
        set m8 [At $kit $point [dict get $sizes m8] vgs $n2 $n3 0 notes]
        set m9 [At $kit $point [dict get $sizes m9] vgs $n3 $n3 0 notes]
        set m10 [At $kit $point [dict get $sizes m10] vgs $vsgb [expr {$vdd - $n3}] 0 notes]

        # Stage 2
        set m7 [At $kit $point [dict get $sizes m7] vgs $n2 $n2 0 notes]
        set ms [At $kit $point [dict get $sizes ms] vgs $vib $n2 0 notes]
        set i6 [expr {[dict get $m7 id] + [dict get $ms id]}]
        set m6 [At $kit $point [dict get $sizes m6] id $i6 [expr {$vdd - $n2}] 0 notes]
        set n1 [expr {$vdd - [dict get $m6 vgs]}]
        set m4 [At $kit $point [dict get $sizes m4] vgs [dict get $m3 vgs] [expr {$vdd - $n1}] 0 notes]
        set m2 [At $kit $point [dict get $sizes m2] id $half [expr {$n1 - $tail}] [expr {max($tail, 0.0)}] notes]
        set m1 [At $kit $point [dict get $sizes m1] id $half [expr {$d1 - $tail}] [expr {max($tail, 0.0)}] notes]

        # Feedback stage and output mirrors
        # The pair splits the tail so that Mo2 sinks what Mo4 sources.
        set ftail [expr {$n2 + 0.6}]
        set share 0.5
        for {set pass 0} {$pass < 4} {incr pass} {
            set mf5 [At $kit $point [dict get $sizes mf5] vgs $vsgb [expr {$vdd - $ftail}] 0 notes]
            set imf5 [dict get $mf5 id]
            set if1 [expr {$imf5 * $share}]
            set if2 [expr {$imf5 - $if1}]
            set mf3 [Diode $kit $point [dict get $sizes mf3] $if1 notes]
            set mf4 [Diode $kit $point [dict get $sizes mf4] $if2 notes]
            set fa [dict get $mf3 vgs]
            set fb [dict get $mf4 vgs]
            set mf1 [At $kit $point [dict get $sizes mf1] id $if1 [expr {$ftail - $fa}] [expr {$vdd - $ftail}] notes]
            set mf2 [At $kit $point [dict get $sizes mf2] id $if2 [expr {$ftail - $fb}] [expr {$vdd - $ftail}] notes]
            set ftail [expr {$n2 + [dict get $mf1 vgs]}]
            set mo2 [At $kit $point [dict get $sizes mo2] vgs $fa $vcm 0 notes]
            set fc [expr {$vdd - 0.7}]
            for {set step 0} {$step < 3} {incr step} {
                set mo1 [At $kit $point [dict get $sizes mo1] vgs $fb $fc 0 notes]
                set mo3 [Diode $kit $point [dict get $sizes mo3] [dict get $mo1 id] notes]
                set fc [expr {$vdd - [dict get $mo3 vgs]}]
            }
            set mo4 [At $kit $point [dict get $sizes mo4] vgs [dict get $mo3 vgs] [expr {$vdd - $vcm}] 0 notes]
            set sink [expr {[dict get $mo2 id] / $if1}]
            set source [expr {[dict get $mo4 id] / $if2}]
            set share [expr {$source / ($sink + $source)}]
        }

        # Move n2 by the pair's own share of the difference
        set gmf [expr {([dict get $mf1 gm_id] * $if1 + [dict get $mf2 gm_id] * $if2) / 2}]
        set skew [expr {-($if1 - $if2) / $gmf}]
        set a3 [expr {[dict get $m8 gm_id] * [dict get $m8 id] / ([dict get $m9 gm_id] * [dict get $m9 id])}]
        set n2 [expr {$v + $skew / (1 + $a3)}]
        set n3 [expr {$n2 - $skew}]
    }

    # Systematic offset of stage 1
    # M4 sources more than M3 by its VDS, and M2 sinks more than M1 by its own.
    set gm1 [expr {[dict get $m1 gm_id] * $half}]
    set gds2 [expr {[dict get $m2 gm_id] * $half / [dict get $m2 gm_gds]}]
    set systematic [expr {(([dict get $m4 id] - $half) - $gds2 * ([dict get $m2 vds] - [dict get $m1 vds])) / $gm1}]

    set devices [dict create mb1 $mb1 mb2 $mb2 mb3 $mb3 m5 $m5 m1 $m1 m2 $m2 m3 $m3 m4 $m4 \
        m6 $m6 m7 $m7 ms $ms m8 $m8 m9 $m9 m10 $m10 mf5 $mf5 mf1 $mf1 mf2 $mf2 mf3 $mf3 mf4 $mf4 \
        mo1 $mo1 mo2 $mo2 mo3 $mo3 mo4 $mo4]
    set supply [expr {$ibias + [dict get $mb3 id] + $i5 + $i6 + [dict get $m10 id] + $imf5 \
        + [dict get $mo3 id] + [dict get $mo4 id]}]
    set nodes [dict create vdd $vdd ibias $vib pbias $vpb tail $tail d1 $d1 n1 $n1 n2 $n2 n3 $n3 \
        ftail $ftail fa $fa fb $fb fc $fc out $vcm]
    return [dict create point $point nodes $nodes devices $devices supply $supply systematic $systematic \
        notes [dict values $notes]]
}

# Build the nodal model's values of an operating point
# Capacitances come from the tables at each device's own bias. The table
# holds only the drain row's transcapacitance from the gate, the largest of
# the rest of the charge matrix.
proc ravgm::size::values {kit op cc cl plan} {
    set devices {}
    dict for {device row} [dict get $op devices] {
        set id [dict get $row id]
        set gm [expr {[dict get $row gm_id] * $id}]
        set scale [expr {1e-15 * [dict get $row width]}]
        set cgg [expr {[dict get $row cgg_w] * $scale}]
        set cgs [expr {[dict get $row cgs_w] * $scale}]
        set cgd [expr {[dict get $row cgd_w] * $scale}]
        dict set devices $device [dict create model [dict get $row device] id $id gm $gm \
            gds [expr {$gm / [dict get $row gm_gds]}] gmbs [expr {[dict get $row gmbs_id] * $id}] \
            cgs $cgs cgd $cgd cgb [expr {max(0.0, $cgg - $cgs - $cgd)}] \
            cdb [expr {max(0.0, [dict get $row cdd_w] * $scale - $cgd)}] \
            csb [expr {max(0.0, [dict get $row csb_w] * $scale)}] \
            transcap [dict create dg [expr {[dict get $row cdg_w] * $scale}]]]
    }
    return [dict create kit $kit corner [dict get $op point name] cc $cc cl $cl devices $devices \
        wiring [dict get $plan wiring] coupling [dict get $plan coupling]]
}

# Work out the headroom of every device at an operating point
# The spare voltage is VDS less VDSsat less the margin. A diode-connected
# device is saturated at any current, and in weak inversion its VGS can lie
# under the VDSsat that the models report, so the diodes are left out. Mo3
# is held all the same, because it is the mirror device of fc.
proc ravgm::size::headroom {op margin} {
    variable diodes
    set result {}
    dict for {device row} [dict get $op devices] {
        if {$device in $diodes} continue
        set vds [dict get $row vds]
        set vdsat [dict get $row vdsat]
        dict set result $device [dict create vds $vds vdsat $vdsat spare [expr {$vds - $vdsat - $margin}]]
    }
    return $result
}

# Predict the input offset at an operating point
# The pair and the stage 1 mirror count, each device with sigma(VT) =
# AVT / sqrt(W L), the mirror's share scaled by gm3 / gm1. The mean is the
# systematic offset of stage 1.
proc ravgm::size::offset {kit op {folder ""}} {
    set parts {}
    set total 0.0
    set gm1 [expr {[dict get $op devices m1 gm_id] * [dict get $op devices m1 id]}]
    foreach device {m1 m3} {
        set row [dict get $op devices $device]
        set avt [Avt $kit [dict get $row device] $folder]
        set sigma [expr {$avt / sqrt([dict get $row width] * [dict get $row l])}]
        set gain [expr {[dict get $row gm_id] * [dict get $row id] / $gm1}]
        set share [expr {sqrt(2) * $sigma * $gain}]
        set total [expr {$total + $share ** 2}]
        dict set parts $device [dict create avt $avt sigma_vt $sigma gain $gain share $share]
    }
    set sigma [expr {sqrt($total)}]
    set mean [dict get $op systematic]
    return [dict create sigma $sigma mean $mean three_sigma [expr {abs($mean) + 3 * $sigma}] parts $parts]
}

proc ravgm::size::Avt {kit device folder} {
    set answer [ravgm::mismatch::avt $kit $device {*}[expr {$folder eq "" ? {} : [list $folder]}]]
    if {[llength $answer] > 1} {
        set answer [dict get $answer avt]
    }
    return $answer
}

# Work out the stage gains and the paper's figures of a model
proc ravgm::size::gains {values} {
    set figures [ravgm::paper::figures [ravgm::paper::parameters $values]]
    set gds [lmap device {m2 m4 mo2 mo4} {ravgm::paper::Device $values $device gds}]
    lassign $gds m2 m4 mo2 mo4
    return [dict create share_m2 [expr {$m2 / ($m2 + $m4)}] share_mo2 [expr {$mo2 / ($mo2 + $mo4)}] \
        a1 [dict get $figures a1] a2 [dict get $figures a2] a3 [dict get $figures a3] \
        af [dict get $figures af] a0_db [expr {20 * log10([dict get $figures a0_exact])}] \
        gf [dict get $figures gf] slew_rise [dict get $figures slew_rise] \
        slew_fall [dict get $figures slew_fall] gbw_paper [dict get $figures gbw]]
}

# Tell whether a figure of the nodal model meets its limit at a Cc
proc ravgm::size::Meets {values factor cc figure limit} {
    dict set values cc [expr {$cc * $factor}]
    set value [dict get [ravgm::nodal::analyse $values] $figure]
    return [expr {$value ne "" && $value >= $limit}]
}

# Find the edge of the Cc that meets a figure's limit
# good is an end of the range where the limit may be met and bad the other.
# The search halves the ratio of the ends 14 times, which leaves under 0.05
# percent, and returns the Cc on the side that meets, or nothing where even
# good fails.
proc ravgm::size::Edge {values factor figure limit good bad} {
    if {![Meets $values $factor $good $figure $limit]} {
        return ""
    }
    if {[Meets $values $factor $bad $figure $limit]} {
        return $bad
    }
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {sqrt($good * $bad)}]
        if {[Meets $values $factor $middle $figure $limit]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    return $good
}

# Find the window of Cc
# The least Cc meets the phase margin at the fast corner, and the greatest
# meets GBW with its margin and the cc row at the slow corner. Each corner
# reads the drawn Cc at its own capacitor corner.
proc ravgm::size::window {spec fast slow} {
    set pm [dict get $spec row phase_margin min]
    set gbw [expr {[dict get $spec row gbw min] * (1 + [dict get $spec rule gbw_margin]) / 1e6}]
    set bottom 0.05e-12
    set top 8e-12

    lassign $fast values factor
    set least [Edge $values $factor pm_deg $pm $top $bottom]
    lassign $slow values factor
    set greatest [Edge $values $factor gbw_mhz $gbw $bottom [expr {min($top, [dict get $spec row cc max] / $factor)}]]
    set overlap ""
    if {$least ne "" && $greatest ne ""} {
        set overlap [expr {$greatest / $least - 1}]
    }
    return [dict create least $least greatest $greatest overlap $overlap]
}

# Judge the window of Cc
# The window must be open by the given share of its least Cc.
proc ravgm::size::overlap {window need} {
    set overlap [dict get $window overlap]
    set figure "no Cc meets the phase margin at ff_cold_high"
    if {[dict get $window greatest] eq ""} {
        set figure "no Cc meets GBW at ss_hot_low"
    }
    if {$overlap ne ""} {
        set figure [format "%.3f to %.3f pF, %.1f percent" [expr {1e12 * [dict get $window least]}] \
            [expr {1e12 * [dict get $window greatest]}] [expr {100 * $overlap}]]
    }
    return [Verdict cc_window [expr {$overlap ne "" && $overlap >= $need}] $figure \
        "[expr {100 * $need}] percent" "ff_cold_high and ss_hot_low"]
}

proc ravgm::size::Verdict {rule ok figure limit point {kind binding}} {
    return [dict create rule $rule verdict [expr {$ok ? "pass" : "fail"}] figure $figure limit $limit \
        point $point kind $kind]
}

# Check a sizing at every point
# The result holds every verdict, the operating points, the window of Cc and
# the figures at each sign-off corner. Cc is placed at the top of its
# window unless it is given, where the phase margin has the most room and
# GBW keeps its margin. A quick check stops after the first stage that fails.
proc ravgm::size::check {kit spec sizes points {cc ""} {folder ""} {quick 0}} {
    set plan [Plan $spec $kit]
    set margin [dict get $spec rule headroom]
    set load [dict get $spec fixed load]
    set result [dict create sizes $sizes verdicts {} ops {} figures {}]
    set verdicts {}

    # Operating points
    set ops {}
    foreach point $points {
        if {[catch {operate $kit $point $sizes $spec} op]} {
            lappend verdicts [Verdict operating_point 0 $op "a DC solution" [dict get $point name]]
            continue
        }
        dict set ops [dict get $point name] $op
    }
    dict set result ops $ops
    if {[llength $verdicts]} {
        return [dict set result verdicts $verdicts]
    }

    set corner [dict get $spec row dc_gain corner]
    set gains [gains [values $kit [dict get $ops $corner] 1e-12 $load $plan]]
    set offset [offset $kit [dict get $ops tt] $folder]
    dict set result offset $offset
    lappend verdicts {*}[dc $kit $spec $ops $gains $offset]

    dict set result stage dc
    if {$quick && [llength [lsearch -all -exact [lmap verdict $verdicts {dict get $verdict verdict}] fail]]} {
        return [dict set result verdicts $verdicts]
    }

    # Window of Cc
    set fast [dict get $ops ff_cold_high]
    set slow [dict get $ops ss_hot_low]
    set window [window $spec \
        [list [values $kit $fast 1e-12 $load $plan] [dict get $fast point cap]] \
        [list [values $kit $slow 1e-12 $load $plan] [dict get $slow point cap]]]
    dict set result window $window
    set overlap [dict get $window overlap]
    set need [dict get $spec rule window]
    lappend verdicts [overlap $window $need]
    dict set result stage window
    if {$quick && !($overlap ne "" && $overlap >= $need)} {
        return [dict set result verdicts $verdicts]
    }
    if {$cc eq ""} {
        if {$overlap ne "" && $overlap >= 0} {
            set cc [dict get $window greatest]
        } elseif {[dict get $window least] ne ""} {
            set cc [dict get $window least]
        } else {
            set cc [dict get $spec row cc max]
        }
        set cc [expr {floor($cc * 1e15) * 1e-15}]
    }
    dict set result cc $cc

    # Stability and the spec's rows at every sign-off corner
    set figures {}
    dict for {name op} $ops {
        set point [dict get $op point]
        if {![dict get $point signoff]} continue
        set drawn [expr {$cc * [dict get $point cap]}]
        set model [values $kit $op $drawn $load $plan]
        set nominal [ravgm::nodal::analyse $model]
        set robust [ravgm::nodal::robustness $model]
        set gains [gains $model]
        set light [ravgm::nodal::analyse [dict set model cl [lindex [dict get $spec fixed loads] 0]]]
        set heavy [ravgm::nodal::analyse [dict set model cl [lindex [dict get $spec fixed loads] end]]]
        dict set figures $name [dict create nominal $nominal gains $gains light $light heavy $heavy cc $drawn \
            supply [dict get $op supply]]

        set gbw [dict get $nominal gbw_mhz]
        set limit [dict get $spec row gbw min]
        lappend verdicts [Verdict gbw [expr {$gbw ne "" && $gbw * 1e6 >= $limit}] [Show $gbw "%.2f MHz"] \
            [format "%g MHz" [expr {$limit / 1e6}]] $name]
        foreach {row figure unit} {phase_margin pm_deg deg gain_margin gm_db dB} {
            set value [dict get $nominal $figure]
            set limit [dict get $spec row $row min]
            lappend verdicts [Verdict $row [expr {$value ne "" && $value >= $limit}] [Show $value "%.1f $unit"] \
                "$limit $unit" $name]
        }
        set count [dict get $nominal crossings]
        lappend verdicts [Verdict crossings [expr {$count == 1}] "$count" "1" $name]
        set limit [dict get $spec row cc max]
        lappend verdicts [Verdict cc [expr {$drawn <= $limit * (1 + 1e-9)}] [format "%.3f pF" [expr {1e12 * $drawn}]] \
            [format "%g pF" [expr {1e12 * $limit}]] $name]
        foreach verdict [ravgm::nodal::rules $model $nominal $robust] {
            set figure [dict get $verdict figure]
            if {[string is double -strict $figure]} {
                set figure "[format %.3g $figure] in case [dict get $verdict case]"
            }
            lappend verdicts [Verdict [dict get $verdict rule] [expr {[dict get $verdict verdict] eq "pass"}] \
                $figure [dict get $verdict limit] $name]
        }

        # Stretch rows
        foreach {row edge} {slew_rise slew_rise slew_fall slew_fall} {
            set value [dict get $gains $edge]
            set limit [dict get $spec row $row min]
            lappend verdicts [Verdict $row [expr {$value >= $limit}] [format "%.2f V/us" [expr {$value / 1e6}]] \
                [format "%g V/us" [expr {$limit / 1e6}]] $name stretch]
        }
        foreach {row figure unit} {pm_load_range pm_deg deg gm_load_range gm_db dB} {
            set limit [dict get $spec row $row min]
            set values [list [dict get $light $figure] [dict get $heavy $figure]]
            set ok [expr {[lsearch -exact $values ""] < 0 && [tcl::mathfunc::min {*}$values] >= $limit}]
            lappend verdicts [Verdict $row $ok [format "%s at 50 pF, %s at 1 nF" [Show [lindex $values 0] "%.1f $unit"] \
                [Show [lindex $values 1] "%.1f $unit"]] "$limit $unit" $name stretch]
        }
        if {$quick && [llength [failures [dict create verdicts $verdicts]]]} break
    }
    dict set result figures $figures
    dict set result stage stability
    return [dict set result verdicts $verdicts]
}

# Judge the DC rules of a sizing
# ops holds the operating point of every point, gains the stage gains at the
# dc_gain row's corner and offset the prediction at tt. A rule that picks
# the worst point keeps the first of equal figures.
proc ravgm::size::dc {kit spec ops gains offset} {
    set margin [dict get $spec rule headroom]
    set verdicts {}

    # Headroom of every device, and the two limits on n2
    set short {}
    set worst ""
    dict for {name op} $ops {
        dict for {device spare} [headroom $op $margin] {
            set value [dict get $spare spare]
            if {$value < 0} {
                lappend short [format "%s %.0f mV at %s" $device [expr {1e3 * $value}] $name]
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value $device $name]
            }
        }
    }
    lassign $worst value device name
    set figure [format "%s keeps %.0f mV over VDSsat + %.0f mV at %s" $device [expr {1e3 * $value}] \
        [expr {1e3 * $margin}] $name]
    if {[llength $short]} {
        set figure "short: [join $short {, }]"
    }
    lappend verdicts [Verdict headroom [expr {![llength $short]}] $figure "VDSsat + [expr {1e3 * $margin}] mV" all]
    foreach {rule device process temp} {n2_low ms ff 125 n2_high mf5 ss -40} {
        set worst ""
        dict for {name op} $ops {
            set point [dict get $op point]
            if {[dict get $point process] ne $process || [dict get $point temp] != $temp} continue
            if {$rule eq "n2_high" && [dict get $point vdd] != [lindex [dict get $spec fixed supply $kit] 0]} continue
            set spare [dict get [headroom $op $margin] $device spare]
            if {$worst eq "" || $spare < [lindex $worst 0]} {
                set worst [list $spare $name [dict get $op nodes n2]]
            }
        }
        if {$worst eq ""} {
            error "no point at $process, $temp C holds the $rule limit"
        }
        lassign $worst spare name n2
        lappend verdicts [Verdict $rule [expr {$spare >= 0}] \
            [format "n2 at %.0f mV leaves %s %.0f mV of spare headroom" [expr {1e3 * $n2}] $device [expr {1e3 * $spare}]] \
            "0 mV" $name]
    }

    # Supply current at every point
    set worst ""
    dict for {name op} $ops {
        if {$worst eq "" || [dict get $op supply] > [lindex $worst 0]} {
            set worst [list [dict get $op supply] $name]
        }
    }
    lassign $worst supply name
    set limit [dict get $spec row supply_current max]
    lappend verdicts [Verdict supply_current [expr {$supply <= $limit}] [format "%.1f uA" [expr {1e6 * $supply}]] \
        [format "%.0f uA" [expr {1e6 * $limit}]] $name]

    # DC gain at its corner
    set corner [dict get $spec row dc_gain corner]
    set limit [dict get $spec row dc_gain min]
    set a0 [dict get $gains a0_db]
    set figure [format "%.1f dB (A1 %.1f dB, A2 (1 + A3) %.1f dB, Af %.1f dB)" $a0 \
        [expr {20 * log10([dict get $gains a1])}] [expr {20 * log10([dict get $gains a2] * (1 + [dict get $gains a3]))}] \
        [expr {20 * log10([dict get $gains af])}]]
    if {$a0 < $limit} {
        append figure [format ", short by %.1f dB; M2 gives %.0f percent of the conductance at n1 and Mo2 %.0f percent of that at out" \
            [expr {$limit - $a0}] [expr {100 * [dict get $gains share_m2]}] [expr {100 * [dict get $gains share_mo2]}]]
    }
    lappend verdicts [Verdict dc_gain [expr {$a0 >= $limit}] $figure "$limit dB" $corner]

    # Offset at the typical corner
    set limit [dict get $spec row offset_3sigma max]
    lappend verdicts [Verdict offset_3sigma [expr {[dict get $offset three_sigma] <= $limit}] \
        [format "%.2f mV (mean %.2f mV, sigma %.3f mV)" [expr {1e3 * [dict get $offset three_sigma]}] \
            [expr {1e3 * [dict get $offset mean]}] [expr {1e3 * [dict get $offset sigma]}]] \
        [format "%g mV" [expr {1e3 * $limit}]] tt]

    return $verdicts
}

proc ravgm::size::Show {value format} {
    if {$value eq ""} {
        return none
    }
    return [format $format $value]
}

# List the failing verdicts of a check
proc ravgm::size::failures {result {kind binding}} {
    return [lmap verdict [dict get $result verdicts] {
        if {[dict get $verdict verdict] eq "pass" || [dict get $verdict kind] ne $kind} continue
        set verdict
    }]
}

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
# finger count of M6.
proc ravgm::size::design {kit spec choice} {
    set plan [Plan $spec $kit]
    set ibias [dict get $spec fixed ibias]
    set finger [dict get [ravgm::kit::load $kit] finger_width]
    set ratio_out [dict get $spec rule ratio_out]
    set ratio_fc [dict get $spec rule ratio_fc]
    foreach key {tail stage3 fb_tail sink ratio_a3 pair_l load_l pair_gm_id load_gm_id out_l m6} {
        if {![dict exists $choice $key]} {
            error "the choice has no $key"
        }
        set $key [dict get $choice $key]
    }
    set sizes {}
    set put [list apply {{sizesName finger device role nf {l ""}} {
        upvar 1 $sizesName sizes
        upvar 1 plan plan
        set entry [dict get $plan $role]
        if {$l eq ""} {
            set l [dict get $entry l]
        }
        dict set sizes $device [dict create device [dict get $entry device] w [expr {$nf * $finger}] l $l nf $nf]
    }} sizes $finger]

    # Bias units and the sources that copy them
    set nbias [dict get $plan bias_n fingers]
    set pbias [dict get $plan bias_p fingers]
    set unit_n [expr {$ibias / $nbias}]
    set unit_p [expr {$ibias / $pbias}]
    foreach {device nf} [list mb1 $nbias mb2 $nbias m5 $tail ms $sink] {
        {*}$put $device bias_n $nf
    }
    foreach {device nf} [list mb3 $pbias m10 $stage3 mf5 $fb_tail] {
        {*}$put $device bias_p $nf
    }
    set i5 [expr {$tail * $unit_n}]
    set i10 [expr {$stage3 * $unit_p}]
    set imf5 [expr {$fb_tail * $unit_p}]

    # Stage 1 at its gm/ID targets
    foreach {role devices gm_id} [list pair {m1 m2} $pair_gm_id load {m3 m4} $load_gm_id] {
        set entry [dict get $plan $role]
        set l [set ${role}_l]
        set nf [Fingers $kit [dict get $entry device] $l $gm_id [expr {$i5 / 2}]]
        foreach device $devices {
            {*}$put $device $role $nf $l
        }
    }
    {*}$put m6 stage2 $m6

    # Diodes of stages 2 and 3 at one current density
    set entry [dict get $plan diode]
    set unit [Fingers $kit [dict get $entry device] [dict get $entry l] [dict get $entry gm_id] \
        [expr {$i10 / (1 + $ratio_a3)}]]
    foreach {device nf} [list m7 $unit m9 $unit m8 [expr {$ratio_a3 * $unit}]] {
        {*}$put $device diode $nf
    }

    # Feedback stage and output mirrors
    set entry [dict get $plan fb_pair]
    set nf [Fingers $kit [dict get $entry device] [dict get $entry l] [dict get $entry gm_id] [expr {$imf5 / 2}]]
    {*}$put mf1 fb_pair $nf
    {*}$put mf2 fb_pair $nf
    set entry [dict get $plan fb_diode]
    set nf [Fingers $kit [dict get $entry device] [dict get $entry l] [dict get $entry gm_id] [expr {$imf5 / 2}]]
    foreach {device count} [list mf3 $nf mf4 $nf mo2 [expr {$ratio_out * $nf}] mo1 [expr {$ratio_fc * $nf}]] {
        {*}$put $device fb_diode $count
    }
    set unit [dict get $plan out_p fingers]
    {*}$put mo3 out_p [expr {$unit * $ratio_fc}] $out_l
    {*}$put mo4 out_p [expr {$unit * $ratio_out}] $out_l
    return $sizes
}

# Count the fingers of M6 that match the stage 1 mirror
# M6 then sits at the VSG of M3, so n1 sits at d1 and stage 1 has no
# systematic offset from the VDS of its mirror.
proc ravgm::size::Match {kit spec sizes point} {
    set op [operate $kit $point $sizes $spec]
    set vsg [dict get $op devices m3 vgs]
    set vds [expr {[dict get $point vdd] - [dict get $op nodes n2]}]
    set notes {}
    set one [dict merge [dict get $sizes m6] {nf 1 name m6}]
    set each [dict get [At $kit $point $one vgs $vsg $vds 0 notes] id]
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
    set fallback ""
    set found ""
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
        if {$gain >= $target && $offset <= $share && ($found eq "" || $area < [lindex $found 0])} {
            set found [list $area $choice]
        }
        if {$fallback eq "" || $gain > [lindex $fallback 0]} {
            set fallback [list $gain $choice]
        }
    }
    set found [lindex [expr {$found eq "" ? $fallback : $found}] 1]

    # Pick the gains again, because the lengths move M6 and the diodes
    return [Gains $kit $spec $found $tt $plan]
}

# Pick the ratio of M8 to M9 and the sink Ms for the target gain
# Each is set to the value that puts A3, then A2, nearest the target, with
# M6 matched to the stage 1 mirror each time.
proc ravgm::size::Gains {kit spec choice tt plan} {
    set middle [dict get $choice gain_target]
    foreach {key gain} {ratio_a3 a3 sink a2} {
        set best ""
        foreach value [dict get $spec rule $key] {
            dict set choice $key $value
            dict set choice m6 [Match $kit $spec [design $kit $spec $choice] $tt]
            set op [operate $kit $tt [design $kit $spec $choice] $spec]
            set figure [dict get [gains [values $kit $op 1e-12 [dict get $spec fixed load] $plan]] $gain]
            set distance [expr {abs($figure - $middle)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $value [dict get $choice m6]]
            }
        }
        dict set choice $key [lindex $best 1]
        dict set choice m6 [lindex $best 2]
    }
    return $choice
}

# Search the choices and keep the best sizing
# Of the candidates that meet every binding rule, the one that
# meets the most stretch rows is kept, and then the one with the least
# supply current. Without such a candidate the one with the fewest failing
# rules is kept, and the result is a refusal.
proc ravgm::size::search {kit spec points {folder ""}} {
    set plan [Plan $spec $kit]
    lassign [dict get $spec rule stage_gain] lowest highest
    set tried {}
    foreach stage3 [dict get $spec search stage3] {
        foreach tail [dict get $spec search tail] {
            foreach pair_gm_id [dict get $plan pair gm_id] {
                foreach out_l [dict get $plan out_p lengths] {
                    foreach target [dict get $spec search gain_target] {
                        if {$target < $lowest || $target > $highest} {
                            error "the gain target $target lies outside the stage gain range of $lowest to $highest"
                        }
                        set fb_tail [lindex [dict get $spec search fb_tail] [expr {[llength [dict get $spec search fb_tail]] / 2}]]
                        set base [dict create tail $tail stage3 $stage3 fb_tail $fb_tail \
                            sink [lindex [dict get $spec rule sink] 0] ratio_a3 [lindex [dict get $spec rule ratio_a3] 0] \
                            pair_l [lindex [dict get $plan pair lengths] 0] load_l [lindex [dict get $plan load lengths] 0] \
                            pair_gm_id $pair_gm_id load_gm_id [lindex [dict get $plan load gm_id] 0] \
                            out_l $out_l gain_target $target m6 1]
                        set picked [pick $kit $spec $base $points $folder]
                        foreach fb_tail [dict get $spec search fb_tail] {
                            set choice [dict replace $picked fb_tail $fb_tail]
                            lappend tried [Try $kit $spec $choice $points $folder]
                        }
                    }
                }
            }
        }
    }

    # Rank the candidates and check the best in full
    set best ""
    foreach entry $tried {
        set key [dict get $entry key]
        if {$best eq "" || [Better $key [dict get $best key]]} {
            set best $entry
        }
    }
    set sizes [design $kit $spec [dict get $best choice]]
    dict set best result [check $kit $spec $sizes $points "" $folder]
    return [dict create best $best tried $tried]
}

# Check one candidate quickly and rank it
# A candidate that gets further through the stages of the check ranks
# higher, then one with fewer failing rules, fewer missed stretch rows and
# less supply current.
proc ravgm::size::Try {kit spec choice points folder} {
    set sizes [design $kit $spec $choice]
    set result [check $kit $spec $sizes $points "" $folder 1]
    set failed [failures $result]
    set stretch [llength [failures $result stretch]]
    set supplies [lmap {name op} [dict get $result ops] {dict get $op supply}]
    set supply [expr {[llength $supplies] ? [tcl::mathfunc::max {*}$supplies] : Inf}]
    set stage [lsearch -exact {none dc window stability} [expr {[dict exists $result stage] ? [dict get $result stage] : "none"}]]
    if {![llength $failed]} {
        incr stage
    }
    set rules [lsort -unique [lmap verdict $failed {dict get $verdict rule}]]
    puts [format "size %s: %s: %s" $kit [join [lmap key {tail stage3 fb_tail pair_gm_id out_l gain_target} {
        set _ "$key [dict get $choice $key]"}] {, }] \
        [expr {[llength $failed] ? "fails [join $rules {, }]" : "passes, $stretch stretch rows missed"}]]
    flush stdout
    return [dict create choice $choice result $result failed [llength $failed] rules $rules stretch $stretch \
        supply $supply key [list [expr {-$stage}] [llength $failed] $stretch $supply]]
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
proc ravgm::size::sizing {kit spec result command} {
    set lines [list "# Sizing of the OTA on $kit" \
        "# Generated by ravgm size, do not edit. Remake it with the command below." \
        "# command: $command" "kit $kit" "spec [dict get $spec path]" \
        "cc [format %.4g [dict get $result cc]]" "choice {[dict get $result choice]}" "devices \{"]
    dict for {device entry} [dict get $result sizes] {
        lappend lines [format "    %-4s {device %s w %g l %g nf %d}" $device [dict get $entry device] \
            [dict get $entry w] [dict get $entry l] [dict get $entry nf]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Write the report of a result
proc ravgm::size::report {kit spec result command {tried {}}} {
    variable roles
    set failed [failures $result]
    set ops [dict get $result ops]
    set lines [list "# Sizing of the OTA on $kit" "" \
        "Generated by ravgm size, do not edit. Remake it with \`$command\`." ""]
    if {[llength $failed]} {
        lappend lines "The sizer refuses this sizing, the best it found. Each failing rule is listed with its figure." ""
        lappend lines "| rule | point | figure | limit |" "| --- | --- | --- | --- |"
        foreach verdict $failed {
            lappend lines "| [dict get $verdict rule] | [dict get $verdict point] | [dict get $verdict figure] | [dict get $verdict limit] |"
        }
        lappend lines ""
    } else {
        lappend lines "The sizing meets every binding rule of the sizer at every point." ""
    }

    # Devices at tt
    lappend lines "## Devices" "" "Operating point at tt, from the tables." "" \
        "| device | role | kit device | W (um) | L (um) | fingers | ID (uA) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSsat (V) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    if {[dict exists $ops tt]} {
        dict for {device entry} [dict get $result sizes] {
            set row [dict get $ops tt devices $device]
            lappend lines [format "| %s | %s | %s | %g | %g | %d | %.2f | %.1f | %.3f | %.3f | %.3f |" $device \
                [dict get $roles $device] [dict get $entry device] [dict get $entry w] [dict get $entry l] \
                [dict get $entry nf] [expr {1e6 * [dict get $row id]}] [dict get $row gm_id] [dict get $row vgs] \
                [dict get $row vds] [dict get $row vdsat]]
        }
    }
    lappend lines "" "Cc is [Si [dict get $result cc] F 4] drawn. The choice: [dict get $result choice]." ""

    # Gains, poles and margins at the sign-off corners
    if {[dict exists $result figures] && [dict size [dict get $result figures]]} {
        lappend lines "## Stages and stability" "" \
            "At 100 pF, with each corner's capacitor corner and the wiring allowance." "" \
            "| corner | A1 (dB) | A2 | A3 | Af (dB) | A0 (dB) | gf (mS) | GBW (MHz) | PM (deg) | GM (dB) | crossings | P2 (MHz) | damping |" \
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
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
        lappend lines "" "Open-loop poles at tt (MHz, real and imaginary part):" ""
        if {[dict exists $result figures tt]} {
            set poles [lmap root [dict get $result figures tt nominal poles] {
                lassign $root re im
                set two [expr {2 * acos(-1) * 1e6}]
                expr {$im == 0 ? [format %.4g [expr {$re / $two}]] : [format "%.4g%+.4gj" [expr {$re / $two}] [expr {$im / $two}]]}
            }]
            lappend lines [join $poles {, }] ""
        }
        set window [dict get $result window]
        lappend lines [format "The window of Cc runs from %s (phase margin at ff_cold_high) to %s (GBW at ss_hot_low)." \
            [Si [dict get $window least] F 4] [Si [dict get $window greatest] F 4]] ""
    }

    # Offset
    if {[dict exists $result offset]} {
        set offset [dict get $result offset]
        lappend lines "## Offset" "" [format "Predicted at tt: mean %.3f mV, sigma %.3f mV, |mean| + 3 sigma %.2f mV." \
            [expr {1e3 * [dict get $offset mean]}] [expr {1e3 * [dict get $offset sigma]}] \
            [expr {1e3 * [dict get $offset three_sigma]}]] "" \
            "| device | AVT (mV um) | sigma(VT) (mV) | gain to the input | share of sigma (mV) |" "| --- | --- | --- | --- | --- |"
        dict for {device part} [dict get $offset parts] {
            lappend lines [format "| %s | %.2f | %.3f | %.3f | %.3f |" $device [expr {1e3 * [dict get $part avt]}] \
                [expr {1e3 * [dict get $part sigma_vt]}] [dict get $part gain] [expr {1e3 * [dict get $part share]}]]
        }
        lappend lines ""
    }

    # Headroom and supply at every point
    if {[dict size $ops]} {
        lappend lines "## Headroom and supply" "" \
            "Spare is VDS less VDSsat less the 50 mV margin, for the device with the least at each point." "" \
            "| point | vdd (V) | n2 (mV) | Ms spare (mV) | Mf5 spare (mV) | least spare | supply (uA) |" \
            "| --- | --- | --- | --- | --- | --- | --- |"
        set margin [dict get $spec rule headroom]
        dict for {name op} $ops {
            set spare [headroom $op $margin]
            set least ""
            dict for {device entry} $spare {
                if {$least eq "" || [dict get $entry spare] < [lindex $least 1]} {
                    set least [list $device [dict get $entry spare]]
                }
            }
            lappend lines [format "| %s | %.2f | %.0f | %.0f | %.0f | %s %.0f mV | %.1f |" $name [dict get $op point vdd] \
                [expr {1e3 * [dict get $op nodes n2]}] [expr {1e3 * [dict get $spare ms spare]}] \
                [expr {1e3 * [dict get $spare mf5 spare]}] [lindex $least 0] [expr {1e3 * [lindex $least 1]}] \
                [expr {1e6 * [dict get $op supply]}]]
        }
        lappend lines ""
    }

    # Trade of the feedback tail
    if {[llength $tried]} {
        lappend lines "## Candidates" "" \
            "Every candidate of the search, with its failing binding rules and missed stretch rows. Each finger of Mf5 carries [Si [expr {[dict get $spec fixed ibias] / [dict get $spec kit $kit bias_p fingers]}] A 3]." "" \
            "A quick check stops at the first stage (DC, window of Cc, stability) that fails, so a candidate lists the rules of that stage only." "" \
            "| tail | stage3 | fb_tail | pair gm/ID | L out | gain target | sink | M8/M9 | L pair | L load | worst supply (uA) | slowest slew (V/us) | failing rules | stretch missed |" \
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
        foreach entry $tried {
            set choice [dict get $entry choice]
            set other [dict get $entry result]
            set slew ""
            if {[dict exists $other figures]} {
                dict for {name figure} [dict get $other figures] {
                    set value [expr {min([dict get $figure gains slew_rise], [dict get $figure gains slew_fall])}]
                    if {$slew eq "" || $value < $slew} {
                        set slew $value
                    }
                }
            }
            set rules [lsort -unique [lmap verdict [failures $other] {dict get $verdict rule}]]
            lappend lines [format "| %d | %d | %d | %g | %g | %g | %d | %d | %g | %g | %.1f | %s | %s | %d |" [dict get $choice tail] \
                [dict get $choice stage3] [dict get $choice fb_tail] [dict get $choice pair_gm_id] [dict get $choice out_l] \
                [dict get $choice gain_target] [dict get $choice sink] [dict get $choice ratio_a3] \
                [dict get $choice pair_l] [dict get $choice load_l] [expr {1e6 * [dict get $entry supply]}] \
                [expr {$slew eq "" ? "none" : [format %.2f [expr {$slew / 1e6}]]}] \
                [expr {[llength $rules] ? [join $rules {, }] : "none"}] [dict get $entry stretch]]
        }
        lappend lines ""
    }

    # Every verdict
    lappend lines "## Verdicts" "" "| rule | kind | point | figure | limit | verdict |" "| --- | --- | --- | --- | --- | --- |"
    foreach verdict [dict get $result verdicts] {
        lappend lines "| [dict get $verdict rule] | [dict get $verdict kind] | [dict get $verdict point] | [dict get $verdict figure] | [dict get $verdict limit] | [dict get $verdict verdict] |"
    }
    set notes [lsort -unique [concat {*}[lmap {name op} $ops {dict get $op notes}]]]
    if {[llength $notes]} {
        lappend lines "" "## Notes" ""
        foreach note $notes {
            lappend lines "- $note"
        }
    }
    return [join $lines \n]\n
}

# Size the OTA of a kit and write its sizing and report
# A refusal writes the report alone and removes an older sizing file, which
# no longer stands. An error writes nothing.
proc ravgm::size::run {kit path {out ""} {folder ""}} {
    ravgm::kit::load $kit
    set spec [spec $path]
    set plan [Plan $spec $kit]
    set points [points $kit $spec]
    tables $kit $spec $points $folder
    foreach role {pair load} {
        Avt $kit [dict get $plan $role device] ""
    }
    if {$out eq ""} {
        set out [file join $ravgm::kit::root designs ota $kit]
    }
    set command "ravgm size --kit $kit --spec $path"

    set found [search $kit $spec $points $folder]
    set best [dict get $found best]
    set result [dict get $best result]
    dict set result choice [dict get $best choice]
    set failed [failures $result]
    ravgm::kit::save [report $kit $spec $result $command [dict get $found tried]] [file join $out sizing.md]
    set target [file join $out sizing.tcl]
    if {[llength $failed]} {
        file delete $target
    } else {
        ravgm::kit::save [sizing $kit $spec $result $command] $target
    }
    return [dict create result $result failed $failed out $out]
}
