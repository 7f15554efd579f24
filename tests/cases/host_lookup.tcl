# Lookup inside a host program
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ravgm

# Print one answer that the test holds against tclsh
set table [ravgm::table sky130 nfet_01v8 tt]
puts "host lookup: Tcl [info patchlevel], id_w = [ravgm::lookup $table id_w l 1 gm_id 15]"
flush stdout

# Leave Magic, which would otherwise wait at its prompt
if {[namespace exists ::magic]} {
    quit -noprompt
}
