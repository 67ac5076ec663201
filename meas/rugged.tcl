source [file join [file dirname [info script]] rfmeas.tcl]
source [file join [file dirname [info script]] edges.tcl]

if {[info script] ne $argv0} {
    return
}

rfmeas::guarded rugged {
    lassign [rfmeas::load_run rugged] meta raw
    set f [rfmeas::meta $meta frequency]
    set tstop [rfmeas::meta $meta tstop]
    set periods 16
    set tstart [expr {$tstop - $periods / $f}]
    set time [rfmeas::vector $raw time]

    # settled tone and bias, and the drive that the gain step set
    rfmeas::check_settled_tone $time [rfmeas::vector $raw v(load)] $f $periods $tstop 0.05
    foreach node {xdut.vg1 xdut.vg2} {
        rfmeas::check_settled_bias $time [rfmeas::vector $raw v($node)] $f $tstart $tstop 0.010 $node
    }
    set source [rfmeas::magnitude [rfmeas::harmonic $time [rfmeas::vector $raw v(source)] $f $periods $tstop]]
    rfmeas::check_drive [rfmeas::meta $meta drive_dbm] [rfmeas::dbm [rfmeas::available_power $source 50.0]]

    # peaks over the saved window, printed by the simulator itself
    edges::report rugged [edges::read_peaks [file join [rfmeas::rundir] run.log]]

    rfmeas::figure m1_drain_peak_v [rfmeas::peak $time [rfmeas::vector $raw v(xdut.xstack.mid)] $tstart $tstop]
    rfmeas::figure drain_peak_v [rfmeas::peak $time [rfmeas::vector $raw v(xdut.drain)] $tstart $tstop]

    # power into the 25 ohm end of the line
    set far [rfmeas::magnitude [rfmeas::harmonic $time [rfmeas::vector $raw v(far)] $f $periods $tstop]]
    rfmeas::figure pout_dbm [rfmeas::dbm [rfmeas::tone_power $far 25.0]]
}
