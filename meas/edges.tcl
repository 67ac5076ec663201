source [file join [file dirname [info script]] rfmeas.tcl]

namespace eval edges {}

# Peak lines that the run's peaks.control printed into its log, as a dict
# of {path volts} lists by kind and terminal pair (thin_vds, mim_across, ...).
proc edges::read_peaks {log} {
    if {![file readable $log]} {
        error "no simulator log $log"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set peaks [dict create]
    set count 0
    set written -1
    foreach line $lines {
        if {[regexp {^peak (\S+) (\S+) (\S+) (\S+)$} $line -> kind terminal path volts]} {
            set volts [rfmeas::number $volts "peak line of $path"]
            dict lappend peaks ${kind}_$terminal $path [expr {round($volts * 1e3) / 1e3}]
            incr count
        } elseif {[regexp {^peaks written (\S+)$} $line -> written]} {
            set written [rfmeas::number $written "peak count"]
        } elseif {[string match "peak *" $line]} {
            error "garbled peak line '$line'"
        }
    }
    if {$written < 0} {
        error "the run log has no peak count"
    }
    if {$count == 0 || $count != $written} {
        error "the run log holds $count peak lines of $written written"
    }
    return $peaks
}

# Prints the worst device of each kind of a read_peaks dict as the bench's
# figures.
proc edges::report {bench peaks} {
    foreach {figure key} {thin_vds_max thin_vds thin_vgs_max thin_vgs thick_vds_max thick_vds mim_v_max mim_across} {
        lassign [rfmeas::worst [dict get $peaks $key] -max] path value
        rfmeas::figure $figure $value
        puts [format "%s: %s %.3f V at %s" $bench $figure $value $path]
    }
}

if {[info script] ne $argv0} {
    return
}

set bench [lindex $argv 0]
rfmeas::guarded $bench {
    if {$bench ni {edge_fall edge_rise}} {
        error "no bench $bench"
    }
    lassign [rfmeas::load_run $bench] meta raw
    set f [rfmeas::meta $meta frequency]
    set time [rfmeas::vector $raw time]
    # the largest step is 16 ps, so the drive is fitted at the simulator's
    # own points rather than resampled
    set stop [rfmeas::meta $meta tone_stop]
    set source [rfmeas::tone_fit $time [rfmeas::vector $raw v(source)] $f [expr {$stop - 16 / $f}] $stop]
    rfmeas::check_drive [rfmeas::meta $meta drive_dbm] [rfmeas::dbm [rfmeas::available_power $source 50.0]]

    edges::report $bench [edges::read_peaks [file join [rfmeas::rundir] run.log]]
}
