source [file join [file dirname [info script]] rfmeas.tcl]

# Largest mean current into the forced test pin over the windows of a
# locked run, each taken once the pin and its mux have settled.
rfmeas::guarded locked {
    lassign [rfmeas::load_run locked] meta raw
    set time [rfmeas::vector $raw time]
    set current [rfmeas::vector $raw i(vforce)]
    set pin [rfmeas::vector $raw v(atest)]
    set pairs {}
    for {set window 1} {[dict exists $meta window_start_$window]} {incr window} {
        set start [rfmeas::meta $meta window_start_$window]
        set stop [rfmeas::meta $meta window_stop_$window]
        set amps [rfmeas::mean $time $current $start $stop]
        set volts [rfmeas::mean $time $pin $start $stop]
        puts [format "locked: window %d, pin at %.3f V, %.2f nA" $window $volts [expr {$amps * 1e9}]]
        lappend pairs window$window [expr {abs($amps) * 1e6}]
    }
    if {[llength $pairs] != 8} {
        error "locked run has [expr {[llength $pairs] / 2}] windows, not 4"
    }
    rfmeas::figure pin_ua [lindex [rfmeas::worst $pairs -max] 1]
}
