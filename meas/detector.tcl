source [file join [file dirname [info script]] rfmeas.tcl]

# the reading must agree with itself over this span at the end of each level
namespace eval detector {
    variable span 30e-9
}

# Refuses a level whose reading still approaches its final value: the
# one-period means at the end of the level and span before it must agree
# within 2 mV.
proc detector::check_settled {time reading f stop} {
    variable span
    rfmeas::check_settled_bias $time $reading $f [expr {$stop - $span}] $stop 0.002 "detector reading"
}

# Reading (det less ref, at atest) and true output power at each tone level
# of a detector run, as a list of {reading dBm}.
proc detector::levels {bench} {
    lassign [rfmeas::load_run $bench] meta raw
    set f [rfmeas::meta $meta frequency]
    set time [rfmeas::vector $raw time]
    set atest [rfmeas::vector $raw v(atest)]
    set ref [rfmeas::mean $time $atest [rfmeas::meta $meta ref_start] [rfmeas::meta $meta ref_stop]]

    set periods 8
    set found {}
    for {set level 1} {[dict exists $meta level_end_$level]} {incr level} {
        set stop [rfmeas::meta $meta level_end_$level]
        set start [expr {$stop - $periods / $f}]
        set load [rfmeas::magnitude [rfmeas::harmonic $time [rfmeas::vector $raw v(load)] $f $periods $stop]]
        set source [rfmeas::magnitude [rfmeas::harmonic $time [rfmeas::vector $raw v(source)] $f $periods $stop]]
        rfmeas::check_drive [rfmeas::meta $meta drive_dbm_$level] [rfmeas::dbm [rfmeas::available_power $source 50.0]]
        detector::check_settled $time $atest $f $stop
        set det [rfmeas::mean $time $atest $start $stop]
        lappend found [list [expr {$det - $ref}] [rfmeas::dbm [rfmeas::tone_power $load 50.0]]]
    }
    if {[llength $found] < 3} {
        error "detector run has [llength $found] tone levels"
    }
    return $found
}

if {[info script] eq $argv0} {
    rfmeas::guarded detector {
        set law [rfmeas::readlaw [file join [file dirname [info script]] detector_law.txt]]
        set errors {}
        set level 0
        foreach pair [detector::levels detector] {
            lassign $pair reading true_dbm
            incr level
            set read_dbm [rfmeas::law_power $law $reading]
            lappend errors level$level [expr {abs($read_dbm - $true_dbm)}]
            puts [format "detector: level %d reading %.4f V, %.2f dBm against %.2f dBm" \
                $level $reading $read_dbm $true_dbm]
        }
        rfmeas::figure error_db [lindex [rfmeas::worst $errors -max] 1]
    }
}
