package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas rfmeas.tcl]
source [file join $here .. meas detector.tcl]
# the simulator files come from tests/cases/make_cases.tcl, run by make unit
set cases [file join $here .. build tests cases]
if {![file exists [file join $cases tone.raw]]} {
    error "no simulator cases in $cases: run make unit"
}

# synthetic waveforms

proc tone_wave {amplitude f periods {phase 0.0} {shape {}}} {
    set pi [expr {acos(-1.0)}]
    set time {}
    set value {}
    set count [expr {$periods * 97}]
    for {set k 0} {$k <= $count} {incr k} {
        # uneven steps, as a transient writes them
        set t [expr {($k + 0.3 * sin($k)) / (97.0 * $f)}]
        if {$k == 0} {set t 0.0}
        if {$k == $count} {set t [expr {$periods / double($f)}]}
        set x [expr {$amplitude * sin(2.0 * $pi * $f * $t + $phase)}]
        if {$shape ne ""} {
            set x [apply $shape $x $t]
        }
        lappend time $t
        lappend value $x
    }
    return [list $time $value]
}

# fundamental

test number-1 {an infinite or undefined value from the simulator is refused} -body {
    set refused 0
    foreach text {inf -Inf 1e309 nan} {
        incr refused [catch {rfmeas::number $text test}]
    }
    list $refused [rfmeas::number 2.5e-3 test]
} -result {4 0.0025}

test harmonic-1 {amplitude of a clean tone} -body {
    lassign [tone_wave 0.7 2.44e9 20] time value
    set amplitude [rfmeas::magnitude [rfmeas::harmonic $time $value 2.44e9 10 [lindex $time end]]]
    expr {abs($amplitude - 0.7) < 0.001}
} -result 1

test harmonic-2 {phase sign: a sine reads minus j, a cosine reads one} -body {
    lassign [tone_wave 1.0 1e9 8] time value
    lassign [rfmeas::harmonic $time $value 1e9 4 [lindex $time end]] re im
    lassign [tone_wave 1.0 1e9 8 [expr {acos(-1.0) / 2}]] time value
    lassign [rfmeas::harmonic $time $value 1e9 4 [lindex $time end]] re2 im2
    lmap part [list $re $im $re2 $im2] {expr {round($part * 100) / 100.0}}
} -result {0.0 -1.0 1.0 0.0}

test harmonic-3 {the second harmonic is not read as the fundamental} -body {
    lassign [tone_wave 1.0 1e9 8 0.0 {{x t} {expr {0.3 * sin(4.0 * acos(-1.0) * 1e9 * $t)}}}] time value
    list [format %.3f [rfmeas::magnitude [rfmeas::harmonic $time $value 1e9 4 [lindex $time end]]]] \
        [format %.3f [rfmeas::magnitude [rfmeas::harmonic $time $value 1e9 4 [lindex $time end] 2]]]
} -result {0.000 0.300}

test harmonic-4 {a window of part of a period is refused} -body {
    lassign [tone_wave 1.0 1e9 8] time value
    rfmeas::harmonic $time $value 1e9 2.5 [lindex $time end]
} -returnCodes error -match glob -result {*whole number of periods*}

test mean-1 {mean of an offset tone over whole periods} -body {
    lassign [tone_wave 0.5 1e9 10 0.0 {{x t} {expr {$x + 1.25}}}] time value
    format %.4f [rfmeas::mean $time $value 2e-9 8e-9]
} -result 1.2500

# power and efficiency

test power-1 {tone power and available power in 50 ohm} -body {
    list [format %.3f [rfmeas::dbm [rfmeas::tone_power 1.0 50]]] \
        [format %.3f [rfmeas::dbm [rfmeas::available_power 2.0 50]]]
} -result {10.000 10.000}

test power-2 {power-added efficiency counts the input power against the output} -body {
    list [format %.2f [rfmeas::pae 10e-3 1e-3 45e-3]] [format %.2f [rfmeas::pae 1e-3 10e-3 45e-3]]
} -result {20.00 -20.00}

test power-3 {a drive 0.05 dB off passes, 0.2 dB off fails} -body {
    list [format %.2f [rfmeas::check_drive -1.0 -0.95]] \
        [catch {rfmeas::check_drive -1.0 -1.2} message] $message
} -result {0.05 1 {input drive -1.20 dBm is -0.20 dB from the intended -1.00 dBm}}

# compression of a tanh-limited tone

# y = A tanh(g x / A) compresses by 1 dB at g x / A = 0.712697, the root of
# its describing function at -1 dB found by quadrature; with A = 1 V and
# g = 4 into 50 ohm that is an input of -4.983 dBm and an output of 6.058 dBm.
test compression-1 {tanh tone of known 1 dB compression point} -body {
    set pins {}
    set pouts {}
    for {set step 0} {$step <= 80} {incr step} {
        set pin [expr {-40.0 + 0.5 * $step}]
        set amplitude [expr {sqrt(2.0 * 50 * [rfmeas::watts $pin])}]
        lassign [tone_wave $amplitude 2.44e9 6 0.0 {{x t} {expr {tanh(4.0 * $x)}}}] time value
        set vout [rfmeas::magnitude [rfmeas::harmonic $time $value 2.44e9 4 [lindex $time end]]]
        lappend pins $pin
        lappend pouts [rfmeas::dbm [rfmeas::tone_power $vout 50]]
    }
    lassign [rfmeas::compression $pins $pouts] gain p1db_in p1db_out
    list [format %.1f $gain] [expr {abs($p1db_in + 4.983) < 0.1}] [expr {abs($p1db_out - 6.058) < 0.1}]
} -result {12.0 1 1}

test compression-2 {a sweep that never compresses fails} -body {
    rfmeas::compression {-10 -5 0} {5 10 15}
} -returnCodes error -match glob -result {*does not reach*}

test compression-3 {a sweep out of order fails} -body {
    rfmeas::compression {-5 -10 0} {10 5 14}
} -returnCodes error -match glob -result {*ascend*}

# worst of two corners in either order

test worst-1 {largest of two corners, both orders} -body {
    list [rfmeas::worst {ss_hot 1.71 ff_cold 1.93} -max] [rfmeas::worst {ff_cold 1.93 ss_hot 1.71} -max]
} -result {{ff_cold 1.93} {ff_cold 1.93}}

test worst-2 {smallest of two corners, both orders} -body {
    list [rfmeas::worst {ss_hot 9.4 tt 11.2} -min] [rfmeas::worst {tt 11.2 ss_hot 9.4} -min]
} -result {{ss_hot 9.4} {ss_hot 9.4}}

test worst-3 {a garbled corner figure fails} -body {
    rfmeas::worst {tt 11.2 ss_hot 9,4} -min
} -returnCodes error -match glob -result {garbled number*}

# tone fit at the simulator's own points

test fit-1 {a coarse, uneven tone with an offset fits to its amplitude} -body {
    set time {}
    set value {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {($k + 0.4 * sin(3.0 * $k)) * 16e-12}]
        lappend time $t
        lappend value [expr {0.2 + 0.7 * sin(2.0 * acos(-1.0) * 2.44e9 * $t + 0.3)}]
    }
    format %.5f [rfmeas::tone_fit $time $value 2.44e9 0.5e-9 6.0e-9]
} -result 0.70000

test fit-2 {a window with too few points fails} -body {
    rfmeas::tone_fit {0 1e-9 2e-9 3e-9} {0 1 0 -1} 2.44e9 0 3e-9
} -returnCodes error -match glob -result {only 4 points*}

# settling refusal

test settled-1 {a steady tone passes} -body {
    lassign [tone_wave 1.0 1e9 20] time value
    expr {[rfmeas::check_settled_tone $time $value 1e9 10 [lindex $time end] 0.05] < 0.01}
} -result 1

test settled-2 {a tone still growing is refused} -body {
    lassign [tone_wave 1.0 1e9 20 0.0 {{x t} {expr {$x * (1.0 + 1e8 * $t)}}}] time value
    rfmeas::check_settled_tone $time $value 1e9 10 [lindex $time end] 0.05
} -returnCodes error -match glob -result {fundamental still moves*}

test settled-3 {a drifting bias node is refused} -body {
    lassign [tone_wave 0.0 1e9 20 0.0 {{x t} {expr {0.5 + 2e6 * $t}}}] time value
    rfmeas::check_settled_bias $time $value 1e9 10e-9 20e-9 0.01 vg1
} -returnCodes error -result {vg1 drifts by 18.0 mV across the window}

# a detector level: 0.1 V step at t = 0, about the largest between the
# bench's levels, approached with time constant tau
proc detector_level {tau stop} {
    set time {}
    set value {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * $stop / 4000.0}]
        lappend time $t
        lappend value [expr {0.03 + 0.1 * (1.0 - exp(-$t / $tau)) + 0.001 * sin(2.0 * acos(-1.0) * 2.44e9 * $t)}]
    }
    return [list $time $value]
}

test detector-settled-1 {a 16 ns approach over a 45 ns level is refused} -body {
    lassign [detector_level 16e-9 45e-9] time value
    detector::check_settled $time $value 2.44e9 45e-9
} -returnCodes error -match glob -result {detector reading drifts by *}

test detector-settled-2 {the same approach over a 130 ns level passes} -body {
    lassign [detector_level 16e-9 130e-9] time value
    expr {[detector::check_settled $time $value 2.44e9 130e-9] < 0.002}
} -result 1

test tone-bias-1 {a tone run without its bias nodes fails} -body {
    lassign [tone_wave 1.0 1e9 40] time value
    set raw [dict create plot "Transient Analysis" points [llength $time] names {}]
    foreach name {v(load) v(source)} {
        dict set raw vector $name $value
    }
    dict set raw vector time $time
    set meta [dict create frequency 1e9 tstop [lindex $time end] drive_dbm 10]
    rfmeas::tone_figures $meta $raw 32
} -returnCodes error -result {no vector v(xdut.vg1) in the raw file}

test settle-1 {first-order step settles to 5% in three time constants} -body {
    set time {}
    set value {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend time $t
        lappend value [expr {$t < 1e-6 ? 0.0 : 5e-3 * (1.0 - exp(-($t - 1e-6) / 1e-6))}]
    }
    set settle [rfmeas::settle_time $time $value 1e-6 2e-6 0.05]
    expr {abs($settle - 3.0e-6) < 0.05e-6}
} -result 1

test settle-2 {a run still moving at its end is refused} -body {
    set time {}
    set value {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend time $t
        lappend value [expr {1e-3 + 1e-3 * $t / 20e-6}]
    }
    rfmeas::settle_time $time $value 1e-6 2e-6 0.05
} -returnCodes error -result {still moving at the end of the run}

# simulator files

test raw-1 {a whole transient reads, and its tone is 0.5 V} -body {
    set raw [rfmeas::readraw [file join $cases tone.raw]]
    rfmeas::check_stop $raw 5e-9
    set time [rfmeas::vector $raw time]
    set amplitude [rfmeas::magnitude [rfmeas::harmonic $time [rfmeas::vector $raw v(a)] 1e9 4 5e-9]]
    expr {abs($amplitude - 0.5) < 0.002}
} -result 1

test raw-2 {a raw file cut at two thirds fails} -body {
    rfmeas::readraw [file join $cases cut.raw]
} -returnCodes error -match glob -result {*points, its header says 251}

test raw-3 {a transient short of its requested stop fails} -body {
    rfmeas::check_stop [rfmeas::readraw [file join $cases short.raw]] 5e-9
} -returnCodes error -match glob -result {transient ends at*short of the requested*}

test raw-4 {a file holding the s-parameter plot fails} -body {
    rfmeas::readraw [file join $cases sparam.raw]
} -returnCodes error -match glob -result {*holds plot 'SP Analysis'*}

test raw-5 {a garbled number fails} -body {
    rfmeas::readraw [file join $cases garbled.raw]
} -returnCodes error -match glob -result {garbled number '2.5.1e-01'*}

test raw-6 {a missing raw file fails} -body {
    rfmeas::readraw [file join $cases none.raw]
} -returnCodes error -match glob -result {no raw file*}

test log-1 {a finished log passes} -body {
    rfmeas::check_log [file join $cases tone_run.log] "end of tone bench"
} -result 1

test log-2 {an aborted log fails} -body {
    rfmeas::check_log [file join $cases aborted.log] "end of tone bench"
} -returnCodes error -match glob -result {simulator log reports:*}

test log-3 {a log without its closing marker fails} -body {
    rfmeas::check_log [file join $cases tone_run.log] "end of large bench"
} -returnCodes error -match glob -result {*did not finish}

test meta-1 {a garbled metadata line fails} -setup {
    set path [makeFile "tstop 40e-9\ndrive_dbm -2,5\n" meta.txt]
} -body {
    rfmeas::readmeta $path
} -cleanup {
    removeFile meta.txt
} -returnCodes error -match glob -result {garbled number '-2,5'*}

# detector law

test law-1 {law interpolates in log reading and applies the scale} -setup {
    set path [makeFile "# reading dBm\n0.01 0\n0.1 10\n1.0 20\nscale 2.0\n" law.txt]
} -body {
    set law [rfmeas::readlaw $path]
    list [format %.2f [rfmeas::law_power $law 0.05]] [format %.2f [rfmeas::law_power $law 0.005]]
} -cleanup {
    removeFile law.txt
} -result {10.00 0.00}

test law-2 {a law that does not ascend fails} -setup {
    set path [makeFile "0.1 10\n0.01 0\nscale 1\n" law.txt]
} -body {
    rfmeas::readlaw $path
} -cleanup {
    removeFile law.txt
} -returnCodes error -match glob -result {*does not ascend*}

test figure-1 {a figure without a number fails} -body {
    rfmeas::figure pout_dbm {}
} -returnCodes error -result {figure pout_dbm has no value}
