source [file join [file dirname [info script]] rfmeas.tcl]

set bench [lindex $argv 0]
rfmeas::guarded $bench {
    lassign [rfmeas::load_run $bench] meta raw
    set bias [dict get {large {xdut.vg1 xdut.vg2} package_large {xdut.vg1 xdut.vg2} loadline {vg1 vg2}
        function {xdut.xcore.vg1 xdut.xcore.vg2}} $bench]
    set figures [rfmeas::tone_figures $meta $raw 32 $bias]
    dict with figures {
        rfmeas::figure pout_dbm [rfmeas::dbm $pout]
        if {$bench in {large package_large loadline}} {
            rfmeas::figure pae_pct [rfmeas::pae $pout $pin $pdc]
        }
        puts [format "%s: drive %.2f dBm, gain %.2f dB, supply %.2f mW, pae %.1f%%" $bench \
            [rfmeas::dbm $pin] [rfmeas::meta $meta gain_db] [expr {$pdc * 1e3}] [rfmeas::pae $pout $pin $pdc]]
    }
}
