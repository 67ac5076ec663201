source [file join [file dirname [info script]] rfmeas.tcl]

set bench [lindex $argv 0]
rfmeas::guarded $bench {
    if {$bench ni {quiescent powerdown}} {
        error "no bench $bench"
    }
    lassign [rfmeas::load_run $bench] meta raw
    set tstop [rfmeas::meta $meta tstop]
    set tstart [expr {$tstop / 2}]
    lassign [rfmeas::supply_power $raw $tstart $tstop] power each
    dict for {node figures} $each {
        lassign $figures watts amps
        puts [format "%s: %.4f mA, %.4f mW" $node [expr {$amps * 1e3}] [expr {$watts * 1e3}]]
    }

    if {$bench eq "quiescent"} {
        set time [rfmeas::vector $raw time]
        set load [rfmeas::mean $time [rfmeas::vector $raw v(load)] $tstart $tstop]
        rfmeas::figure pq_mw [expr {$power * 1e3}]
        rfmeas::figure load_dc_ua [expr {abs($load) / 50.0 * 1e6}]
    } else {
        set amps 0.0
        foreach node {vdd vpa refsup} {
            set amps [expr {$amps + [lindex [dict get $each $node] 1]}]
        }
        rfmeas::figure ipd_ua [expr {$amps * 1e6}]
    }
}
