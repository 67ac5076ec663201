source [file join [file dirname [info script]] stress.tcl]

namespace eval order {}

# Refuses a run whose operating point did not converge on its own, since
# ngspice then quietly takes one from a transient and latches are left
# wherever that transient put them.
proc order::check_operating_point {log} {
    set channel [open $log r]
    set text [string tolower [read $channel]]
    close $channel
    foreach phrase {"transient op" "stepping failed" "no convergence" "singular matrix" "timestep too small"} {
        if {[string first $phrase $text] >= 0} {
            error "the run log says '$phrase'"
        }
    }
}

# Worst rating figure of a run: the largest peak of keys across every
# device, as {path volts}.
proc order::worst {peaks keys} {
    set pairs {}
    foreach key $keys {
        lappend pairs {*}[dict get $peaks $key]
    }
    return [rfmeas::worst $pairs -max]
}

set bench [lindex $argv 0]
rfmeas::guarded $bench {
    if {$bench ni {order_absent order_collapse}} {
        error "no bench $bench"
    }
    lassign [rfmeas::load_run $bench] meta transient
    set dir [rfmeas::rundir]
    order::check_operating_point [file join $dir run.log]
    set point [rfmeas::readraw [file join $dir ${bench}_op.raw] "Operating Point"]
    if {[dict get $point points] != 1} {
        error "operating point file holds [dict get $point points] points"
    }
    dict set point vector time {0.0}

    set devices [stress::devices $dir]
    set tstop [rfmeas::meta $meta tstop]
    set runs [list transient [stress::peaks $transient $devices 0.0 $tstop] \
        operating_point [stress::peaks $point $devices 0.0 0.0]]
    foreach {figure keys} {thin_max {thin_vds thin_vgs} thick_max {thick_vds thick_vgs}} {
        set pairs {}
        foreach {run peaks} $runs {
            lassign [order::worst $peaks $keys] path volts
            puts [format "%s: %s %.3f V at %s in the %s" $bench $figure $volts $path $run]
            lappend pairs "$run $path" $volts
        }
        rfmeas::figure $figure [lindex [rfmeas::worst $pairs -max] 1]
    }
    foreach node {vdd xdut.vg2 xdut.vg1 xdut.xstack.mid} {
        puts [format "%s: %s at %.3f V with vdd absent" $bench $node \
            [lindex [rfmeas::vector $point v($node)] 0]]
    }
}
