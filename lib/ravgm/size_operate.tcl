# Operating points of the sizer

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
# A VDS or VSB off the table's grid is read at the grid's nearest end, so
# that the solver can go on, and the row keeps the voltage under outside.
# The point is then refused, never judged from that row.
proc ravgm::size::At {kit point size known value vds vsb} {
    set table [Table $kit [dict get $size device] [dict get $point corner]]
    set axes [dict get $ravgm::gmid::tables($table) axes]
    set finger [dict get [ravgm::kit::load $kit] finger_width]
    set width [expr {[dict get $size nf] * $finger}]
    set l [dict get $size l]

    set outside {}
    set used {}
    foreach {axis voltage} [list vds $vds vsb $vsb] {
        set low [lindex [dict get $axes $axis] 0]
        set high [lindex [dict get $axes $axis] end]
        dict set used $axis [expr {min(max($voltage, $low), $high)}]
        if {$voltage < $low - 1e-9 || $voltage > $high + 1e-9} {
            lappend outside [format "%s of %.3f V lies outside the table's %g to %g V" \
                [string toupper $axis] $voltage $low $high]
        }
    }

    if {$known eq "id"} {
        set density [expr {$value / $width * 1e6}]
        set row [ravgm::lookup $table all l $l id_w $density {*}$used]
        set id $value
    } else {
        set row [ravgm::lookup $table all l $l vgs $value {*}$used]
        set id [expr {[dict get $row id_w] * $width * 1e-6}]
    }
    return [dict merge $row [dict create id $id vds $vds vsb $vsb width $width l $l \
        device [dict get $size device] nf [dict get $size nf] outside $outside]]
}

# Look up a diode, whose VDS is its own VGS
proc ravgm::size::Diode {kit point size id} {
    set vds 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set row [At $kit $point $size id $id $vds 0]
        set vds [dict get $row vgs]
    }
    return [dict set row vds $vds]
}

# Find the DC operating point of a sizing at one point
# The follower holds inp and out at vdd/2. n3 sits at n2 less the small
# difference that the feedback pair needs to balance the output mirrors, and
# stage 2 then carries whatever M7 and Ms take at that n2. Every device that
# lies off its table's grid is listed under outside.
proc ravgm::size::operate {kit point sizes spec} {
    set vdd [dict get $point vdd]
    foreach device [dict keys $sizes] {
        dict set sizes $device name $device
    }
    set bias [Bias $kit $point $sizes [dict get $spec fixed ibias]]
    set first [First $kit $point $sizes $bias]

    # Settle n2 and n3 with the feedback pair's offset
    set level [Level $kit $point $sizes $bias]
    set n2 $level
    set n3 $level
    for {set round 0} {$round < 2} {incr round} {
        set rest [Rest $kit $point $sizes $bias $first $n2 $n3]
        set skew [dict get $rest skew]
        set n2 [expr {$level + $skew / (1 + [dict get $rest a3])}]
        set n3 [expr {$n2 - $skew}]
    }
    set devices [dict merge [dict get $bias devices] [dict get $first devices] [dict get $rest devices]]
    set nodes [dict merge [dict get $bias nodes] [dict get $first nodes] [dict get $rest nodes] \
        [dict create n2 $n2 n3 $n3 vdd $vdd out [expr {$vdd / 2.0}]]]

    # Systematic offset of stage 1
    # M4 sources more than M3 by its VDS, and M2 sinks more than M1 by its own.
    set m1 [dict get $devices m1]
    set m2 [dict get $devices m2]
    set half [expr {[dict get $devices m5 id] / 2}]
    set gm1 [expr {[dict get $m1 gm_id] * $half}]
    set gds2 [expr {[dict get $m2 gm_id] * $half / [dict get $m2 gm_gds]}]
    set systematic [expr {(([dict get $devices m4 id] - $half) - $gds2 * ([dict get $m2 vds] - [dict get $m1 vds])) / $gm1}]

    set supply [dict get $spec fixed ibias]
    foreach device {mb3 m5 m6 m10 mf5 mo3 mo4} {
        set supply [expr {$supply + [dict get $devices $device id]}]
    }
    set outside {}
    dict for {device row} $devices {
        foreach text [dict get $row outside] {
            lappend outside "$device $text"
        }
    }
    return [dict create point $point nodes $nodes devices $devices supply $supply systematic $systematic \
        outside $outside]
}

# Bias the PMOS unit from the NMOS diode
proc ravgm::size::Bias {kit point sizes ibias} {
    set vdd [dict get $point vdd]
    set mb1 [Diode $kit $point [dict get $sizes mb1] $ibias]
    set vib [dict get $mb1 vgs]
    set vsgb 0.8
    for {set pass 0} {$pass < 3} {incr pass} {
        set mb2 [At $kit $point [dict get $sizes mb2] vgs $vib [expr {$vdd - $vsgb}] 0]
        set mb3 [Diode $kit $point [dict get $sizes mb3] [dict get $mb2 id]]
        set vsgb [dict get $mb3 vgs]
    }
    return [dict create vib $vib vsgb $vsgb devices [dict create mb1 $mb1 mb2 $mb2 mb3 $mb3] \
        nodes [dict create ibias $vib pbias [expr {$vdd - $vsgb}]]]
}

# Settle stage 1 with its inputs at vdd/2
proc ravgm::size::First {kit point sizes bias} {
    set vdd [dict get $point vdd]
    set vcm [expr {$vdd / 2.0}]
    set vib [dict get $bias vib]
    set tail [expr {$vcm - 0.6}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set m5 [At $kit $point [dict get $sizes m5] vgs $vib [expr {max($tail, 0.0)}] 0]
        set half [expr {[dict get $m5 id] / 2}]
        set m1 [At $kit $point [dict get $sizes m1] id $half [expr {$vdd - 0.8 - $tail}] [expr {max($tail, 0.0)}]]
        set tail [expr {$vcm - [dict get $m1 vgs]}]
    }
    set m3 [Diode $kit $point [dict get $sizes m3] $half]
    set d1 [expr {$vdd - [dict get $m3 vgs]}]
    return [dict create tail $tail half $half d1 $d1 devices [dict create m5 $m5 m1 $m1 m3 $m3] \
        nodes [dict create tail $tail d1 $d1]]
}

# Find the level of n2 and n3
# At n2 = n3 = v, M10 feeds M8 and M9 at equal gate voltages.
proc ravgm::size::Level {kit point sizes bias} {
    set vdd [dict get $point vdd]
    set vsgb [dict get $bias vsgb]
    set low 0.02
    set high [expr {$vdd - 0.02}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set v [expr {($low + $high) / 2}]
        set sum [expr {[dict get [At $kit $point [dict get $sizes m8] vgs $v $v 0] id] \
            + [dict get [At $kit $point [dict get $sizes m9] vgs $v $v 0] id]}]
        set source [dict get [At $kit $point [dict get $sizes m10] vgs $vsgb [expr {$vdd - $v}] 0] id]
        if {$sum > $source} {
            set high $v
        } else {
            set low $v
        }
    }
    return $v
}

# Settle stages 2 and 3, the feedback stage and the output at n2 and n3
# Returns the devices, the nodes, A3 and the skew of n2 over n3 that the
# feedback pair needs.
proc ravgm::size::Rest {kit point sizes bias first n2 n3} {
    set vdd [dict get $point vdd]
    set vib [dict get $bias vib]
    set vsgb [dict get $bias vsgb]
    set tail [dict get $first tail]
    set half [dict get $first half]
    set m8 [At $kit $point [dict get $sizes m8] vgs $n2 $n3 0]
    set m9 [At $kit $point [dict get $sizes m9] vgs $n3 $n3 0]
    set m10 [At $kit $point [dict get $sizes m10] vgs $vsgb [expr {$vdd - $n3}] 0]

    # Stage 2 and the rest of stage 1
    set m7 [At $kit $point [dict get $sizes m7] vgs $n2 $n2 0]
    set ms [At $kit $point [dict get $sizes ms] vgs $vib $n2 0]
    set i6 [expr {[dict get $m7 id] + [dict get $ms id]}]
    set m6 [At $kit $point [dict get $sizes m6] id $i6 [expr {$vdd - $n2}] 0]
    set n1 [expr {$vdd - [dict get $m6 vgs]}]
    set m4 [At $kit $point [dict get $sizes m4] vgs [dict get $first devices m3 vgs] [expr {$vdd - $n1}] 0]
    set m2 [At $kit $point [dict get $sizes m2] id $half [expr {$n1 - $tail}] [expr {max($tail, 0.0)}]]
    set m1 [At $kit $point [dict get $sizes m1] id $half [expr {[dict get $first d1] - $tail}] [expr {max($tail, 0.0)}]]

    set output [Output $kit $point $sizes $vsgb $n2]
    dict with output {}
    set gmf [expr {([dict get $mf1 gm_id] * $if1 + [dict get $mf2 gm_id] * $if2) / 2}]
    set skew [expr {-($if1 - $if2) / $gmf}]
    set a3 [expr {[dict get $m8 gm_id] * [dict get $m8 id] / ([dict get $m9 gm_id] * [dict get $m9 id])}]
    return [dict create skew $skew a3 $a3 \
        devices [dict create m1 $m1 m2 $m2 m4 $m4 m6 $m6 m7 $m7 ms $ms m8 $m8 m9 $m9 m10 $m10 \
            mf5 $mf5 mf1 $mf1 mf2 $mf2 mf3 $mf3 mf4 $mf4 mo1 $mo1 mo2 $mo2 mo3 $mo3 mo4 $mo4] \
        nodes [dict create n1 $n1 n2 $n2 n3 $n3 ftail $ftail fa $fa fb $fb fc $fc]]
}

# Settle the feedback stage and the output mirrors
# The pair splits the tail so that Mo2 sinks what Mo4 sources.
proc ravgm::size::Output {kit point sizes vsgb n2} {
    set vdd [dict get $point vdd]
    set vcm [expr {$vdd / 2.0}]
    set ftail [expr {$n2 + 0.6}]
    set share 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set mf5 [At $kit $point [dict get $sizes mf5] vgs $vsgb [expr {$vdd - $ftail}] 0]
        set imf5 [dict get $mf5 id]
        set if1 [expr {$imf5 * $share}]
        set if2 [expr {$imf5 - $if1}]
        set mf3 [Diode $kit $point [dict get $sizes mf3] $if1]
        set mf4 [Diode $kit $point [dict get $sizes mf4] $if2]
        set fa [dict get $mf3 vgs]
        set fb [dict get $mf4 vgs]
        set mf1 [At $kit $point [dict get $sizes mf1] id $if1 [expr {$ftail - $fa}] [expr {$vdd - $ftail}]]
        set mf2 [At $kit $point [dict get $sizes mf2] id $if2 [expr {$ftail - $fb}] [expr {$vdd - $ftail}]]
        set ftail [expr {$n2 + [dict get $mf1 vgs]}]
        set mo2 [At $kit $point [dict get $sizes mo2] vgs $fa $vcm 0]
        set fc [expr {$vdd - 0.7}]
        for {set step 0} {$step < 3} {incr step} {
            set mo1 [At $kit $point [dict get $sizes mo1] vgs $fb $fc 0]
            set mo3 [Diode $kit $point [dict get $sizes mo3] [dict get $mo1 id]]
            set fc [expr {$vdd - [dict get $mo3 vgs]}]
        }
        set mo4 [At $kit $point [dict get $sizes mo4] vgs [dict get $mo3 vgs] [expr {$vdd - $vcm}] 0]
        set sink [expr {[dict get $mo2 id] / $if1}]
        set source [expr {[dict get $mo4 id] / $if2}]
        set share [expr {$source / ($sink + $source)}]
    }
    return [dict create mf5 $mf5 mf1 $mf1 mf2 $mf2 mf3 $mf3 mf4 $mf4 mo1 $mo1 mo2 $mo2 mo3 $mo3 mo4 $mo4 \
        if1 $if1 if2 $if2 ftail $ftail fa $fa fb $fb fc $fc]
}

# Build the nodal model's values of an operating point
# Capacitances come from the tables at each device's own bias, the
# transcapacitances dg, ds, sg, sd and ss among them, as ravgm opmodel reads
# them from an operating point.
proc ravgm::size::values {kit op cc cl plan} {
    set devices {}
    dict for {device row} [dict get $op devices] {
        set id [dict get $row id]
        set gm [expr {[dict get $row gm_id] * $id}]
        set scale [expr {1e-15 * [dict get $row width]}]
        set cgg [expr {[dict get $row cgg_w] * $scale}]
        set cgs [expr {[dict get $row cgs_w] * $scale}]
        set cgd [expr {[dict get $row cgd_w] * $scale}]
        set transcap [dict map {key column} {dg cdg_w ds cds_w sg csg_w sd csd_w ss css_w} {
            expr {[dict get $row $column] * $scale}
        }]
        dict set devices $device [dict create model [dict get $row device] id $id gm $gm \
            gds [expr {$gm / [dict get $row gm_gds]}] gmbs [expr {[dict get $row gmbs_id] * $id}] \
            cgs $cgs cgd $cgd cgb [expr {max(0.0, $cgg - $cgs - $cgd)}] \
            cdb [expr {max(0.0, [dict get $row cdd_w] * $scale - $cgd)}] \
            csb [expr {max(0.0, [dict get $row csb_w] * $scale)}] \
            transcap $transcap]
    }
    return [dict create kit $kit corner [dict get $op point name] cc $cc cl $cl devices $devices \
        wiring [dict get $plan wiring] coupling [dict get $plan coupling]]
}

# Work out the capacitance and own pole of each node inside the local loop
# The capacitance sums the two-terminal capacitances on the node, as the
# robustness cases scale it, and leaves the transcapacitances out. The
# conductance is the node's own entry of the nodal model's conductance
# matrix, the diode's gm and the gds of every device on the node. The pole
# is in Hz.
proc ravgm::size::nodes {model {names {n2 n3 fa fb fc}}} {
    set elements [ravgm::nodal::ota $model]
    set found {}
    foreach node $names {
        set capacitance 0.0
        set conductance 0.0
        foreach element $elements {
            lassign $element kind a b
            if {$kind in {c g} && $a ne $b && $node in [list $a $b]} {
                set value [lindex $element 3]
                if {$kind eq "c"} {
                    set capacitance [expr {$capacitance + $value}]
                } else {
                    set conductance [expr {$conductance + $value}]
                }
            } elseif {$kind eq "gm"} {
                lassign $element - into from plus minus value
                foreach {end control sign} [list $into $plus 1 $into $minus -1 $from $plus -1 $from $minus 1] {
                    if {$end eq $node && $control eq $node} {
                        set conductance [expr {$conductance + $sign * $value}]
                    }
                }
            }
        }
        if {$capacitance <= 0} {
            error "node $node has no capacitance in the model"
        }
        dict set found $node [dict create capacitance $capacitance conductance $conductance \
            pole [expr {$conductance / $capacitance / (2 * acos(-1))}]]
    }
    return $found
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

# Pick the device with the least headroom to spare
# spare is what headroom returns. The entry of that device is returned with
# its name under device, the first of equal ones.
proc ravgm::size::Least {spare} {
    set least ""
    dict for {device entry} $spare {
        if {$least eq "" || [dict get $entry spare] < [dict get $least spare]} {
            set least [dict replace $entry device $device]
        }
    }
    return $least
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
