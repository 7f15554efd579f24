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
    Numbers $data
    return $data
}

# Check every limit and value of a spec as a number
# A limit that is not a number would be compared as a string, so the reader
# stops on it with the file, the row and the value.
proc ravgm::size::Numbers {data} {
    set path [dict get $data path]
    dict for {name row} [dict get $data row] {
        if {[catch {dict size $row}]} {
            error "spec file $path: row $name is not a list of names and values"
        }
        set bounds {}
        foreach key {min max} {
            if {[dict exists $row $key]} {
                lappend bounds $key
            }
        }
        if {![llength $bounds]} {
            error "spec file $path: row $name has no min or max"
        }
        foreach key $bounds {
            Number $path "row $name $key" [dict get $row $key]
        }
    }
    foreach name {ibias load} {
        Number $path "fixed $name" [dict get $data fixed $name] positive
    }
    foreach value [dict get $data fixed loads] {
        Number $path "fixed loads" $value positive
    }
    if {[catch {dict size [dict get $data fixed supply]}]} {
        error "spec file $path: fixed supply is not a list of kits and ranges"
    }
    dict for {kit range} [dict get $data fixed supply] {
        if {[llength $range] != 2} {
            error "spec file $path: fixed supply of $kit is '$range', not a low and a high supply"
        }
        foreach value $range {
            Number $path "fixed supply of $kit" $value positive
        }
    }
    dict for {name value} [dict get $data rule] {
        foreach item $value {
            Number $path "rule $name" $item
        }
    }
    if {[llength [dict get $data rule stage_gain]] != 2} {
        error "spec file $path: rule stage_gain is '[dict get $data rule stage_gain]', not a lowest and a highest gain"
    }
    dict for {name value} [dict get $data search] {
        foreach item $value {
            Number $path "search $name" $item
        }
    }
}

proc ravgm::size::Number {path where value {sign any}} {
    if {![ravgm::gmid::Number $value]} {
        error "spec file $path: $where is '$value', not a number"
    }
    if {$sign eq "positive" && $value <= 0} {
        error "spec file $path: $where is $value, not above zero"
    }
}

# Read the device plan of a kit from the spec
proc ravgm::size::Plan {spec kit} {
    variable plan
    if {![dict exists $spec kit $kit]} {
        error "spec file [dict get $spec path] has no devices for kit $kit"
    }
    set entry [dict get $spec kit $kit]
    set path [dict get $spec path]
    foreach role $plan {
        if {![dict exists $entry $role]} {
            error "spec file $path: kit $kit has no '$role'"
        }
        set values [dict get $entry $role]
        if {$role eq "wiring"} {
            set numbers [dict values $values]
        } elseif {$role eq "coupling"} {
            set numbers [lmap {a b value} $values {set value}]
        } else {
            set numbers [concat {*}[lmap key {l lengths gm_id fingers} {
                expr {[dict exists $values $key] ? [dict get $values $key] : [list]}
            }]]
        }
        foreach value $numbers {
            Number $path "kit $kit $role" $value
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
    return [Judge cc_window "ff_cold_high and ss_hot_low" dc $overlap min $need $figure [format "%g percent" [expr {100 * $need}]]]
}

# Place Cc in its window
# Cc goes to the top of the window, where the phase margin has the most room
# and GBW keeps its margin, or to the end that exists. It is rounded to whole
# femtofarads towards the inside of the window, so that rounding never
# carries it past an edge.
proc ravgm::size::place {window most} {
    set least [dict get $window least]
    set greatest [dict get $window greatest]
    if {$greatest ne "" && ($least eq "" || $greatest >= $least)} {
        set cc [Round $greatest down]
        if {$least ne "" && $cc < $least} {
            set cc $greatest
        }
        return $cc
    }
    if {$least ne ""} {
        return [Round $least up]
    }
    return [Round $most down]
}

# Round a capacitance to whole femtofarads, down or up
# A value within a millionth of a femtofarad of the grid is taken as on it.
proc ravgm::size::Round {cc sense} {
    set count [expr {$cc * 1e15}]
    set near [expr {round($count)}]
    if {abs($count - $near) < 1e-6} {
        return [expr {$near / 1e15}]
    }
    set whole [expr {$sense eq "up" ? ceil($count) : floor($count)}]
    return [expr {$whole / 1e15}]
}

# Make a verdict
# It passes where the value meets the bound in its sense (min, max or
# equal). A verdict with no value fails, unless empty says that a missing
# figure passes, as a loop with no complex closed-loop pair passes the
# damping rule.
proc ravgm::size::Judge {rule point kind value sense bound figure limit {load ""} {empty fail}} {
    if {$value eq ""} {
        set ok [expr {$empty eq "pass"}]
    } else {
        switch -- $sense {
            min { set ok [expr {double($value) >= double($bound)}] }
            max { set ok [expr {double($value) <= double($bound)}] }
            equal { set ok [expr {double($value) == double($bound)}] }
            default { error "rule $rule has the sense '$sense', not min, max or equal" }
        }
    }
    return [dict create rule $rule point $point load $load kind $kind verdict [expr {$ok ? "pass" : "fail"}] \
        value $value sense $sense bound $bound figure $figure limit $limit]
}

# Work out how far a verdict falls short of its bound
# The distance is a share of the bound, or of one where the bound is zero. A
# failing verdict with no figure counts as 10.
proc ravgm::size::Shortfall {verdict} {
    if {[dict get $verdict verdict] eq "pass"} {
        return 0.0
    }
    set value [dict get $verdict value]
    if {$value eq ""} {
        return 10.0
    }
    set value [expr {double($value)}]
    set bound [expr {double([dict get $verdict bound])}]
    set scale [expr {$bound == 0 ? 1.0 : abs($bound)}]
    switch -- [dict get $verdict sense] {
        min { return [expr {($bound - $value) / $scale}] }
        max { return [expr {($value - $bound) / $scale}] }
        default { return [expr {abs($value - $bound) / $scale}] }
    }
}

# Add up the shortfalls of the verdicts of some kinds
proc ravgm::size::Shortfalls {verdicts kinds} {
    set total 0.0
    foreach verdict $verdicts {
        if {[dict get $verdict kind] in $kinds} {
            set total [expr {$total + [Shortfall $verdict]}]
        }
    }
    return $total
}

# List the failing verdicts of some kinds
# The kinds are spec (a binding row of the specification), dc (the DC rules
# and the window of Cc), stability (the nodal model's rules) and stretch.
proc ravgm::size::Failing {verdicts {kinds {spec dc stability stretch}}} {
    return [lmap verdict $verdicts {
        if {[dict get $verdict verdict] eq "pass" || [dict get $verdict kind] ni $kinds} continue
        set verdict
    }]
}

# Tell whether a sizing may be written
# It must meet every binding row of the specification and every DC rule.
# A stability or stretch rule that fails is written with its verdict.
proc ravgm::size::Writable {verdicts} {
    return [expr {![llength [Failing $verdicts {spec dc}]]}]
}

# Check a sizing at every point
# The result holds every verdict, the operating points, the window of Cc and
# the figures at each sign-off corner. Cc is placed in its window unless it
# is given. A quick check stops after a stage in which a binding row or a DC
# rule fails, and otherwise runs every point, so that every candidate that
# may be written is ranked on all its verdicts.
proc ravgm::size::check {kit spec sizes points {cc ""} {folder ""} {quick 0}} {
    set plan [Plan $spec $kit]
    set load [dict get $spec fixed load]
    set result [dict create sizes $sizes verdicts {} ops {} figures {} stage none]
    lassign [Operate $kit $spec $sizes $points] ops verdicts
    dict set result ops $ops

    # DC rules
    set gains {}
    set corner [dict get $spec row dc_gain corner]
    if {[dict exists $ops $corner]} {
        set gains [gains [values $kit [dict get $ops $corner] 1e-12 $load $plan]]
    }
    set offset {}
    if {[dict exists $ops tt]} {
        set offset [offset $kit [dict get $ops tt] $folder]
        dict set result offset $offset
    }
    lappend verdicts {*}[dc $kit $spec $ops $gains $offset]
    dict set result stage dc
    set stop [expr {$quick && ![Writable $verdicts]}]
    if {$stop || ![dict exists $ops ff_cold_high] || ![dict exists $ops ss_hot_low]} {
        return [dict set result verdicts $verdicts]
    }

    # Window of Cc
    set fast [dict get $ops ff_cold_high]
    set slow [dict get $ops ss_hot_low]
    set window [window $spec \
        [list [values $kit $fast 1e-12 $load $plan] [dict get $fast point cap]] \
        [list [values $kit $slow 1e-12 $load $plan] [dict get $slow point cap]]]
    dict set result window $window
    lappend verdicts [overlap $window [dict get $spec rule window]]
    dict set result stage window
    if {$quick && ![Writable $verdicts]} {
        return [dict set result verdicts $verdicts]
    }
    if {$cc eq ""} {
        set cc [place $window [dict get $spec row cc max]]
    }
    dict set result cc $cc

    # Stability and the spec's rows at every sign-off corner
    set figures {}
    foreach point $points {
        set name [dict get $point name]
        if {![dict get $point signoff] || ![dict exists $ops $name]} continue
        lassign [Corner $kit $spec [dict get $ops $name] $cc $plan] figure found
        dict set figures $name $figure
        lappend verdicts {*}$found
        if {$quick && ![Writable $found]} break
    }
    dict set result figures $figures
    dict set result stage stability
    return [dict set result verdicts $verdicts]
}

# Solve the operating point at every point
# A point with no DC solution, or with a device off its table's grid, gets a
# failing verdict and no operating point, so nothing else is judged there.
proc ravgm::size::Operate {kit spec sizes points} {
    set margin [expr {1e3 * [dict get $spec rule headroom]}]
    set ops {}
    set verdicts {}
    foreach point $points {
        set name [dict get $point name]
        if {[catch {operate $kit $point $sizes $spec} op]} {
            lappend verdicts [Judge operating_point $name dc "" min 0 $op "a DC solution"]
            continue
        }
        if {[llength [dict get $op outside]]} {
            lappend verdicts [Judge headroom $name dc "" min 0 "off the tables, so not judged: [join [dict get $op outside] {, }]" \
                "VDSsat + [format %g $margin] mV"]
            continue
        }
        dict set ops $name $op
    }
    return [list $ops $verdicts]
}

# The loads of a spec
# The robustness cases run at the spec's load and at the least load of its
# range, and the load-range rows at both ends of the range.
proc ravgm::size::Loads {spec} {
    set load [format %g [dict get $spec fixed load]]
    set range [lsort -real [lmap value [dict get $spec fixed loads] {format %g $value}]]
    set least [format %g [tcl::mathfunc::min $load {*}$range]]
    return [dict create load $load range [list [lindex $range 0] [lindex $range end]] \
        robust [lsort -unique -real -decreasing [list $load $least]]]
}

# Judge the nodal model at one sign-off corner
# Returns the corner's figures and its verdicts: the spec's rows at the
# spec's load, the nodal model's rules, the robustness cases at each of their
# loads and the stretch rows.
proc ravgm::size::Corner {kit spec op cc plan} {
    set name [dict get $op point name]
    set loads [Loads $spec]
    set drawn [expr {$cc * [dict get $op point cap]}]
    set model [values $kit $op $drawn [dict get $loads load] $plan]
    set nominal [ravgm::nodal::analyse $model]
    set gains [gains $model]
    set range {}
    foreach load [dict get $loads range] {
        dict set range $load [ravgm::nodal::analyse [dict replace $model cl $load]]
    }
    set robust {}
    foreach load [dict get $loads robust] {
        dict set robust $load [ravgm::nodal::robustness $model $load]
    }

    set verdicts [Rows $spec $name $nominal $drawn]
    lassign [Rules $spec $name $nominal $robust] worst found
    lappend verdicts {*}$found {*}[Stretch $spec $name $gains $range]
    set figure [dict create nominal $nominal gains $gains range $range robust $worst cc $drawn \
        supply [dict get $op supply]]
    return [list $figure $verdicts]
}

# Judge the spec's rows at a corner
proc ravgm::size::Rows {spec name nominal drawn} {
    set verdicts {}
    set gbw [dict get $nominal gbw_mhz]
    set limit [dict get $spec row gbw min]
    lappend verdicts [Judge gbw $name spec [expr {$gbw eq "" ? "" : $gbw * 1e6}] min $limit \
        [Show $gbw "%.2f MHz"] [format "%g MHz" [expr {$limit / 1e6}]]]
    foreach {row key unit} {phase_margin pm_deg deg gain_margin gm_db dB} {
        set value [dict get $nominal $key]
        set limit [dict get $spec row $row min]
        lappend verdicts [Judge $row $name spec $value min $limit [Show $value "%.1f $unit"] "$limit $unit"]
    }
    set limit [dict get $spec row cc max]
    lappend verdicts [Judge cc $name spec $drawn max $limit [Si $drawn F 4] [Si $limit F]]
    return $verdicts
}

# Judge the nodal model's rules at a corner
# The robustness rules take the worst of the 17 cases at each load, and the
# phase and gain margins take the limits of the spec's rows. Returns the
# worst case of each figure at each load and the verdicts.
proc ravgm::size::Rules {spec name nominal robust} {
    set verdicts {}
    set count [dict get $nominal crossings]
    lappend verdicts [Judge crossings $name stability $count equal 1 $count 1]
    set routh [dict get $nominal routh]
    set changes [expr {[dict get $routh verdict] eq "undecided" ? "" : [dict get $routh changes]}]
    set text [expr {$changes eq "" ? "a zero in row [dict get $routh zero_row] of the first column, undecided" \
        : "$changes sign changes"}]
    lappend verdicts [Judge routh $name stability $changes max 0 $text "no sign change"]
    set count [llength [dict get $nominal rhp_poles]]
    lappend verdicts [Judge local_loop $name stability $count max 0 "$count open-loop poles in the right half plane" none]

    set limits [dict create pm_deg [list [dict get $spec row phase_margin min] min " deg"] \
        gm_db [list [dict get $spec row gain_margin min] min " dB"] crossings {1 equal ""} damping {0.4 min ""}]
    set worst {}
    dict for {load cases} $robust {
        dict for {key rule} {pm_deg robust_pm gm_db robust_gm crossings robust_crossings damping robust_damping} {
            lassign [ravgm::nodal::worst $cases $key] case value
            lassign [dict get $limits $key] bound sense unit
            dict set worst $load $key [list $case $value]
            set text [expr {$value eq "" ? "none" : [format "%.3g%s" $value $unit]}]
            lappend verdicts [Judge $rule $name stability $value $sense $bound "$text in case $case" "$bound$unit" \
                $load [expr {$key eq "damping" ? "pass" : "fail"}]]
        }
    }
    return [list $worst $verdicts]
}

# Judge the stretch rows at a corner
# The load-range rows take the lesser figure of the range's two ends.
proc ravgm::size::Stretch {spec name gains range} {
    set verdicts {}
    foreach edge {slew_rise slew_fall} {
        set value [dict get $gains $edge]
        set limit [dict get $spec row $edge min]
        set shown [Show [expr {$value eq "" ? "" : $value / 1e6}] "%.2f V/us"]
        lappend verdicts [Judge $edge $name stretch $value min $limit $shown \
            [format "%g V/us" [expr {$limit / 1e6}]]]
    }
    foreach {row key unit} {pm_load_range pm_deg deg gm_load_range gm_db dB} {
        set limit [dict get $spec row $row min]
        set values [lmap load [dict keys $range] {dict get $range $load $key}]
        set least [expr {"" in $values ? "" : [tcl::mathfunc::min {*}$values]}]
        set text [join [lmap load [dict keys $range] value $values {
            format "%s at %s" [Show $value "%.1f $unit"] [Si $load F]
        }] {, }]
        lappend verdicts [Judge $row $name stretch $least min $limit $text "$limit $unit"]
    }
    return $verdicts
}

# Judge the DC rules of a sizing
# ops holds the operating point of every point that has one, gains the stage
# gains at the dc_gain row's corner and offset the prediction at tt; either
# is empty where its point has no operating point. Each rule that is held at
# several points gets a verdict at each.
proc ravgm::size::dc {kit spec ops gains offset} {
    set margin [dict get $spec rule headroom]
    set verdicts {}

    # Headroom of the device with the least to spare at each point
    dict for {name op} $ops {
        lappend verdicts [Spare headroom $name [Least [headroom $op $margin]] $margin ""]
    }

    # Two limits on n2
    foreach {rule device process temp} {n2_low ms ff 125 n2_high mf5 ss -40} {
        set found 0
        dict for {name op} $ops {
            set point [dict get $op point]
            if {[dict get $point process] ne $process || [dict get $point temp] != $temp} continue
            if {$rule eq "n2_high" && [dict get $point vdd] != [lindex [dict get $spec fixed supply $kit] 0]} continue
            set spare [dict replace [dict get [headroom $op $margin] $device] device $device]
            lappend verdicts [Spare $rule $name $spare $margin [format "n2 at %.0f mV: " [expr {1e3 * [dict get $op nodes n2]}]]]
            set found 1
        }
        if {!$found} {
            lappend verdicts [Judge $rule "$process, $temp C" dc "" min 0 "no operating point at $process, $temp C" \
                "VDSsat + [format %g [expr {1e3 * $margin}]] mV"]
        }
    }

    # Supply current at every point
    set limit [dict get $spec row supply_current max]
    dict for {name op} $ops {
        set supply [dict get $op supply]
        lappend verdicts [Judge supply_current $name spec $supply max $limit [format "%.1f uA" [expr {1e6 * $supply}]] \
            [format "%.0f uA" [expr {1e6 * $limit}]]]
    }

    # DC gain at its corner
    set corner [dict get $spec row dc_gain corner]
    set limit [dict get $spec row dc_gain min]
    if {![dict size $gains]} {
        lappend verdicts [Judge dc_gain $corner spec "" min $limit "no operating point at $corner" "$limit dB"]
    } else {
        lappend verdicts [Judge dc_gain $corner spec [dict get $gains a0_db] min $limit [Gain $gains $limit] "$limit dB"]
    }

    # Offset at the typical corner
    set limit [dict get $spec row offset_3sigma max]
    set text [format "%g mV" [expr {1e3 * $limit}]]
    if {![dict size $offset]} {
        lappend verdicts [Judge offset_3sigma tt spec "" max $limit "no operating point at tt" $text]
    } else {
        lappend verdicts [Judge offset_3sigma tt spec [dict get $offset three_sigma] max $limit \
            [format "%.2f mV (mean %.2f mV, sigma %.3f mV)" [expr {1e3 * [dict get $offset three_sigma]}] \
                [expr {1e3 * [dict get $offset mean]}] [expr {1e3 * [dict get $offset sigma]}]] $text]
    }
    return $verdicts
}

# Judge the headroom of one device
# The value is its VDS and the bound its VDSsat plus the margin.
proc ravgm::size::Spare {rule point spare margin prefix} {
    set device [dict get $spare device]
    set value [dict get $spare spare]
    set text [expr {$value >= 0 ? "keeps %.0f mV over" : "is %.0f mV short of"}]
    set figure [format "%s%s $text VDSsat + %.0f mV" $prefix $device [expr {1e3 * abs($value)}] [expr {1e3 * $margin}]]
    return [Judge $rule $point dc [dict get $spare vds] min [expr {[dict get $spare vdsat] + $margin}] $figure \
        "VDSsat + [format %g [expr {1e3 * $margin}]] mV"]
}

# Describe the DC gain and, where it falls short, where the conductance comes from
proc ravgm::size::Gain {gains limit} {
    set a0 [dict get $gains a0_db]
    set figure [format "%.1f dB (A1 %.1f dB, A2 (1 + A3) %.1f dB, Af %.1f dB)" $a0 \
        [expr {20 * log10([dict get $gains a1])}] [expr {20 * log10([dict get $gains a2] * (1 + [dict get $gains a3]))}] \
        [expr {20 * log10([dict get $gains af])}]]
    if {$a0 < $limit} {
        append figure [format ", short by %.1f dB; M2 gives %.0f percent of the conductance at n1 and Mo2 %.0f percent of that at out" \
            [expr {$limit - $a0}] [expr {100 * [dict get $gains share_m2]}] [expr {100 * [dict get $gains share_mo2]}]]
    }
    return $figure
}

proc ravgm::size::Show {value format} {
    if {$value eq ""} {
        return none
    }
    return [format $format $value]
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

# Search the choices and keep the closest candidate
# Every candidate is checked quickly and ranked by Key, and the best is
# checked in full for the report.
proc ravgm::size::search {kit spec points {folder ""}} {
    set plan [Plan $spec $kit]
    lassign [dict get $spec rule stage_gain] lowest highest
    set start [clock milliseconds]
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

    set best [Best $tried]
    set sizes [design $kit $spec [dict get $best choice]]
    dict set best result [check $kit $spec $sizes $points "" $folder]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict create best $best tried $tried seconds $seconds]
}

# Check one candidate quickly and rank it
proc ravgm::size::Try {kit spec choice points folder} {
    set sizes [design $kit $spec $choice]
    set result [check $kit $spec $sizes $points "" $folder 1]
    set supplies [lmap {name op} [dict get $result ops] {dict get $op supply}]
    set supply [expr {[llength $supplies] ? [tcl::mathfunc::max {*}$supplies] : Inf}]
    set key [Key $result]
    set rules [lsort -unique [lmap verdict [Failing [dict get $result verdicts] {spec dc stability}] {dict get $verdict rule}]]
    puts [format "size %s: %s: %s" $kit [join [lmap name {tail stage3 fb_tail pair_gm_id out_l gain_target} {
        set _ "$name [dict get $choice $name]"}] {, }] \
        [expr {[llength $rules] ? [format "fails %s, shortfall %.3g" [join $rules {, }] [lindex $key 2]] : "meets every rule"}]]
    flush stdout
    return [dict create choice $choice result $result supply $supply key $key]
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

# Stop on a verdict of a sizing file that cannot be compared
proc ravgm::size::Garbled {path verdict} {
    if {[catch {dict size $verdict}]} {
        error "sizing file $path: the verdict '$verdict' is not a list of names and values"
    }
    foreach key {rule point load kind verdict value sense bound} {
        if {![dict exists $verdict $key]} {
            error "sizing file $path: a verdict has no $key: $verdict"
        }
    }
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
# compare.
proc ravgm::size::sizing {kit spec result command} {
    set verdicts [dict get $result verdicts]
    set lines [list "# Sizing of the OTA on $kit" \
        "# Generated by ravgm size, do not edit. Remake it with the command below." \
        "# command: $command" "kit $kit" "spec [dict get $spec path]" \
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
        {*}[Offset $result] {*}[Points $spec $result]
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
proc ravgm::size::Candidates {spec kit search} {
    set tried [dict get $search tried]
    set stages {}
    set listed {}
    foreach entry $tried {
        set stage [dict get $entry result stage]
        if {$stage eq "stability"} {
            lappend listed $entry
        } else {
            dict incr stages $stage
        }
    }
    set names {dc DC window window none "operating point"}
    set counts [join [lmap {stage count} $stages {format "%d stopped at the %s stage" $count [dict get $names $stage]}] " and "]
    set text [format "The search checked %d candidates in %.0f s." [llength $tried] [dict get $search seconds]]
    if {![llength $listed]} {
        append text " None reached the stability stage, and $counts."
        return [list "## Candidates" "" $text ""]
    }
    append text [format " %d reached the stability stage and are listed below in the order of their rank, first those that may be written, then by the shortfall summed over every rule and point." [llength $listed]]
    if {$counts ne ""} {
        append text " Of the rest, $counts."
    }
    set lines [list "## Candidates" "" $text "" \
        "Each finger of Mf5 carries [Si [expr {[dict get $spec fixed ibias] / [dict get $spec kit $kit bias_p fingers]}] A 3]." "" \
        "| tail | stage3 | fb_tail | pair gm/ID | L out | gain target | sink | M8/M9 | L pair | L load | worst supply (uA) | shortfall | stretch shortfall | failing rules |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach entry [lsort -command [list apply {{a b} {
        expr {[ravgm::size::Better [dict get $a key] [dict get $b key]] ? -1 : [ravgm::size::Better [dict get $b key] [dict get $a key]]}
    }}] $listed] {
        set choice [dict get $entry choice]
        set rules [lsort -unique [lmap verdict [Failing [dict get $entry result verdicts]] {dict get $verdict rule}]]
        lappend lines [format "| %d | %d | %d | %g | %g | %g | %d | %d | %g | %g | %.1f | %.3g | %.3g | %s |" [dict get $choice tail] \
            [dict get $choice stage3] [dict get $choice fb_tail] [dict get $choice pair_gm_id] [dict get $choice out_l] \
            [dict get $choice gain_target] [dict get $choice sink] [dict get $choice ratio_a3] \
            [dict get $choice pair_l] [dict get $choice load_l] [expr {1e6 * [dict get $entry supply]}] \
            [lindex [dict get $entry key] 2] [lindex [dict get $entry key] 3] \
            [expr {[llength $rules] ? [join $rules {, }] : "none"}]]
    }
    return [lappend lines ""]
}

# Load what a sizing needs
# A missing table or mismatch entry stops the sizer before it sizes.
proc ravgm::size::Setup {kit path folder} {
    ravgm::kit::load $kit
    set spec [spec $path]
    set plan [Plan $spec $kit]
    set points [points $kit $spec]
    tables $kit $spec $points $folder
    foreach role {pair load} {
        Avt $kit [dict get $plan $role device] ""
    }
    return [list $spec $points]
}

# Write the report and, where the result may be written, the sizing
# A result that misses a binding row or a DC rule writes the report alone
# and removes an older sizing file, which no longer stands.
proc ravgm::size::save {kit spec result command out {search {}}} {
    ravgm::kit::save [report $kit $spec $result $command $search] [file join $out sizing.md]
    set target [file join $out sizing.tcl]
    if {[Writable [dict get $result verdicts]]} {
        ravgm::kit::save [sizing $kit $spec $result $command] $target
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
proc ravgm::size::run {kit path {out ""} {folder ""}} {
    lassign [Setup $kit $path $folder] spec points
    if {$out eq ""} {
        set out [file join $ravgm::kit::root designs ota $kit]
    }
    set found [search $kit $spec $points $folder]
    set result [dict get $found best result]
    dict set result choice [dict get $found best choice]
    save $kit $spec $result "ravgm size --kit $kit --spec $path" $out $found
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
