# Kit data

namespace eval ravgm::kit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable loaded {}
}

# List the kits that have a file in kits/
proc ravgm::kit::names {} {
    variable root
    return [lsort [lmap file [glob -nocomplain -directory [file join $root kits] *.tcl] {
        file rootname [file tail $file]
    }]]
}

# Read a kit file into a dict
# The file runs in a safe interpreter whose only own commands are kit, corner
# and device, so that a kit file holds data and nothing else.
proc ravgm::kit::load {name} {
    variable root
    variable loaded
    if {[dict exists $loaded $name]} {
        return [dict get $loaded $name]
    }
    set path [file join $root kits $name.tcl]
    if {![file isfile $path]} {
        error "unknown kit '$name'; the kits are: [join [names] {, }]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set data [dict create name $name corners {} devices {}]
    set reader [interp create -safe]
    interp alias $reader kit {} ravgm::kit::Set data
    interp alias $reader corner {} ravgm::kit::Entry data corners
    interp alias $reader device {} ravgm::kit::Entry data devices
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "kit file $path: $message"
    }

    foreach key {signoff supply finger_width models spiceinit environment vgs vds vsb quantities} {
        if {![dict exists $data $key]} {
            error "kit file $path sets no '$key'"
        }
    }
    if {![dict size [dict get $data devices]] || ![dict size [dict get $data corners]]} {
        error "kit file $path names no device or no corner"
    }
    dict set loaded $name $data
    return $data
}

proc ravgm::kit::Set {variable key value} {
    upvar 1 $variable data
    dict set data $key $value
    return
}

proc ravgm::kit::Entry {variable group name value} {
    upvar 1 $variable data
    if {[dict exists $data $group $name]} {
        error "$name is given twice"
    }
    dict set data $group $name $value
    return
}

# Look up a device or a corner of a kit
proc ravgm::kit::device {kit device} {
    set data [load $kit]
    if {![dict exists $data devices $device]} {
        error "kit $kit has no device '$device'; its devices are: [join [dict keys [dict get $data devices]] {, }]"
    }
    return [dict get $data devices $device]
}

proc ravgm::kit::corner {kit corner} {
    set data [load $kit]
    if {![dict exists $data corners $corner]} {
        error "kit $kit has no corner '$corner'; its corners are: [join [dict keys [dict get $data corners]] {, }]"
    }
    return [dict get $data corners $corner]
}

proc ravgm::kit::devices {kit} {
    return [dict keys [dict get [load $kit] devices]]
}

proc ravgm::kit::corners {kit} {
    return [dict keys [dict get [load $kit] corners]]
}

# Check one finger of a drawn device
# A device of total width w in nf fingers must use the kit's finger width, and
# never a finger wider than the models hold.
proc ravgm::kit::finger {kit width fingers} {
    set data [load $kit]
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "finger count '$fingers' is not a whole number of at least 1"
    }
    set finger [expr {double($width) / $fingers}]
    if {[dict exists $data finger_max] && $finger > [dict get $data finger_max] * (1 + 1e-9)} {
        error [format "a finger of %g um is wider than the %g um that the %s models hold" \
            $finger [dict get $data finger_max] $kit]
    }
    set wanted [dict get $data finger_width]
    if {abs($finger - $wanted) > 1e-6 * $wanted} {
        error [format "a finger of %g um is not the kit's finger width of %g um" $finger $wanted]
    }
    return $finger
}

# Expand $PDK_ROOT in a kit path or model line
proc ravgm::kit::expand {text} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
}

# Write a file through a scratch file that is renamed into place
# A failed write leaves no half-written file behind.
proc ravgm::kit::save {text path} {
    set scratch $path.part
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $scratch w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $scratch $path
    } message]} {
        catch {close $channel}
        file delete -force $scratch
        error "could not write $path: $message"
    }
    return $path
}
