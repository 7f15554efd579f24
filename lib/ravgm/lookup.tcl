# gm/ID table lookup

namespace eval ravgm::gmid {
    variable values {vgs gm_id id_w gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat vth gmbs_id csb_w
        cdg_w cds_w csg_w csd_w css_w}
    variable names {l L vds VDS vsb VSB vgs VGS gm_id gm/ID id_w ID/W}
    variable units {l um vds V vsb V vgs V gm_id 1/V id_w uA/um}

    # Powers of L that make a column nearly flat in L at a fixed gm/ID
    # ID/W goes as 1/L and fT as 1/L^2, so ID/W times L and fT times L^2 are
    # blended across lengths, which a straight line between lengths of 2 and
    # 4 um would miss by over 10 percent.
    variable scaling {id_w 1 ft 2}
    variable tables
    array set tables {}
}

# Tell whether a text is a finite number
# string is double also takes NaN and Inf, which no table or point may hold.
proc ravgm::gmid::Number {text} {
    return [regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $text]
}

# Load a table and return its handle
# The handle is the table's path. A table is read once and kept.
proc ravgm::table {kit device corner {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $ravgm::kit::root data gmid]
    }
    set data [ravgm::kit::load $kit]
    ravgm::kit::device $kit $device
    ravgm::kit::corner $kit $corner
    set path [file normalize [ravgm::sweep::path $folder $kit $device $corner]]
    if {[info exists ravgm::gmid::tables($path)]} {
        return $path
    }
    if {![file isfile $path]} {
        error "no table of $device at corner $corner: $path is missing; make it with 'ravgm sweep --kit $kit --device $device --corner $corner'"
    }
    set table [ravgm::gmid::Read $path]
    set header [dict get $table header]
    foreach {key wanted} [list kit $kit device $device corner $corner] {
        if {[dict get $header $key] ne $wanted} {
            error "$path holds $key [dict get $header $key], not $wanted"
        }
    }
    set width [dict get $header finger_width]
    set wanted [dict get $data finger_width]
    if {![ravgm::gmid::Number $width] || abs($width - $wanted) > 1e-6 * $wanted} {
        error "$path was swept at a finger width of $width um, but kit $kit draws fingers of $wanted um"
    }
    dict set table supply [dict get $data supply nominal]
    set ravgm::gmid::tables($path) $table
    return $path
}

# Read a table file into its header, axes and blocks
# A block holds the rows of one L, VDS and VSB, in order of VGS.
proc ravgm::gmid::Read {path} {
    variable values
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set columns {}
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^#\s*(\w+):\s*(.*?)\s*$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {[string index $line 0] eq "#"} continue
        if {![llength $columns]} {
            set columns [split $line \t]
            foreach name [concat {l vds vsb} $values] {
                if {$name ni $columns} {
                    error "$path has no column $name"
                }
            }
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: garbled row of [llength $fields] fields where the header has [llength $columns]"
        }
        foreach field $fields {
            if {![Number $field]} {
                error "$path line $number: garbled value '$field'"
            }
        }
        lappend points $fields
    }
    foreach key {kit device corner finger_width} {
        if {![dict exists $header $key]} {
            error "$path has no '$key' in its header"
        }
    }
    if {![llength $points]} {
        error "$path holds no rows"
    }

    # Sort the rows onto the grid
    set place {}
    foreach name $columns {
        dict set place $name [lsearch -exact $columns $name]
    }
    set axes {}
    foreach axis {l vds vsb vgs} {
        set column [dict get $place $axis]
        dict set axes $axis [lsort -real -unique [lmap point $points {lindex $point $column}]]
    }
    set blocks {}
    foreach point $points {
        set key [lmap axis {l vds vsb} {lsearch -exact -real [dict get $axes $axis] [lindex $point [dict get $place $axis]]}]
        dict lappend blocks $key [lmap name $values {lindex $point [dict get $place $name]}]
    }
    set count [llength [dict get $axes vgs]]
    set wanted [expr {[llength [dict get $axes l]] * [llength [dict get $axes vds]] * [llength [dict get $axes vsb]]}]
    if {[dict size $blocks] != $wanted} {
        error "$path is not a full grid: [dict size $blocks] of $wanted L, VDS and VSB points are present"
    }
    dict for {key rows} $blocks {
        set rows [lsort -real -index 0 $rows]
        lassign $key l vds vsb
        set where [format "L = %g um, VDS = %g V, VSB = %g V" [lindex [dict get $axes l] $l] \
            [lindex [dict get $axes vds] $vds] [lindex [dict get $axes vsb] $vsb]]
        if {[llength $rows] != $count} {
            error "$path is not a full grid: $where has [llength $rows] VGS points where the table has $count"
        }
        foreach row $rows vgs [dict get $axes vgs] {
            if {[lindex $row 0] != $vgs} {
                error "$path is not a full grid: $where lacks VGS = $vgs V"
            }
        }
        dict set blocks $key $rows
    }
    return [dict create path $path header $header axes $axes blocks $blocks]
}

# Find the two grid points around a value
# Returns the lower index, the upper index and the fraction of the way from one to the other.
proc ravgm::gmid::Bracket {axis value name} {
    variable names
    variable units
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, abs($high - $low))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error [format "%s = %g %s is outside the table's range of %g to %g %s" \
            [dict get $names $name] $value [dict get $units $name] $low $high [dict get $units $name]]
    }
    set last [expr {[llength $axis] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        if {$value <= [lindex $axis $index+1] + $slack} break
    }
    set lower [lindex $axis $index]
    if {abs($value - $lower) <= $slack || $index == $last} {
        return [list $index $index 0.0]
    }
    set upper [lindex $axis $index+1]
    if {abs($value - $upper) <= $slack} {
        return [list [expr {$index + 1}] [expr {$index + 1}] 0.0]
    }
    return [list $index [expr {$index + 1}] [expr {($value - $lower) / double($upper - $lower)}]]
}

# Blend two rows of numbers
proc ravgm::gmid::Blend {first second fraction} {
    if {$fraction == 0} {
        return $first
    }
    return [lmap a $first b $second {expr {$a + ($b - $a) * $fraction}}]
}

# Blend the rows of two lengths
proc ravgm::gmid::Across {rows lengths length fraction} {
    variable values
    variable scaling
    set powers [lmap name $values {expr {[dict exists $scaling $name] ? [dict get $scaling $name] : 0}}]
    set scaled [lmap row $rows l $lengths {
        lmap value $row power $powers {expr {$value * $l ** $power}}
    }]
    set blended [Blend {*}$scaled $fraction]
    return [lmap value $blended power $powers {expr {$value / double($length) ** $power}}]
}

# Interpolate one block at a VGS
# ID/W is blended on its logarithm, because ID grows exponentially with VGS in
# weak inversion, and a straight line between grid points overstates it by
# up to 2 percent. A lookup by VGS then agrees with one by ID/W.
proc ravgm::gmid::AtVgs {rows vgs axis} {
    lassign [Bracket $axis $vgs vgs] lower upper fraction
    set first [lindex $rows $lower]
    set second [lindex $rows $upper]
    set row [Blend $first $second $fraction]
    set a [lindex $first 2]
    set b [lindex $second 2]
    if {$fraction > 0 && $a > 0 && $b > 0} {
        lset row 2 [expr {exp(log($a) + (log($b) - log($a)) * $fraction)}]
    }
    return $row
}

# Interpolate one block at a gm/ID
# The crossing nearest strong inversion is taken, because gm/ID falls again in
# deep weak inversion and the SKY130 PMOS curves have a second hump. The
# result is the row and whether the crossing lies on the last falling branch,
# after the curve's last maximum.
proc ravgm::gmid::AtGmid {rows target where} {
    set column [lmap row $rows {lindex $row 1}]
    set last [expr {[llength $column] - 1}]
    set most [tcl::mathfunc::max {*}$column]
    set least [lindex $column end]
    if {$target > $most * (1 + 1e-9) || $target < $least * (1 - 1e-9)} {
        error [format "gm/ID = %g 1/V is outside the table's range of %g to %g 1/V at %s" $target $least $most $where]
    }
    set target [expr {min(max($target, $least), $most)}]
    set top $last
    while {$top > 0 && [lindex $column $top-1] >= [lindex $column $top]} {
        incr top -1
    }
    for {set index [expr {$last - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $column $index] >= $target && [lindex $column $index+1] <= $target} break
    }
    set upper [lindex $column $index]
    set lower [lindex $column $index+1]
    set fraction [expr {$upper == $lower ? 0.0 : ($upper - $target) / double($upper - $lower)}]
    return [list [Blend [lindex $rows $index] [lindex $rows $index+1] $fraction] [expr {$index >= $top}]]
}

# Interpolate one block at an ID/W
# Only the rising run that ends at the top of the sweep is searched, so that a
# leakage current that fell at the lowest VGS could not give a second
# crossing. The fraction is taken on the logarithm of ID/W, because a straight
# line between 25 mV points would put VGS off by several mV in weak inversion.
# The given value is that at the lookup's own length, from which the block's
# target was scaled.
proc ravgm::gmid::AtIdw {rows target given where} {
    set column [lmap row $rows {lindex $row 2}]
    set last [expr {[llength $column] - 1}]
    set bottom $last
    while {$bottom > 0 && [lindex $column $bottom-1] <= [lindex $column $bottom]} {
        incr bottom -1
    }
    set least [lindex $column $bottom]
    set most [lindex $column $last]
    if {$target > $most * (1 + 1e-9) || $target < $least * (1 - 1e-9)} {
        set text [format "ID/W = %g uA/um" $target]
        if {abs($target - $given) > 1e-9 * abs($given)} {
            append text [format " (%g uA/um scaled by L)" $given]
        }
        error [format "%s is outside the table's range of %g to %g uA/um at %s" $text $least $most $where]
    }
    set target [expr {min(max($target, $least), $most)}]

    # Bracket the target on the rising run
    for {set index [expr {min($bottom, $last - 1)}]} {$index < $last - 1} {incr index} {
        if {[lindex $column $index+1] >= $target} break
    }
    set lower [lindex $column $index]
    set upper [lindex $column $index+1]
    set fraction [expr {$upper == $lower ? 0.0 : log($target / $lower) / log($upper / double($lower))}]

    # Put back the target, which a straight blend of ID/W would miss
    return [lreplace [Blend [lindex $rows $index] [lindex $rows $index+1] $fraction] 2 2 $target]
}

# Look up a quantity, or all of them as a dict
# Known values are given by name: l, vds and vsb, and exactly one of vgs,
# gm_id and id_w. VDS defaults to half the kit's nominal supply and VSB to 0.
# An ID/W is held times L across lengths, as the blend assumes, so each of the
# two lengths around an L off the grid is read at its own ID/W.
proc ravgm::lookup {table quantity args} {
    variable gmid::values
    if {![info exists gmid::tables($table)]} {
        error "no table is loaded as '$table'; load it with ravgm::table"
    }
    set data $gmid::tables($table)
    if {[llength $args] % 2} {
        error "the known values must come in pairs of name and value"
    }
    set known [dict create vds [expr {[dict get $data supply] / 2.0}] vsb 0.0]
    foreach {name value} $args {
        if {$name ni {l vds vsb vgs gm_id id_w}} {
            error "unknown name '$name'; the known values are l, vds, vsb and one of vgs, gm_id and id_w"
        }
        if {![gmid::Number $value]} {
            error "$name = '$value' is not a number"
        }
        dict set known $name $value
    }
    if {![dict exists $known l]} {
        error "no length given: name l in um"
    }
    set given [lmap name {vgs gm_id id_w} {
        if {![dict exists $known $name]} continue
        set name
    }]
    if {[llength $given] != 1} {
        error "give exactly one of vgs, gm_id and id_w"
    }
    if {$quantity ne "all" && $quantity ni $values} {
        error "unknown quantity '$quantity'; the table holds [join $values {, }]"
    }

    # Blend the eight blocks around the point
    set axes [dict get $data axes]
    set branches {}
    set parts {}
    foreach axis {l vds vsb} {
        lappend parts [gmid::Bracket [dict get $axes $axis] [dict get $known $axis] $axis]
    }
    set rows {}
    foreach l [lrange [lindex $parts 0] 0 1] {
        foreach vds [lrange [lindex $parts 1] 0 1] {
            foreach vsb [lrange [lindex $parts 2] 0 1] {
                set block [dict get $data blocks [list $l $vds $vsb]]
                if {[dict exists $known vgs]} {
                    lappend rows [gmid::AtVgs $block [dict get $known vgs] [dict get $axes vgs]]
                    continue
                }
                set length [lindex [dict get $axes l] $l]
                set where [format "L = %g um, VDS = %g V, VSB = %g V" \
                    $length [lindex [dict get $axes vds] $vds] [lindex [dict get $axes vsb] $vsb]]
                if {[dict exists $known id_w]} {
                    set density [dict get $known id_w]
                    lappend rows [gmid::AtIdw $block [expr {$density * [dict get $known l] / $length}] $density $where]
                    continue
                }
                lassign [gmid::AtGmid $block [dict get $known gm_id] $where] row branch
                lappend rows $row
                dict set branches $branch $where
            }
        }
    }

    # Refuse to blend points from both sides of a second hump
    if {[dict size $branches] > 1} {
        error [format "gm/ID = %g 1/V lies on the last falling branch at %s but before the curve's second hump at %s, so the points cannot be blended" \
            [dict get $known gm_id] [dict get $branches 1] [dict get $branches 0]]
    }
    foreach part [lreverse [lrange $parts 1 end]] {
        set fraction [lindex $part 2]
        set merged {}
        foreach {first second} $rows {
            lappend merged [gmid::Blend $first $second $fraction]
        }
        set rows $merged
    }
    lassign [lindex $parts 0] lower upper fraction
    set lengths [list [lindex [dict get $axes l] $lower] [lindex [dict get $axes l] $upper]]
    set result [gmid::Across $rows $lengths [dict get $known l] $fraction]
    if {$quantity ne "all"} {
        return [lindex $result [lsearch -exact $values $quantity]]
    }
    set answer {}
    foreach name $values value $result {
        dict set answer $name $value
    }
    return $answer
}
