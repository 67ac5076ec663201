package require Tcl 8.6

namespace eval netlist {}

# Joins continuation lines, drops comments and folds case, as ngspice reads.
proc netlist::lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation with nothing before it in $path"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Subcircuit definitions and top-level subcircuit instances of some files.
proc netlist::parse {paths} {
    set subckts [dict create]
    set top {}
    set current {}
    foreach path $paths {
        foreach line [lines $path] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports $word
                    }
                    dict set subckts $current ports $ports
                    dict set subckts $current instances {}
                }
                .ends {
                    set current {}
                }
                x* {
                    set instance [instance $words]
                    if {$current eq ""} {
                        lappend top $instance
                    } else {
                        dict with subckts $current {
                            lappend instances $instance
                        }
                    }
                }
            }
        }
    }
    return [dict create subckts $subckts top $top]
}

# {name nodes cell} of an instance line.
proc netlist::instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    if {[llength $nodes] < 2} {
        error "garbled instance line '[join $words]'"
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# Every kit device below the top-level instance named root, as a list of
# {path model nodes}, with nodes named as ngspice names them.
proc netlist::devices {netlist root} {
    set subckts [dict get $netlist subckts]
    foreach instance [dict get $netlist top] {
        lassign $instance name nodes cell
        if {$name eq $root} {
            if {![dict exists $subckts $cell]} {
                error "no subckt $cell for $root"
            }
            set ports [dict get $subckts $cell ports]
            set map [dict create]
            foreach port $ports node $nodes {
                dict set map $port $node
            }
            return [walk $subckts $name $cell $map]
        }
    }
    error "no top-level instance $root"
}

proc netlist::walk {subckts path cell map} {
    set found {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes child
        set mapped {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend mapped 0
            } else {
                lappend mapped $path.$node
            }
        }
        if {[string match sky130_fd_pr__* $child]} {
            lappend found [list $path.$name $child $mapped]
        } elseif {[dict exists $subckts $child]} {
            set ports [dict get $subckts $child ports]
            if {[llength $ports] != [llength $mapped]} {
                error "instance $path.$name of $child has [llength $mapped] nodes for [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend found {*}[walk $subckts $path.$name $child $inner]
        } else {
            error "no subckt $child for $path.$name"
        }
    }
    return $found
}

# The kind of a kit device and the terminal pairs whose voltage its rating
# bounds, as {kind {name a b ...}}: thin or thick transistors by Vds and
# Vgs, MIM capacitors across their plates, and resistors, which have none.
proc netlist::stress_pairs {device} {
    lassign $device path model nodes
    switch -glob -- $model {
        *fet_g5v0d10v5* {set kind thick}
        *fet_01v8* {set kind thin}
        *cap_mim_m3_1 {return [list mim [list across {*}[lrange $nodes 0 1]]]}
        *res_high_po* {return [list resistor {}]}
        default {error "device $path of model $model has no stress rule"}
    }
    lassign $nodes drain gate source
    return [list $kind [list vds $drain $source vgs $gate $source]]
}

package provide netlist 1.0
