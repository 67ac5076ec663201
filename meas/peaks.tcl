# Writes an ngspice control file that prints the peak terminal voltages of
# every kit device below xdut, so that a long run need not write its nodes.
# Run from a deck's control section in its run folder:
#   shell tclsh $ROOT/meas/peaks.tcl peaks.control
#   source peaks.control
source [file join [file dirname [info script]] netlist.tcl]

namespace eval peaks {}

# ngspice expression for the voltage between two nodes
proc peaks::across {a b} {
    foreach name {a b} {
        set $name [expr {[set $name] eq "0" ? "0" : "v([set $name])"}]
    }
    return "abs($a - $b)"
}

proc peaks::lines {devices} {
    set lines [list "* peak terminal voltages, written by meas/peaks.tcl" .control]
    set index 0
    foreach device $devices {
        lassign [netlist::stress_pairs $device] kind pairs
        foreach {terminal a b} $pairs {
            incr index
            lappend lines "let peak$index = vecmax([across $a $b])"
            lappend lines "echo \"peak $kind $terminal [lindex $device 0] \$&peak$index\""
        }
    }
    lappend lines "echo \"peaks written $index\"" .endc
    return $lines
}

if {[info script] eq $argv0} {
    set out [lindex $argv 0]
    set devices [netlist::devices [netlist::parse {run.sp cells.spice}] xdut]
    set channel [open $out w]
    puts $channel [join [peaks::lines $devices] \n]
    close $channel
}
