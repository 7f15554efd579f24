# Nodal model of the OTA

namespace eval ravgm::nodal {
    # Drain, gate, source and bulk of every device of the OTA as built
    variable topology {
        mb1 {ibias ibias vss vss}
        mb2 {pbias ibias vss vss}
        mb3 {pbias pbias vdd vdd}
        m5  {tail ibias vss vss}
        m1  {d1 inn tail vss}
        m2  {n1 inp tail vss}
        m3  {d1 d1 vdd vdd}
        m4  {n1 d1 vdd vdd}
        m6  {n2 n1 vdd vdd}
        m7  {n2 n2 vss vss}
        ms  {n2 ibias vss vss}
        m8  {n3 n2 vss vss}
        m9  {n3 n3 vss vss}
        m10 {n3 pbias vdd vdd}
        mf5 {ftail pbias vdd vdd}
        mf1 {fa n2 ftail vdd}
        mf2 {fb n3 ftail vdd}
        mf3 {fa fa vss vss}
        mf4 {fb fb vss vss}
        mo1 {fc fb vss vss}
        mo2 {out fa vss vss}
        mo3 {fc fc vdd vdd}
        mo4 {out fc vdd vdd}
    }

    # Nodes held at AC ground in the follower, and the ends of the loop break
    variable grounds {0 vss vdd inp}
    variable drive inn
    variable sense out

    # Values every device must carry
    variable keys {id gm gds gmbs cgs cgd cgb cdb csb}

    # Limits of the stability rules
    # The phase and gain margins are those of the phase_margin and gain_margin
    # rows at 100 pF; one 0 dB crossing and a damping of 0.4 guard the local loop.
    variable limits {pm_deg 60 gm_db 6 crossings 1 damping 0.4}

    # Loads of the load-range figures, and the top of every frequency sweep
    variable loads {50e-12 100e-12 220e-12 470e-12 1e-9}
    variable fmax 1e10
    variable fmin 0.01

    variable pi [expr {acos(-1)}]
}

# Element lists
# An element is {g A B siemens ?label?}, {c A B farads ?label?},
# {gm P M CP CM siemens ?label?} or {cm P M CP CM farads ?label?}. gm draws
# siemens*(v(CP)-v(CM)) out of node P into node M, as a SPICE G element
# does, and cm draws s*farads*(v(CP)-v(CM)), a transcapacitance such as the
# drain charge's dependence on the gate voltage. Node 0 is ground.

# Read the R, C and G lines of a linear SPICE netlist
proc ravgm::nodal::netlist {text} {
    set elements {}
    set number 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* ;}} continue
        if {[string index $line 0] eq "."} {
            if {[string tolower [string range $line 0 3]] eq ".end"} break
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            r - c {
                if {[llength $words] != 4} {
                    error "line $number: '$line' is not 'name node node value'"
                }
                set value [Value [lindex $words 3] "line $number"]
                if {$value < 0} {
                    error "line $number: $name has a negative value ($value)"
                }
                if {[string tolower [string index $name 0]] eq "r"} {
                    if {$value == 0} {
                        error "line $number: $name is a short"
                    }
                    lappend elements [list g [lindex $words 1] [lindex $words 2] [expr {1.0 / $value}] $name]
                } else {
                    lappend elements [list c [lindex $words 1] [lindex $words 2] $value $name]
                }
            }
            g {
                if {[llength $words] != 6} {
                    error "line $number: '$line' is not 'name node node node node value'"
                }
                lappend elements [list gm {*}[lrange $words 1 4] [Value [lindex $words 5] "line $number"] $name]
            }
            default {
                error "line $number: only R, C and G elements can be read, not '$name'"
            }
        }
    }
    if {![llength $elements]} {
        error "the netlist holds no R, C or G element"
    }
    return $elements
}

# Read a SPICE number with its scale suffix
proc ravgm::nodal::Value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Build the matrices G and C of an element list
# The drive node is held at 1 V, so its column goes to the right-hand side.
proc ravgm::nodal::system {elements drive sense} {
    set nodes {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c { set ends [lrange $element 1 2]; set value [lindex $element 3] }
            gm - cm { set ends [lrange $element 1 4]; set value [lindex $element 5] }
            default { error "unknown element kind '$kind' in {$element}" }
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "element {$element} has no finite value"
        }
        foreach node $ends {
            if {$node ne "0" && $node ne $drive && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {$sense ni $nodes} {
        error "the sensed node '$sense' is not a node of the model"
    }
    set n [llength $nodes]
    set index [dict create 0 -1 $drive -2]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    dict for {node position} $index {
        if {$position >= 0} {
            dict set index $node [expr {$position - 2}]
        }
    }

    set zeros [lrepeat [expr {$n * $n}] 0.0]
    set matrix [dict create g $zeros c $zeros]
    set column [dict create g [lrepeat $n 0.0] c [lrepeat $n 0.0]]
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind in {gm cm}} {
            lassign $element - p m cp cm value
            set table [expr {$kind eq "cm" ? "c" : "g"}]
            set stamps [list $p $cp $value $p $cm [expr {-$value}] $m $cp [expr {-$value}] $m $cm $value]
        } else {
            lassign $element - a b value
            set table [expr {$kind eq "c" ? "c" : "g"}]
            set stamps [list $a $a $value $b $b $value $a $b [expr {-$value}] $b $a [expr {-$value}]]
        }
        foreach {row col value} $stamps {
            set i [dict get $index $row]
            set j [dict get $index $col]
            if {$i < 0} continue
            if {$j == -2} {
                dict set column $table [lreplace [dict get $column $table] $i $i [expr {[lindex [dict get $column $table] $i] + $value}]]
            } elseif {$j >= 0} {
                set k [expr {$i * $n + $j}]
                dict set matrix $table [lreplace [dict get $matrix $table] $k $k [expr {[lindex [dict get $matrix $table] $k] + $value}]]
            }
        }
    }
    return [dict create nodes $nodes size $n sense [dict get $index $sense] \
        G [dict get $matrix g] C [dict get $matrix c] \
        bG [dict get $column g] bC [dict get $column c]]
}

# Check that every node has a DC path to ground or to the drive node
# Conductances and diode-connected transconductances are paths; capacitors
# and other transconductances are not.
proc ravgm::nodal::Floating {elements drive} {
    set parent [dict create 0 0]
    set zero {}
    foreach element $elements {
        set kind [lindex $element 0]
        set label [lindex $element end]
        if {$kind in {gm cm}} {
            lassign $element - p m cp cm value
            foreach node [list $p $m $cp $cm] { Find parent $node }
            if {$kind eq "cm" || !(($p eq $cp && $m eq $cm) || ($p eq $cm && $m eq $cp))} continue
            set a $p
            set b $m
        } else {
            lassign $element - a b value
            Find parent $a
            Find parent $b
            if {$kind ne "g"} continue
        }
        if {$value == 0} {
            lappend zero $a $label $b $label
            continue
        }
        dict set parent [Find parent $a] [Find parent $b]
    }
    set ground [Find parent 0]
    if {[dict exists $parent $drive]} {
        dict set parent [Find parent $drive] $ground
    }
    set floating {}
    foreach node [lsort [dict keys $parent]] {
        if {[Find parent $node] ne [Find parent 0]} {
            lappend floating $node
        }
    }
    if {[llength $floating]} {
        set causes {}
        foreach {node label} $zero {
            if {$node in $floating && $label ni $causes} {
                lappend causes $label
            }
        }
        set message "node[expr {[llength $floating] > 1 ? "s" : ""}] [join $floating {, }] ha[expr {[llength $floating] > 1 ? "ve" : "s"}] no DC path to ground"
        if {[llength $causes]} {
            append message " (zero: [join $causes {, }])"
        }
        error $message
    }
}

# Find the root of a node in a union-find dict, adding the node if new
proc ravgm::nodal::Find {variable name} {
    upvar 1 $variable parent
    if {![dict exists $parent $name]} {
        dict set parent $name $name
    }
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

# Factor G + sC at one complex frequency
# Returns the determinant and the sensed node's voltage, each as {re im}.
proc ravgm::nodal::Point {system sr si} {
    set n [dict get $system size]
    set G [dict get $system G]
    set C [dict get $system C]
    set are {}
    set aim {}
    foreach g $G c $C {
        lappend are [expr {$g + $sr * $c}]
        lappend aim [expr {$si * $c}]
    }
    set bre {}
    set bim {}
    foreach g [dict get $system bG] c [dict get $system bC] {
        lappend bre [expr {-($g + $sr * $c)}]
        lappend bim [expr {-$si * $c}]
    }

    # Eliminate with partial pivoting
    set dre 1.0
    set dim 0.0
    for {set k 0} {$k < $n} {incr k} {
        set best -1.0
        set pivot $k
        for {set i $k} {$i < $n} {incr i} {
            set q [expr {$i * $n + $k}]
            set size [expr {abs([lindex $are $q]) + abs([lindex $aim $q])}]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0.0} {
            return [list 0.0 0.0 0.0 0.0]
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $n} {incr j} {
                set p [expr {$pivot * $n + $j}]
                set q [expr {$k * $n + $j}]
                set t [lindex $are $p]; lset are $p [lindex $are $q]; lset are $q $t
                set t [lindex $aim $p]; lset aim $p [lindex $aim $q]; lset aim $q $t
            }
            set t [lindex $bre $pivot]; lset bre $pivot [lindex $bre $k]; lset bre $k $t
            set t [lindex $bim $pivot]; lset bim $pivot [lindex $bim $k]; lset bim $k $t
            set dre [expr {-$dre}]
            set dim [expr {-$dim}]
        }
        set q [expr {$k * $n + $k}]
        set pr [lindex $are $q]
        set pi [lindex $aim $q]
        set t [expr {$dre * $pr - $dim * $pi}]
        set dim [expr {$dre * $pi + $dim * $pr}]
        set dre $t
        set norm [expr {$pr * $pr + $pi * $pi}]
        set ir [expr {$pr / $norm}]
        set ii [expr {-$pi / $norm}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set q [expr {$i * $n + $k}]
            set xr [lindex $are $q]
            set xi [lindex $aim $q]
            if {$xr == 0.0 && $xi == 0.0} continue
            set fr [expr {$xr * $ir - $xi * $ii}]
            set fi [expr {$xr * $ii + $xi * $ir}]
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                set u [expr {$k * $n + $j}]
                set ur [lindex $are $u]
                set ui [lindex $aim $u]
                if {$ur == 0.0 && $ui == 0.0} continue
                set v [expr {$i * $n + $j}]
                lset are $v [expr {[lindex $are $v] - ($fr * $ur - $fi * $ui)}]
                lset aim $v [expr {[lindex $aim $v] - ($fr * $ui + $fi * $ur)}]
            }
            lset bre $i [expr {[lindex $bre $i] - ($fr * [lindex $bre $k] - $fi * [lindex $bim $k])}]
            lset bim $i [expr {[lindex $bim $i] - ($fr * [lindex $bim $k] + $fi * [lindex $bre $k])}]
        }
    }

    # Substitute back
    set xre [lrepeat $n 0.0]
    set xim [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $bre $i]
        set si [lindex $bim $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set u [expr {$i * $n + $j}]
            set ur [lindex $are $u]
            set ui [lindex $aim $u]
            set vr [lindex $xre $j]
            set vi [lindex $xim $j]
            set sr [expr {$sr - ($ur * $vr - $ui * $vi)}]
            set si [expr {$si - ($ur * $vi + $ui * $vr)}]
        }
        set q [expr {$i * $n + $i}]
        set pr [lindex $are $q]
        set pi [lindex $aim $q]
        set norm [expr {$pr * $pr + $pi * $pi}]
        lset xre $i [expr {($sr * $pr + $si * $pi) / $norm}]
        lset xim $i [expr {($si * $pr - $sr * $pi) / $norm}]
    }
    set s [dict get $system sense]
    return [list $dre $dim [lindex $xre $s] [lindex $xim $s]]
}

# Interpolate det(G + sC) and the loop gain's numerator on circles in s
# Both are real polynomials of degree n at most. One circle gives every
# coefficient to within eps times the largest term on that circle, which is
# too coarse for the coefficients far below it when the roots span eight
# decades, so each coefficient is taken from the circle on which its own term
# is largest.
proc ravgm::nodal::Polynomials {system} {
    set n [dict get $system size]
    set count [expr {$n + 1}]
    set pi $::ravgm::nodal::pi

    # Start from the geometric mean of the node time constants
    set logs {}
    set G [dict get $system G]
    set C [dict get $system C]
    for {set i 0} {$i < $n} {incr i} {
        set g [lindex $G [expr {$i * $n + $i}]]
        set c [lindex $C [expr {$i * $n + $i}]]
        if {$g > 0 && $c > 0} {
            lappend logs [expr {log($g / $c)}]
        }
    }
    set centre [expr {[llength $logs] ? [::tcl::mathop::+ {*}$logs] / [llength $logs] : 0.0}]

    set best [dict create den {} num {}]
    set radii [list [expr {exp($centre)}]]
    set tried {}
    while {[llength $radii]} {
        set radii [lassign $radii radius]
        lappend tried $radius
        set circle [Circle $system $radius $count]
        foreach part {den num} {
            set values [dict get $circle $part]
            set largest 0.0
            foreach {re im} $values {
                set largest [expr {max($largest, hypot($re, $im))}]
            }
            set floor [expr {4.0 * $count * 2.2e-16 * $largest}]
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                set k 0
                foreach {re im} $values {
                    set angle [expr {2.0 * $pi * $j * $k / $count}]
                    set sum [expr {$sum + $re * cos($angle) + $im * sin($angle)}]
                    incr k
                }
                set term [expr {$sum / $count}]
                set coefficient [expr {$term / pow($radius, $j)}]
                set error [expr {$floor / pow($radius, $j)}]
                if {[llength [dict get $best $part]] <= $j || $error < [lindex [dict get $best $part] $j 1]} {
                    set list [dict get $best $part]
                    if {[llength $list] <= $j} {
                        lappend list [list $coefficient $error]
                    } else {
                        lset list $j [list $coefficient $error]
                    }
                    dict set best $part $list
                }
            }
        }

        # Add a circle where a coefficient still sits below its error floor
        if {[llength $tried] < 4 && ![llength $radii]} {
            set next [Refine [dict get $best den] $tried]
            if {$next eq ""} {
                set next [Refine [dict get $best num] $tried]
            }
            if {$next ne ""} {
                lappend radii $next
            }
        }
    }

    set result {}
    foreach part {den num} {
        set coefficients {}
        set errors {}
        foreach pair [dict get $best $part] {
            lassign $pair coefficient error
            lappend coefficients $coefficient
            lappend errors $error
        }
        dict set result $part $coefficients
        dict set result ${part}_error $errors
    }
    dict set result radii $tried
    return $result
}

# Sample the determinant and the numerator -det * v(sense) on one circle
proc ravgm::nodal::Circle {system radius count} {
    set pi $::ravgm::nodal::pi
    set half [expr {$count / 2}]
    set samples {}
    for {set k 0} {$k <= $half} {incr k} {
        set angle [expr {2.0 * $pi * $k / $count}]
        lassign [Point $system [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]] dre dim hre him
        dict set samples $k [list $dre $dim [expr {-($dre * $hre - $dim * $him)}] [expr {-($dre * $him + $dim * $hre)}]]
    }
    set den {}
    set num {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k <= $half} {
            lassign [dict get $samples $k] dre dim nre nim
        } else {
            lassign [dict get $samples [expr {$count - $k}]] dre dim nre nim
            set dim [expr {-$dim}]
            set nim [expr {-$nim}]
        }
        lappend den $dre $dim
        lappend num $nre $nim
    }
    return [dict create den $den num $num]
}

# Find the upper convex hull of the points (j, log|a_j|) of a polynomial
# The hull is the Newton polygon, and its slopes give the root magnitudes.
# Returns the hull's points as a flat list of j and log|a_j|.
proc ravgm::nodal::Hull {coefficients} {
    set hull {}
    set x 0
    foreach a $coefficients {
        if {$a != 0} {
            set y [expr {log(abs($a))}]
            while {[llength $hull] >= 4} {
                lassign [lrange $hull end-3 end] x1 y1 x2 y2
                if {($x2 - $x1) * ($y - $y1) - ($y2 - $y1) * ($x - $x1) >= 0} {
                    set hull [lrange $hull 0 end-2]
                } else {
                    break
                }
            }
            lappend hull $x $y
        }
        incr x
    }
    return $hull
}

# Pick the next circle for the coefficient worst placed on the ones tried
# Only coefficients on the upper hull of log|a| are refined, because only
# they set roots, and only past a relative error of 1e-7. The new radius is
# where the coefficient's term meets its neighbours' on that hull.
proc ravgm::nodal::Refine {pairs tried} {
    while {[llength $pairs] > 1} {
        lassign [lindex $pairs end] top error
        if {$top != 0 && abs($top) > 1e3 * $error} break
        set pairs [lrange $pairs 0 end-1]
    }
    set hull [Hull [lmap pair $pairs {lindex $pair 0}]]

    set worst -1
    set ratio 1e-7
    foreach {x y} $hull {
        lassign [lindex $pairs $x] coefficient error
        if {$error / abs($coefficient) > $ratio} {
            set ratio [expr {$error / abs($coefficient)}]
            set worst [expr {[lsearch -exact $hull $x] / 2}]
        }
    }
    if {$worst < 0} {
        return ""
    }
    set bounds {}
    foreach side {-1 1} {
        set other [expr {$worst + $side}]
        if {$other >= 0 && 2 * $other < [llength $hull]} {
            lassign [lrange $hull [expr {2 * $worst}] [expr {2 * $worst + 1}]] x1 y1
            lassign [lrange $hull [expr {2 * $other}] [expr {2 * $other + 1}]] x2 y2
            lappend bounds [expr {exp(($y2 - $y1) / ($x1 - $x2))}]
        }
    }
    if {![llength $bounds]} {
        return ""
    }
    set radius [expr {exp(([::tcl::mathop::+ {*}[lmap b $bounds {expr {log($b)}}]]) / [llength $bounds])}]
    foreach old $tried {
        if {abs(log($radius / $old)) < log(3.0)} {
            return ""
        }
    }
    return $radius
}

# Polynomials
# Coefficients are listed from the constant term up.

# Drop the top coefficients that are zero to within their error
proc ravgm::nodal::Trim {coefficients errors} {
    while {[llength $coefficients] > 1} {
        set top [lindex $coefficients end]
        set error [expr {[llength $errors] ? [lindex $errors end] : 0.0}]
        if {$top != 0 && abs($top) > 1e3 * $error} break
        set coefficients [lrange $coefficients 0 end-1]
        set errors [lrange $errors 0 end-1]
    }
    return $coefficients
}

# Evaluate a polynomial and its derivative at a complex point
proc ravgm::nodal::Horner {coefficients zr zi} {
    set pr 0.0
    set pi 0.0
    set dr 0.0
    set di 0.0
    foreach a [lreverse $coefficients] {
        set t [expr {$dr * $zr - $di * $zi + $pr}]
        set di [expr {$dr * $zi + $di * $zr + $pi}]
        set dr $t
        set t [expr {$pr * $zr - $pi * $zi + $a}]
        set pi [expr {$pr * $zi + $pi * $zr}]
        set pr $t
    }
    return [list $pr $pi $dr $di]
}

# Find every root of a real polynomial
# Aberth-Ehrlich iteration on the polynomial scaled to unit root product,
# started on the circles of its Newton polygon, then two Newton steps on the
# unscaled polynomial. Roots come back as {re im} pairs sorted by magnitude.
proc ravgm::nodal::roots {coefficients} {
    foreach a $coefficients {
        if {![string is double -strict $a] || $a != $a || abs($a) > 1e300} {
            error "polynomial coefficient '$a' is not a finite number"
        }
    }
    set coefficients [Trim $coefficients {}]
    set found {}
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0} {
        lappend found {0.0 0.0}
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return $found
    }

    # Scale s so that the roots' geometric mean is 1
    set scale [expr {pow(abs([lindex $coefficients 0] / [lindex $coefficients end]), 1.0 / $degree)}]
    set scaled {}
    set j 0
    foreach a $coefficients {
        lappend scaled [expr {$a * pow($scale, $j)}]
        incr j
    }
    set top [expr {[lindex $scaled end]}]
    set scaled [lmap a $scaled {expr {$a / $top}}]

    # Start on the circles of the upper convex hull of log|a|
    set hull [Hull $scaled]
    set guesses {}
    set segment 0
    foreach {x1 y1} [lrange $hull 0 end-2] {x2 y2} [lrange $hull 2 end] {
        if {$x2 eq ""} break
        set count [expr {$x2 - $x1}]
        set radius [expr {exp(($y1 - $y2) / $count)}]
        for {set k 0} {$k < $count} {incr k} {
            set angle [expr {2 * $::ravgm::nodal::pi * $k / $count + 0.4 + 0.7 * $segment}]
            lappend guesses [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
        }
        incr segment
    }

    # Iterate until every root moves by less than 1e-14 of itself
    set done [lrepeat $degree 0]
    for {set pass 0} {$pass < 200} {incr pass} {
        set moved 0
        for {set i 0} {$i < $degree} {incr i} {
            if {[lindex $done $i]} continue
            set zr [lindex $guesses [expr {2 * $i}]]
            set zi [lindex $guesses [expr {2 * $i + 1}]]
            lassign [Horner $scaled $zr $zi] pr pi dr di
            set norm [expr {$dr * $dr + $di * $di}]
            if {$norm == 0} {
                set norm 1e-300
            }
            set rr [expr {($pr * $dr + $pi * $di) / $norm}]
            set ri [expr {($pi * $dr - $pr * $di) / $norm}]
            set sr 0.0
            set si 0.0
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} continue
                set ur [expr {$zr - [lindex $guesses [expr {2 * $j}]]}]
                set ui [expr {$zi - [lindex $guesses [expr {2 * $j + 1}]]}]
                set un [expr {$ur * $ur + $ui * $ui}]
                if {$un == 0} continue
                set sr [expr {$sr + $ur / $un}]
                set si [expr {$si - $ui / $un}]
            }
            set er [expr {1.0 - ($rr * $sr - $ri * $si)}]
            set ei [expr {-($rr * $si + $ri * $sr)}]
            set en [expr {$er * $er + $ei * $ei}]
            if {$en == 0} {
                set wr $rr
                set wi $ri
            } else {
                set wr [expr {($rr * $er + $ri * $ei) / $en}]
                set wi [expr {($ri * $er - $rr * $ei) / $en}]
            }
            lset guesses [expr {2 * $i}] [expr {$zr - $wr}]
            lset guesses [expr {2 * $i + 1}] [expr {$zi - $wi}]
            if {hypot($wr, $wi) <= 1e-14 * hypot($zr, $zi)} {
                lset done $i 1
            } else {
                incr moved
            }
        }
        if {!$moved} break
    }

    # Polish, unscale and pair the conjugates
    set roots {}
    foreach {zr zi} $guesses {
        for {set step 0} {$step < 2} {incr step} {
            lassign [Horner $scaled $zr $zi] pr pi dr di
            set norm [expr {$dr * $dr + $di * $di}]
            if {$norm == 0} break
            set zr [expr {$zr - ($pr * $dr + $pi * $di) / $norm}]
            set zi [expr {$zi - ($pi * $dr - $pr * $di) / $norm}]
        }
        if {abs($zi) < 1e-10 * hypot($zr, $zi)} {
            set zi 0.0
        }
        lappend roots [list [expr {$zr * $scale}] [expr {$zi * $scale}]]
    }
    set roots [concat $found $roots]
    return [lsort -command ravgm::nodal::ByMagnitude $roots]
}

proc ravgm::nodal::ByMagnitude {a b} {
    set x [expr {hypot([lindex $a 0], [lindex $a 1])}]
    set y [expr {hypot([lindex $b 0], [lindex $b 1])}]
    if {$x != $y} {
        return [expr {$x < $y ? -1 : 1}]
    }
    return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1])}]
}

# Multiply out a polynomial from its roots
proc ravgm::nodal::expand {roots {lead 1.0}} {
    set re [list $lead]
    set im [list 0.0]
    foreach root $roots {
        lassign $root zr zi
        set nre [list 0.0]
        set nim [list 0.0]
        foreach ar $re ai $im {
            lappend nre $ar
            lappend nim $ai
        }
        set k 0
        foreach ar $re ai $im {
            lset nre $k [expr {[lindex $nre $k] - ($ar * $zr - $ai * $zi)}]
            lset nim $k [expr {[lindex $nim $k] - ($ar * $zi + $ai * $zr)}]
            incr k
        }
        set re $nre
        set im $nim
    }
    return $re
}

# Build the Routh array of a real polynomial
# A first-column entry that is zero to within the rounding of the two
# products that formed it leaves the test undecided. Returns a dict with the
# rows, the number of sign changes and the verdict stable, unstable or
# undecided.
proc ravgm::nodal::routh {coefficients} {
    set coefficients [Trim $coefficients {}]
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        error "the Routh test needs a polynomial of degree 1 or more"
    }
    set scale [expr {pow(abs([lindex $coefficients 0] / [lindex $coefficients end]), 1.0 / $degree)}]
    if {$scale == 0} {
        set scale 1.0
    }
    set high {}
    set j 0
    foreach a $coefficients {
        lappend high [expr {$a * pow($scale, $j)}]
        incr j
    }
    set largest [::tcl::mathfunc::max {*}[lmap a $high {expr {abs($a)}}]]
    set high [lreverse [lmap a $high {expr {$a / $largest}}]]
    set first {}
    set second {}
    foreach {a b} $high {
        lappend first $a
        lappend second [expr {$b eq "" ? 0.0 : $b}]
    }
    set rows [list $first $second]
    set verdict ""
    set where ""
    for {set r 2} {$r <= $degree} {incr r} {
        set upper [lindex $rows end-1]
        set lower [lindex $rows end]
        set pivot [lindex $lower 0]
        if {$pivot == 0} {
            set verdict undecided
            set where [expr {$r - 1}]
            break
        }
        set row {}
        for {set j 0} {$j < [llength $upper] - 1} {incr j} {
            set b [expr {[lindex $lower [expr {$j + 1}]] eq "" ? 0.0 : [lindex $lower [expr {$j + 1}]]}]
            set left [expr {$pivot * [lindex $upper [expr {$j + 1}]]}]
            set right [expr {[lindex $upper 0] * $b}]
            set value [expr {($left - $right) / $pivot}]
            if {abs($left - $right) <= 1e-9 * (abs($left) + abs($right))} {
                set value 0.0
            }
            lappend row $value
        }
        if {![llength $row]} {
            set row [list 0.0]
        }
        lappend rows $row
    }
    if {$verdict eq "" && [lindex $rows end 0] == 0} {
        set verdict undecided
        set where $degree
    }
    set changes 0
    set sign 0
    foreach row $rows {
        set value [lindex $row 0]
        if {$value == 0} continue
        set now [expr {$value > 0 ? 1 : -1}]
        if {$sign != 0 && $now != $sign} {
            incr changes
        }
        set sign $now
    }
    if {$verdict eq ""} {
        set verdict [expr {$changes ? "unstable" : "stable"}]
    }
    return [dict create rows $rows changes $changes verdict $verdict zero_row $where]
}

# Loop gain
# T(s) = -v(sense) / v(drive) = num / den, with den = det(G + sC). The
# follower closes the loop with v(drive) = v(sense), so its closed-loop
# denominator is den + num.
proc ravgm::nodal::loop {elements {drive inn} {sense out}} {
    Floating $elements $drive
    set system [system $elements $drive $sense]
    set polynomials [Polynomials $system]
    set den [Trim [dict get $polynomials den] [dict get $polynomials den_error]]
    set num [Trim [dict get $polynomials num] [dict get $polynomials num_error]]
    if {[lindex $den 0] == 0} {
        error "the DC conductance matrix is singular, so the model has no operating point"
    }
    set closed {}
    set size [expr {max([llength $den], [llength $num])}]
    for {set j 0} {$j < $size} {incr j} {
        set a [expr {$j < [llength $den] ? [lindex $den $j] : 0.0}]
        set b [expr {$j < [llength $num] ? [lindex $num $j] : 0.0}]
        lappend closed [expr {$a + $b}]
    }
    return [dict create nodes [dict get $system nodes] den $den num $num closed $closed \
        radii [dict get $polynomials radii]]
}

# Frequency response from the roots
# The phase is the sum of each root's own phase, which is continuous in
# frequency, so it unwraps as the ac bench's cph does from its lowest point.
proc ravgm::nodal::Magnitude {gain zeros poles omega} {
    set ratio 1.0
    set db [expr {20.0 * log10(abs($gain))}]
    foreach root $zeros {
        lassign $root zr zi
        set ratio [expr {$ratio * ($zr * $zr + ($zi - $omega) * ($zi - $omega)) / ($zr * $zr + $zi * $zi)}]
    }
    foreach root $poles {
        lassign $root zr zi
        set ratio [expr {$ratio * ($zr * $zr + $zi * $zi) / ($zr * $zr + ($zi - $omega) * ($zi - $omega))}]
    }
    return [expr {$db + 10.0 * log10($ratio)}]
}

proc ravgm::nodal::Phase {gain zeros poles omega} {
    set phase [expr {$gain > 0 ? 0.0 : 180.0}]
    foreach root $zeros {
        lassign $root zr zi
        set phase [expr {$phase + atan2(-$zr * $omega, $zr * $zr + $zi * $zi - $zi * $omega) * 57.29577951308232}]
    }
    foreach root $poles {
        lassign $root zr zi
        set phase [expr {$phase - atan2(-$zr * $omega, $zr * $zr + $zi * $zi - $zi * $omega) * 57.29577951308232}]
    }
    return $phase
}

# Find a frequency between two others where a figure crosses a level
proc ravgm::nodal::Bisect {gain zeros poles low high which level} {
    set command [expr {$which eq "db" ? "Magnitude" : "Phase"}]
    set two [expr {2 * $::ravgm::nodal::pi}]
    set below [expr {[$command $gain $zeros $poles [expr {$two * $low}]] - $level}]
    while {$high / $low > 1 + 1e-10} {
        set middle [expr {sqrt($low * $high)}]
        set value [expr {[$command $gain $zeros $poles [expr {$two * $middle}]] - $level}]
        if {($value >= 0) == ($below >= 0)} {
            set low $middle
            set below $value
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Find the largest or smallest gain between two frequencies
proc ravgm::nodal::Extreme {gain zeros poles low high sense} {
    set two [expr {2 * $::ravgm::nodal::pi}]
    set golden 0.3819660112501051
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    while {$b - $a > 1e-6} {
        set x1 [expr {$a + $golden * ($b - $a)}]
        set x2 [expr {$b - $golden * ($b - $a)}]
        set y1 [expr {$sense * [Magnitude $gain $zeros $poles [expr {$two * exp($x1)}]]}]
        set y2 [expr {$sense * [Magnitude $gain $zeros $poles [expr {$two * exp($x2)}]]}]
        if {$y1 > $y2} {
            set b $x2
        } else {
            set a $x1
        }
    }
    return [expr {exp(($a + $b) / 2)}]
}

# Work out the figures of a loop gain
proc ravgm::nodal::figures {model} {
    set den [dict get $model den]
    set num [dict get $model num]
    set poles [roots $den]
    set zeros [roots $num]
    set closed [roots [dict get $model closed]]
    foreach root $zeros {
        if {[lindex $root 0] == 0 && [lindex $root 1] == 0} {
            error "the loop gain has a zero at DC"
        }
    }
    set gain [expr {double([lindex $num 0]) / [lindex $den 0]}]
    if {$gain == 0} {
        error "the loop gain is zero at DC"
    }

    # Read the response, then the roots
    set points [Grid $gain $zeros $poles]
    set crossings [Crossings $gain $zeros $poles $points]
    set result [dict create dc_db [expr {20 * log10(abs($gain))}] crossings [llength $crossings] \
        crossing_mhz [lmap f $crossings {expr {$f / 1e6}}]]
    set margins [Margins $gain $zeros $poles $points $crossings]
    set result [dict merge $result [dict remove $margins notes]]
    lassign [Damping $closed] damping pair
    dict set result damping $damping
    dict set result damping_pair $pair
    dict set result poles $poles
    dict set result zeros $zeros
    dict set result closed_poles $closed
    dict set result rhp_poles [lmap root $poles {
        lassign $root zr zi
        if {$zr <= 1e-9 * hypot($zr, $zi)} continue
        set root
    }]
    dict set result routh [routh [dict get $model closed]]
    dict set result notes [dict get $margins notes]
    dict set result gain $gain
    return $result
}

# Sample the gain at 20 points a decade, and close to every lightly damped root
# Returns a list of {Hz dB} pairs in rising frequency.
proc ravgm::nodal::Grid {gain zeros poles} {
    variable fmin
    variable fmax
    set two [expr {2 * $::ravgm::nodal::pi}]
    set grid {}
    set decades [expr {log10($fmax / $fmin)}]
    set count [expr {int(round(20 * $decades))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$fmin * pow(10, $decades * $k / $count)}]
    }
    foreach root [concat $poles $zeros] {
        lassign $root zr zi
        if {$zi <= 0} continue
        set f [expr {$zi / $two}]
        set width [expr {min(0.2, max(1e-4, abs($zr) / hypot($zr, $zi)))}]
        foreach factor [list [expr {1 - $width}] 1.0 [expr {1 + $width}]] {
            set point [expr {$f * $factor}]
            if {$point > $fmin && $point < $fmax} {
                lappend grid $point
            }
        }
    }
    return [lmap f [lsort -real -unique $grid] {
        list $f [Magnitude $gain $zeros $poles [expr {$two * $f}]]
    }]
}

# Find every 0 dB crossing, with the pairs hidden between two samples
# A pair can hide only near a peak or dip that comes within a few dB of 0 dB.
# Returns the crossings in Hz, rising.
proc ravgm::nodal::Crossings {gain zeros poles points} {
    set two [expr {2 * $::ravgm::nodal::pi}]
    set crossings {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] f0 db0
        lassign [lindex $points $k] f1 db1
        if {($db0 >= 0) != ($db1 >= 0)} {
            lappend crossings [Bisect $gain $zeros $poles $f0 $f1 db 0.0]
        } elseif {$k + 1 < [llength $points] && abs($db1) < 6} {
            lassign [lindex $points [expr {$k + 1}]] f2 db2
            if {$db1 < 0 && $db1 > $db0 && $db1 > $db2} {
                set sense 1
            } elseif {$db1 >= 0 && $db1 < $db0 && $db1 < $db2} {
                set sense -1
            } else {
                continue
            }
            set peak [Extreme $gain $zeros $poles $f0 $f2 $sense]
            set value [Magnitude $gain $zeros $poles [expr {$two * $peak}]]
            if {($value >= 0) != ($db1 >= 0)} {
                lappend crossings [Bisect $gain $zeros $poles $f0 $peak db 0.0] \
                    [Bisect $gain $zeros $poles $peak $f2 db 0.0]
            }
        }
    }
    return [lsort -real -unique $crossings]
}

# Read the margins as the ac bench does
# Returns gbw_mhz, pm_deg, p2_mhz, gm_db, gm_mhz and the notes on them.
proc ravgm::nodal::Margins {gain zeros poles points crossings} {
    variable fmin
    variable fmax
    set two [expr {2 * $::ravgm::nodal::pi}]
    set result {}
    set start 0
    set notes {}
    if {[llength $crossings]} {
        set fc [lindex $crossings 0]
        set phase [Phase $gain $zeros $poles [expr {$two * $fc}]]
        set pm [expr {180 + $phase}]
        dict set result gbw_mhz [expr {$fc / 1e6}]
        dict set result pm_deg $pm
        if {$pm > 0 && $pm < 90} {
            dict set result p2_mhz [expr {$fc * tan($pm / 57.29577951308232) / 1e6}]
        } else {
            dict set result p2_mhz ""
        }
        set f0 $fc
        set db0 0.0
        set phase0 $phase
        while {$start < [llength $points] && [lindex $points $start 0] <= $fc} {
            incr start
        }
    } else {
        lassign [lindex $points 0] f0 db0
        set phase0 [Phase $gain $zeros $poles [expr {$two * $f0}]]
        set start 1
        foreach name {gbw_mhz pm_deg p2_mhz} {
            dict set result $name ""
        }
        lappend notes "the loop gain never crosses 0 dB between $fmin Hz and $fmax Hz"
    }

    # Walk up from the crossing to the first -180 degrees
    if {$phase0 <= -180} {
        dict set result gm_db [expr {-$db0}]
        dict set result gm_mhz [expr {$f0 / 1e6}]
        return [dict set result notes $notes]
    }
    for {set k $start} {$k < [llength $points]} {incr k} {
        set f1 [lindex $points $k 0]
        if {[Phase $gain $zeros $poles [expr {$two * $f1}]] <= -180} {
            set f [Bisect $gain $zeros $poles $f0 $f1 phase -180.0]
            dict set result gm_db [expr {-[Magnitude $gain $zeros $poles [expr {$two * $f}]]}]
            dict set result gm_mhz [expr {$f / 1e6}]
            return [dict set result notes $notes]
        }
        set f0 $f1
    }
    lassign [lindex $points end] f1 db1
    dict set result gm_db [expr {-$db1}]
    dict set result gm_mhz [expr {$f1 / 1e6}]
    lappend notes "the loop phase stays above -180 degrees up to $fmax Hz, so gm_db is the distance below 0 dB there"
    return [dict set result notes $notes]
}

# Find the least damped complex pair of the follower's poles
# Every pair counts, not only the one nearest the imaginary axis, because the
# local loop's pair can lie farther out and still ring the most. Returns the
# damping and the pair's upper root, both empty where no pair is complex.
proc ravgm::nodal::Damping {closed} {
    set damping ""
    set pair ""
    foreach root $closed {
        lassign $root zr zi
        if {$zi <= 0} continue
        set zeta [expr {-$zr / hypot($zr, $zi)}]
        if {$damping eq "" || $zeta < $damping} {
            set damping $zeta
            set pair $root
        }
    }
    return [list $damping $pair]
}

# Read the loop gain of a set of figures at one frequency in Hz
proc ravgm::nodal::response {figures frequency} {
    set omega [expr {2 * $::ravgm::nodal::pi * $frequency}]
    set args [list [dict get $figures gain] [dict get $figures zeros] [dict get $figures poles] $omega]
    return [list [Magnitude {*}$args] [Phase {*}$args]]
}

# The OTA

# Read a file of small-signal values
# Lines that start with # are comments. The rest must form a Tcl dict.
proc ravgm::nodal::values {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        set line
    }]
    set body [string trim [join $lines \n]]
    if {$body eq ""} {
        error "$path holds no values"
    }
    if {[catch {dict size $body} message]} {
        error "$path is not a list of names and values: $message"
    }
    if {[dict exists $body kit] && [dict get $body kit] ni [ravgm::kit::names]} {
        error "$path names the unknown kit '[dict get $body kit]'; the kits are: [join [ravgm::kit::names] {, }]"
    }
    return $body
}

# Check one value and return it as a double
proc ravgm::nodal::Number {value name {sign positive}} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a number ($value)"
    }
    if {$sign eq "positive" && $value < 0} {
        error "$name is negative ($value)"
    }
    return [expr {double($value)}]
}

# Build the element list of the OTA in its follower, broken at the output
# Scales, where given, multiply the gm of a device ({gm {m6 0.7}}) or the
# total capacitance of a node, by a capacitance to ground of the difference
# ({node {n2 1.3}}).
proc ravgm::nodal::ota {values {scales {}}} {
    variable topology
    variable grounds
    variable keys

    foreach name {cc cl devices} {
        if {![dict exists $values $name]} {
            error "no $name is given"
        }
    }
    set cc [Number [dict get $values cc] cc]
    set cl [Number [dict get $values cl] cl]
    if {$cc == 0} {
        error "cc is zero"
    }
    set devices [dict get $values devices]
    if {[catch {dict size $devices}]} {
        error "devices is not a list of names and values"
    }
    foreach device [dict keys $topology] {
        if {![dict exists $devices $device]} {
            error "no values for device $device"
        }
    }

    # Stamp every device as gm, gmbs, gds and five capacitances
    set elements {}
    dict for {device entry} $devices {
        if {[catch {dict size $entry}]} {
            error "the values of $device are not a list of names and values"
        }
        if {[dict exists $entry nodes]} {
            set nodes [dict get $entry nodes]
        } elseif {[dict exists $topology $device]} {
            set nodes [dict get $topology $device]
        } else {
            error "device $device has no nodes"
        }
        if {[llength $nodes] != 4} {
            error "device $device has nodes {$nodes}, not drain, gate, source and bulk"
        }
        lassign [lmap node $nodes {expr {$node in $grounds ? "0" : $node}}] d g s b
        foreach key $keys {
            if {![dict exists $entry $key]} {
                error "device $device has no $key"
            }
            set $key [Number [dict get $entry $key] "$key of $device"]
        }
        if {[dict exists $scales gm $device]} {
            set gm [expr {$gm * [dict get $scales gm $device]}]
        }
        lappend elements [list gm $d $s $g $s $gm "gm of $device"] \
            [list gm $d $s $b $s $gmbs "gmbs of $device"] \
            [list g $d $s $gds "gds of $device"] \
            [list c $g $s $cgs "cgs of $device"] [list c $g $d $cgd "cgd of $device"] \
            [list c $g $b $cgb "cgb of $device"] [list c $d $b $cdb "cdb of $device"] \
            [list c $s $b $csb "csb of $device"]

        # Add the rest of the drain and source rows of the charge matrix
        if {[dict exists $entry transcap]} {
            set transcap [dict get $entry transcap]
            if {[catch {dict size $transcap}]} {
                error "transcap of $device is not a list of names and values"
            }
            dict for {key value} $transcap {
                if {![dict exists {dg 1 ds 1 dd 1 sg 1 sd 1 ss 1} $key]} {
                    error "transcap of $device has '$key', not one of dg, ds, dd, sg, sd and ss"
                }
                set value [Number $value "transcap $key of $device" any]
                set row [set [string index $key 0]]
                set column [set [string index $key 1]]
                lappend elements [list cm $row 0 $column 0 $value "transcap $key of $device"]
            }
        }
    }

    # Add Cc, the load and the wiring
    lappend elements [list c n1 out $cc cc] [list c out 0 $cl cl]
    if {[dict exists $values wiring]} {
        dict for {node value} [dict get $values wiring] {
            lappend elements [list c $node 0 [Number $value "wiring of $node"] "wiring of $node"]
        }
    }
    if {[dict exists $values coupling]} {
        foreach {a b value} [dict get $values coupling] {
            if {$value eq ""} {
                error "coupling must list two nodes and a capacitance each"
            }
            lappend elements [list c $a $b [Number $value "coupling of $a and $b"] "coupling of $a and $b"]
        }
    }

    # Scale node capacitances
    if {[dict exists $scales node]} {
        dict for {node factor} [dict get $scales node] {
            set total 0.0
            foreach element $elements {
                if {[lindex $element 0] eq "c" && $node in [lrange $element 1 2] && [lindex $element 1] ne [lindex $element 2]} {
                    set total [expr {$total + [lindex $element 3]}]
                }
            }
            lappend elements [list c $node 0 [expr {($factor - 1) * $total}] "scaled capacitance of $node"]
        }
    }
    return $elements
}

# Name the device that drives a node from another, as M6 drives n2 from n1
proc ravgm::nodal::Driver {values drain gate} {
    variable topology
    dict for {device entry} [dict get $values devices] {
        set nodes [expr {[dict exists $entry nodes] ? [dict get $entry nodes] : [dict get $topology $device]}]
        if {[lindex $nodes 0] eq $drain && [lindex $nodes 1] eq $gate} {
            return $device
        }
    }
    error "no device drives $drain from $gate"
}

# Analyse the OTA at one load
proc ravgm::nodal::analyse {values {scales {}}} {
    variable drive
    variable sense
    set model [loop [ota $values $scales] $drive $sense]
    return [dict merge [figures $model] [dict create den [dict get $model den] num [dict get $model num] \
        closed [dict get $model closed] nodes [dict get $model nodes]]]
}

# Judge a set of figures against the stability limits
proc ravgm::nodal::judge {figures} {
    variable limits
    set failures {}
    if {[dict get $figures pm_deg] eq "" || [dict get $figures pm_deg] < [dict get $limits pm_deg]} {
        lappend failures pm_deg
    }
    if {[dict get $figures gm_db] < [dict get $limits gm_db]} {
        lappend failures gm_db
    }
    if {[dict get $figures crossings] != [dict get $limits crossings]} {
        lappend failures crossings
    }
    set damping [dict get $figures damping]
    if {$damping ne "" && $damping < [dict get $limits damping]} {
        lappend failures damping
    }
    return $failures
}

# List the robustness cases as pairs of name and scales
# C2, C3, A2 and A3 take 0.7 and 1.3 times their values in all 16
# combinations, and one more case has fa, fb and fc at 1.3 times. A2 and A3
# scale the gm of the devices that drive n2 from n1 and n3 from n2.
proc ravgm::nodal::cases {values} {
    set stage2 [Driver $values n2 n1]
    set stage3 [Driver $values n3 n2]
    set cases {}
    foreach c2 {0.7 1.3} {
        foreach c3 {0.7 1.3} {
            foreach a2 {0.7 1.3} {
                foreach a3 {0.7 1.3} {
                    lappend cases "C2 $c2 C3 $c3 A2 $a2 A3 $a3" \
                        [dict create node [dict create n2 $c2 n3 $c3] gm [dict create $stage2 $a2 $stage3 $a3]]
                }
            }
        }
    }
    lappend cases "fa 1.3 fb 1.3 fc 1.3" [dict create node {fa 1.3 fb 1.3 fc 1.3}]
    return $cases
}

# Run the robustness cases at a load in F, or at the values' own cl
proc ravgm::nodal::robustness {values {load ""}} {
    if {$load ne ""} {
        dict set values cl $load
    }
    set results {}
    foreach {name scales} [cases $values] {
        lappend results $name [analyse $values $scales]
    }
    return $results
}

# Pick the worst case of a figure
# The lowest value is the worst, except for crossings, where the count
# furthest from one is. A loop with no crossing has the worst margins, and
# one with no complex closed-loop pair the best damping. The first of equal
# figures is kept.
proc ravgm::nodal::worst {results figure} {
    set chosen ""
    set value ""
    dict for {name figures} $results {
        set x [dict get $figures $figure]
        if {$x eq ""} {
            set score [expr {$figure eq "damping" ? Inf : -Inf}]
        } elseif {$figure eq "crossings"} {
            set score [expr {-abs($x - 1)}]
        } else {
            set score $x
        }
        if {$chosen eq "" || $score < $best} {
            set chosen $name
            set value $x
            set best $score
        }
    }
    return [list $chosen $value]
}

# Apply every rule and return one verdict each
# A verdict is a dict of rule, verdict (pass or fail), figure, limit and the
# case that decided it. Limits, where given, replace those of the namespace.
proc ravgm::nodal::rules {values {nominal {}} {robust {}} {limits {}}} {
    set limits [dict merge $::ravgm::nodal::limits $limits]
    if {![dict size $nominal]} {
        set nominal [analyse $values]
    }
    if {![dict size $robust]} {
        set robust [robustness $values]
    }
    set verdicts {}

    # Routh array of the follower
    set routh [dict get $nominal routh]
    set verdict [expr {[dict get $routh verdict] eq "stable" ? "pass" : "fail"}]
    set figure "[dict get $routh changes] sign changes"
    if {[dict get $routh verdict] eq "undecided"} {
        set figure "a zero in row [dict get $routh zero_row] of the first column, undecided"
    }
    lappend verdicts [dict create rule routh verdict $verdict figure $figure limit "no sign change" case nominal]

    # Open-loop poles in the right half plane
    set count [llength [dict get $nominal rhp_poles]]
    lappend verdicts [dict create rule local_loop verdict [expr {$count ? "fail" : "pass"}] \
        figure "$count open-loop poles in the right half plane" limit "none" case nominal]

    # Robustness cases, each figure at its worst case
    foreach {figure rule} {pm_deg robust_pm gm_db robust_gm crossings robust_crossings damping robust_damping} {
        lassign [worst $robust $figure] name value
        set limit [dict get $limits $figure]
        switch -- $figure {
            crossings { set ok [expr {$value ne "" && $value == $limit}] }
            damping { set ok [expr {$value eq "" || $value >= $limit}] }
            default { set ok [expr {$value ne "" && $value >= $limit}] }
        }
        lappend verdicts [dict create rule $rule verdict [expr {$ok ? "pass" : "fail"}] \
            figure $value limit $limit case $name]
    }
    return $verdicts
}

# Work out the figures at every load of the load range
proc ravgm::nodal::loads {values} {
    variable loads
    set results {}
    foreach load $loads {
        dict set values cl $load
        lappend results $load [analyse $values]
    }
    return $results
}

# Report

proc ravgm::nodal::Root {root} {
    lassign $root re im
    set two [expr {2 * $::ravgm::nodal::pi}]
    if {$im == 0} {
        return [format "%.4g" [expr {$re / $two / 1e6}]]
    }
    return [format "%.4g %s j%.4g" [expr {$re / $two / 1e6}] [expr {$im < 0 ? "-" : "+"}] [expr {abs($im) / $two / 1e6}]]
}

proc ravgm::nodal::Show {value format} {
    if {$value eq ""} {
        return "none"
    }
    return [format $format $value]
}

# Print the paper's and the nodal model's figures, the roots, the Routh array,
# every verdict and the load range
proc ravgm::nodal::report {values {title ""}} {
    set nominal [analyse $values]
    set lines [Heading $values $title]
    lappend lines {*}[Comparison $values $nominal]
    lappend lines {*}[RootLines $nominal]
    lappend lines {*}[VerdictLines $values $nominal]
    lappend lines {*}[RangeLines [loads $values]]
    return [join $lines \n]
}

# Name the values and their loads
proc ravgm::nodal::Heading {values title} {
    set lines [list "small-signal values: $title"]
    foreach key {kit corner} {
        if {[dict exists $values $key]} {
            lappend lines "$key: [dict get $values $key]"
        }
    }
    lappend lines [format "CL %.4g pF, Cc %.4g pF" [expr {[dict get $values cl] * 1e12}] [expr {[dict get $values cc] * 1e12}]] ""
    return $lines
}

# Set the paper's figures beside the nodal model's
proc ravgm::nodal::Comparison {values nominal} {
    set paper [ravgm::paper::figures [ravgm::paper::parameters $values]]
    set row "%-22s %14s %14s %14s"
    set lines [list [format $row figure paper "paper, 1 + A3" "nodal model"]]
    lappend lines [format $row "DC gain (dB)" [format %.2f [expr {20 * log10([dict get $paper a0])}]] \
        [format %.2f [expr {20 * log10([dict get $paper a0_exact])}]] [format %.2f [dict get $nominal dc_db]]]
    lappend lines [format $row "GBW (MHz)" [format %.3f [expr {[dict get $paper gbw] / 1e6}]] "" \
        [Show [dict get $nominal gbw_mhz] %.3f]]
    lappend lines [format $row "P2 (MHz)" [format %.2f [expr {[dict get $paper p2] / 1e6}]] \
        [format %.2f [expr {[dict get $paper p2_exact] / 1e6}]] [Show [dict get $nominal p2_mhz] %.2f]]
    set real {}
    foreach zero [dict get $nominal zeros] {
        if {[lindex $zero 1] == 0 && [lindex $zero 0] > 0} {
            lappend real [expr {[lindex $zero 0] / 2 / $::ravgm::nodal::pi / 1e6}]
        }
    }
    lappend lines [format $row "Z (MHz)" [format "%.1f LHP" [expr {[dict get $paper z] / 1e6}]] \
        [format "%.1f LHP" [expr {[dict get $paper z_exact] / 1e6}]] \
        [expr {[llength $real] ? [format "%.1f RHP" [lindex $real 0]] : "no real RHP"}]]
    lappend lines [format $row "phase margin (deg)" "" "" [Show [dict get $nominal pm_deg] %.2f]]
    lappend lines [format $row "gain margin (dB)" "" "" [format %.2f [dict get $nominal gm_db]]]
    lappend lines [format $row "0 dB crossings" "" "" [dict get $nominal crossings]]
    lappend lines [format $row "damping" "" "" [Show [dict get $nominal damping] %.3f]]
    lappend lines [format $row "slew, I5/Cc (V/us)" [format %.3f [expr {[dict get $paper slew_paper] / 1e6}]] "" ""]
    lappend lines [format $row "slew, class A (V/us)" [format "%.3f up" [expr {[dict get $paper slew_rise] / 1e6}]] \
        [format "%.3f down" [expr {[dict get $paper slew_fall] / 1e6}]] ""]
    lappend lines [format "stage gains A1 %.1f, A2 %.2f, A3 %.2f, Af %.1f; gf %.3f mS" \
        [dict get $paper a1] [dict get $paper a2] [dict get $paper a3] [dict get $paper af] [expr {[dict get $paper gf] * 1e3}]]
    foreach note [dict get $nominal notes] {
        lappend lines "note: $note"
    }
    lappend lines "" "paper's closed-loop denominator, s^0 up: [lmap a [dict get $paper denominator] {format %.4g $a}] ([dict get $paper sign])"
    lappend lines "the same with 1 + A3: [lmap a [dict get $paper denominator_exact] {format %.4g $a}] ([dict get $paper sign_exact])"
    return $lines
}

# List the roots in MHz and the Routh array
proc ravgm::nodal::RootLines {nominal} {
    set lines [list "" "nodes: [join [dict get $nominal nodes] {, }]"]
    foreach {name key} {"open-loop poles" poles "zeros" zeros "closed-loop poles" closed_poles} {
        lappend lines "$name (MHz): [join [lmap root [dict get $nominal $key] {Root $root}] {, }]"
    }
    lappend lines "follower's closed-loop denominator, s^0 up: [lmap a [dict get $nominal closed] {format %.4g $a}]"
    lappend lines "Routh array, first column: [lmap row [dict get $nominal routh rows] {format %.4g [lindex $row 0]}]"
    return $lines
}

# Apply the rules at the values' own load and at the least load of the range
proc ravgm::nodal::VerdictLines {values nominal} {
    variable loads
    set own [dict get $values cl]
    set least [::tcl::mathfunc::min {*}$loads]
    set row "%-18s %-7s %-8s %-40s %s"
    set lines [list "" [format $row rule verdict load figure case]]
    foreach load [expr {$least == $own ? [list $own] : [list $own $least]}] {
        if {$load != $own} {
            dict set values cl $load
            set nominal [analyse $values]
        }
        set name [format "%g pF" [expr {$load * 1e12}]]
        foreach verdict [rules $values $nominal [robustness $values]] {
            set figure [dict get $verdict figure]
            if {[string is double -strict $figure]} {
                set figure [format "%.3f (limit %s)" $figure [dict get $verdict limit]]
            }
            lappend lines [format $row [dict get $verdict rule] [dict get $verdict verdict] $name $figure [dict get $verdict case]]
        }
    }
    return $lines
}

# Tabulate the figures at every load of the range
proc ravgm::nodal::RangeLines {spread} {
    set lines [list "" [format "%-8s %10s %10s %10s %10s %10s" "CL (pF)" "GBW (MHz)" "PM (deg)" "GM (dB)" crossings damping]]
    dict for {load figures} $spread {
        lappend lines [format "%-8s %10s %10s %10.2f %10d %10s" [format %g [expr {$load * 1e12}]] \
            [Show [dict get $figures gbw_mhz] %.3f] [Show [dict get $figures pm_deg] %.2f] \
            [dict get $figures gm_db] [dict get $figures crossings] [Show [dict get $figures damping] %.3f]]
    }
    return $lines
}
