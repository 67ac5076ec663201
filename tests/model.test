package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas model.tcl]
# the simulator files come from tests/cases/make_cases.tcl, run by make unit
set cases [file join $here .. build tests cases]
if {![file exists [file join $cases sweep model_sweep.meta]]} {
    error "no sweep cases in $cases: run make unit"
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / acos(-1.0)}]
}

# Amplitudes (peak volts) from 20 dB below to 4 dB above a drive of 0.17 V.
proc sweep_amplitudes {} {
    lmap offset {-20 -12 -8 -5 -3 -1.5 0 2 4} {expr {0.17 * pow(10.0, $offset / 20.0)}}
}

# laws

test law-1 {rapp law: small-signal gain, and 2^(-1/2p) of vsat where gain A meets vsat} -body {
    list [format %.4f [expr {[fit::rapp 4.0 1.0 1.0 1e-6] / 1e-6}]] \
        [format %.4f [fit::rapp 4.0 1.0 1.0 0.25]] [format %.4f [fit::rapp 4.0 1.0 3.0 0.25]] \
        [format %.4f [fit::rapp 4.0 1.0 3.0 100.0]]
} -result {4.0000 0.7071 0.8909 1.0000}

test law-2 {saleh phase keeps the sign of alpha and flattens as beta A^2 grows} -body {
    list [format %.4f [fit::saleh 0.5 0.0 2.0]] [format %.4f [fit::saleh -0.5 1.0 1.0]] \
        [format %.4f [fit::saleh 0.5 4.0 100.0]]
} -result {2.0000 -0.2500 0.1250}

# 1 dB compression point

test p1db-1 {smooth 10 log10(2) puts the point at A = vsat / gain: -3.979 dBm in, 15.021 dBm out} -body {
    set point [model::p1db [dict create gain 5.0 vsat 2.0 smooth [expr {10.0 * log10(2.0)}]]]
    list [format %.3f [dict get $point p1db_in_dbm]] [format %.3f [dict get $point p1db_out_dbm]]
} -result {-3.979 15.021}

test p1db-2 {a soft knee, smooth 1, compresses 1 dB at -13.930 dBm in and 3.132 dBm out} -body {
    set point [model::p1db [dict create gain 4.0 vsat 1.0 smooth 1.0]]
    list [format %.3f [dict get $point p1db_in_dbm]] [format %.3f [dict get $point p1db_out_dbm]]
} -result {-13.930 3.132}

test p1db-3 {the law itself is 1 dB under its small-signal gain at the point found} -body {
    lassign [fit::rapp_compression 6.4 1.7 2.3] input output
    list [format %.6f [expr {20.0 * log10([fit::rapp 6.4 1.7 2.3 $input] / (6.4 * $input))}]] \
        [format %.6f [expr {$output / [fit::rapp 6.4 1.7 2.3 $input]}]]
} -result {-1.000000 1.000000}

test p1db-4 {a smooth of zero fails} -body {
    model::p1db [dict create gain 5.0 vsat 2.0 smooth 0.0]
} -returnCodes error -match glob -result {rapp smooth '0.0' is not a positive number}

test p1db-5 {a negative smooth fails} -body {
    fit::rapp_compression 5.0 2.0 -1.5
} -returnCodes error -match glob -result {rapp smooth '-1.5' is not a positive number}

test p1db-6 {a law without vsat fails} -body {
    model::p1db [dict create gain 5.0 smooth 2.0]
} -returnCodes error -result {law has no vsat}

test p1db-7 {a garbled gain fails} -body {
    model::p1db [dict create gain 5.0x vsat 2.0 smooth 2.0]
} -returnCodes error -match glob -result {rapp gain '5.0x' is not a positive number}

test p1db-8 {a gain that is not a number fails} -body {
    fit::rapp_compression NaN 2.0 2.0
} -returnCodes error -match glob -result {rapp gain 'NaN' is not a positive number}

# fits recover their own samples

test fit-1 {a known rapp curve is recovered from its samples} -body {
    set amplitudes [sweep_amplitudes]
    set outputs [lmap amplitude $amplitudes {fit::rapp 6.4 1.7 2.3 $amplitude}]
    set law [fit::rapp_fit $amplitudes $outputs]
    list [expr {abs([dict get $law gain] / 6.4 - 1.0) < 1e-5}] \
        [expr {abs([dict get $law vsat] / 1.7 - 1.0) < 1e-5}] \
        [expr {abs([dict get $law smooth] / 2.3 - 1.0) < 1e-4}] \
        [expr {[dict get $law max_db] < 1e-5}]
} -result {1 1 1 1}

test fit-2 {a hard rapp knee is recovered too} -body {
    set amplitudes [sweep_amplitudes]
    set outputs [lmap amplitude $amplitudes {fit::rapp 12.0 1.2 6.0 $amplitude}]
    set law [fit::rapp_fit $amplitudes $outputs]
    lmap name {gain vsat smooth} {format %.3f [dict get $law $name]}
} -result {12.000 1.200 6.000}

test fit-3 {a known am-pm with its delay is recovered, alpha positive} -body {
    set amplitudes [sweep_amplitudes]
    set phases [lmap amplitude $amplitudes {expr {-2.4 + [fit::saleh 13.0 50.0 $amplitude]}}]
    set law [fit::saleh_fit $amplitudes $phases]
    list [format %.4f [dict get $law offset]] [format %.3f [dict get $law phase_alpha]] \
        [format %.3f [dict get $law phase_beta]] [expr {[dict get $law max_rad] < 1e-6}]
} -result {-2.4000 13.000 50.000 1}

test fit-4 {a phase that falls with drive gives a negative alpha, across the wrap at pi} -body {
    set amplitudes [sweep_amplitudes]
    set phases [lmap amplitude $amplitudes {fit::wrap [expr {3.1 + [fit::saleh -4.0 10.0 $amplitude]}]}]
    set law [fit::saleh_fit $amplitudes $phases]
    list [format %.4f [dict get $law offset]] [format %.3f [dict get $law phase_alpha]] \
        [format %.3f [dict get $law phase_beta]]
} -result {3.1000 -4.000 10.000}

test fit-5 {a gain that doubles across the sweep is refused as a rapp law} -body {
    set amplitudes [sweep_amplitudes]
    set points {}
    foreach amplitude $amplitudes {
        set gain [expr {3.0 * (1.0 + $amplitude / 0.27)}]
        lappend points [dict create amplitude $amplitude output [expr {$gain * $amplitude}] phase 0.0]
    }
    model::fit_law $points
} -returnCodes error -match glob -result {am-am fit refused*}

test fit-6 {sweep inputs out of order fail} -body {
    fit::rapp_fit {0.1 0.05 0.2 0.3} {0.5 0.25 0.9 1.1}
} -returnCodes error -match glob -result {*ascend*}

test fit-7 {a garbled output amplitude fails} -body {
    fit::rapp_fit {0.05 0.1 0.2 0.3} {0.25 0.5 0.9x 1.1}
} -returnCodes error -match glob -result {garbled sweep value*}

# simulator sweeps

test sweep-1 {an rc low-pass at its corner reads 0.7071 of the source amplitude at -45 degrees} -body {
    lassign [model::read_sweep [file join $cases sweep] {-6 -3 0} 16 {}] meta points
    lmap point $points {
        list [format %.3f [dict get $point drive_dbm]] \
            [expr {abs([dict get $point output] / [dict get $point amplitude] - sqrt(0.5)) < 1e-3}] \
            [expr {abs([degrees [dict get $point phase]] + 45.0) < 0.05}]
    }
} -result {{-6.000 1 1} {-3.000 1 1} {0.000 1 1}}

test sweep-2 {a sweep with a point missing fails} -body {
    model::read_sweep [file join $cases sweep_missing] {-6 -3 0} 16 {}
} -returnCodes error -match glob -result {sweep point 1: no raw file*}

test sweep-3 {a sweep with a garbled point fails} -body {
    model::read_sweep [file join $cases sweep_garbled] {-6 -3 0} 16 {}
} -returnCodes error -match glob -result {sweep point 1: *garbled number*}

test sweep-4 {a sweep whose last point is cut short fails} -body {
    model::read_sweep [file join $cases sweep_truncated] {-6 -3 0} 16 {}
} -returnCodes error -match glob -result {sweep point 2: *points, its header says*}

test sweep-5 {a sweep log cut before its closing marker fails} -body {
    rfmeas::check_log [file join $cases sweep_truncated sweep.log] "end of model sweep"
} -returnCodes error -match glob -result {*did not finish}

test sweep-6 {a sweep run at other drives than asked fails} -body {
    model::read_sweep [file join $cases sweep] {-6 -2 0} 16 {}
} -returnCodes error -match glob -result {sweep point 1: drive -3.000 dBm is not -2 dB*}

test sweep-7 {a sweep that ran fewer points than asked fails} -body {
    model::read_sweep [file join $cases sweep] {-9 -6 -3 0} 16 {}
} -returnCodes error -match glob -result {sweep ran 3 points, not 4}

test sweep-8 {a sweep missing its bias nodes fails} -body {
    model::read_sweep [file join $cases sweep] {-6 -3 0} 16 {xdut.vg1}
} -returnCodes error -match glob -result {*no vector v(xdut.vg1)*}

# agreement

test agreement-1 {model power above or below the transistors gives the same positive error} -body {
    list [format %.3f [model::agreement 11.32 11.50]] [format %.3f [model::agreement 11.50 11.32]]
} -result {0.180 0.180}

# compiled model

test compiled-1 {the compiled model follows its law, at zero drive too, and rotates by its phase} -setup {
    set dir [makeDirectory compiled]
    model::spiceinit $dir
} -body {
    set law [dict create gain 6.4 vsat 1.7 smooth 2.3 phase_alpha 1.5 phase_beta 4.0]
    set amplitudes {0.0 0.05 0.17 0.4}
    set results [model::run_law $dir [file join $cases foghorn_drive.osdi] $law $amplitudes]
    model::check_law $law [lrange $amplitudes 1 end] [lrange $results 1 end]
    list [format %.4f [lindex $results 0 0]] [format %.4f [lindex $results 1 0]] \
        [format %.4f [lindex $results 3 0]] [format %.4f [lindex $results 3 1]]
} -cleanup {
    removeDirectory compiled
} -result {0.0000 0.3200 1.6485 0.1463}

test compiled-2 {a model output off its law by a factor of two is refused} -body {
    set law [dict create gain 6.4 vsat 1.7 smooth 2.3 phase_alpha 1.5 phase_beta 4.0]
    model::check_law $law {0.17} [list [list [expr {2.0 * [fit::rapp 6.4 1.7 2.3 0.17]}] \
        [fit::saleh 1.5 4.0 0.17]]]
} -returnCodes error -match glob -result {compiled model gives*}

test compiled-3 {a model phase of the wrong sign is refused} -body {
    set law [dict create gain 6.4 vsat 1.7 smooth 2.3 phase_alpha 1.5 phase_beta 4.0]
    model::check_law $law {0.17} [list [list [fit::rapp 6.4 1.7 2.3 0.17] [expr {-[fit::saleh 1.5 4.0 0.17]}]]]
} -returnCodes error -match glob -result {compiled model gives*}

test compiled-4 {a missing compiled model fails} -body {
    model::run_law [temporaryDirectory] [file join $cases none.osdi] {} {0.1}
} -returnCodes error -match glob -result {no compiled model*}

test deck-1 {a template left with a placeholder fails} -setup {
    set template [makeFile "title\n.include @header\n.include @netlist\n.end" template.sp]
} -body {
    model::fill $template [file join [temporaryDirectory] filled.sp] [list @header header.spice]
} -cleanup {
    removeFile template.sp
} -returnCodes error -match glob -result {*leaves @netlist unfilled}

test deck-2 {a deck that stops on an undefined cell fails its run} -setup {
    set dir [makeDirectory broken]
    set deck [makeFile "broken deck\nxload a 0 missing_cell\n.control\nop\necho \"end of model law\"\n.endc\n.end" \
        broken.sp $dir]
} -body {
    rfmeas::run_deck $deck "end of model law"
} -cleanup {
    removeDirectory broken
} -returnCodes error -match glob -result {ngspice failed on broken.sp*}

