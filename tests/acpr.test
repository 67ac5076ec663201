package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas acpr.tcl]
# the simulator files come from tests/cases/make_cases.tcl, run by make unit
set cases [file join $here .. build tests cases]
if {![file exists [file join $cases acpr_cubic.raw]]} {
    error "no envelope cases in $cases: run make unit"
}

proc cubic {i q c} {
    set i_out {}
    set q_out {}
    foreach x $i y $q {
        set factor [expr {1.0 + $c * ($x * $x + $y * $y)}]
        lappend i_out [expr {$x * $factor}]
        lappend q_out [expr {$y * $factor}]
    }
    return [list $i_out $q_out]
}

proc db {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

proc two_decimals {value} {
    return [format %.2f $value]
}

# the undistorted drive, shared by the tests below
lassign [acpr::stimulus -12.0] drive_i drive_q
set drive_spectrum [acpr::spectrum $drive_i $drive_q]

# symbol source

test source-1 {the generator reaches Park and Miller's check value} -body {
    set state 1
    for {set k 0} {$k < 10000} {incr k} {
        set state [acpr::lehmer $state]
    }
    set state
} -result 1043618065

test source-2 {the seeded sequence is fixed} -body {
    acpr::dibits 16 24400
} -result {0 2 3 0 2 2 3 1 3 2 1 3 2 2 1 2}

test source-3 {gray-coded steps of plus and minus pi/4 and 3pi/4} -body {
    lmap point [acpr::symbols {0 1 3 2}] {
        lassign $point re im
        expr {round(atan2($im, $re) * 180.0 / acos(-1.0))}
    }
} -result {45 180 45 0}

test source-4 {a bad seed is refused} -body {
    acpr::dibits 4 0
} -returnCodes error -match glob -result {seed 0 is outside*}

# pulse shaping

test pulse-1 {raised cosine, not its root: one at zero, nulls at the symbols, 0.600 at half a symbol} -body {
    set taps [acpr::pulse]
    set centre [expr {[llength $taps] / 2}]
    set nulls 0
    for {set k 1} {$k <= $acpr::pulse_span} {incr k} {
        foreach tap [list [expr {$centre + $k * $acpr::oversampling}] [expr {$centre - $k * $acpr::oversampling}]] {
            if {abs([lindex $taps $tap]) < 1e-12} {
                incr nulls
            }
        }
    }
    list [lindex $taps $centre] $nulls [format %.4f [lindex $taps [expr {$centre + $acpr::oversampling / 2}]]]
} -result [list 1.0 [expr {2 * $acpr::pulse_span}] 0.6002]

test pulse-2 {the shaped envelope passes through pi/4-DQPSK points at every symbol instant} -body {
    lassign [acpr::baseband 64] i q
    set radius_error 0.0
    set steps {}
    set previous {}
    for {set n 0} {$n < [llength $i]} {incr n $acpr::oversampling} {
        set x [lindex $i $n]
        set y [lindex $q $n]
        set radius_error [expr {max($radius_error, abs(hypot($x, $y) - 1.0))}]
        set angle [expr {atan2($y, $x)}]
        if {$previous ne ""} {
            set eighths [expr {round(($angle - $previous) * 4.0 / acos(-1.0))}]
            dict incr steps [expr {($eighths + 12) % 8 - 4}]
        }
        set previous $angle
    }
    list [expr {$radius_error < 1e-9}] [lsort -integer [dict keys $steps]]
} -result {1 {-3 -1 1 3}}

test pulse-3 {an odd symbol count is refused} -body {
    acpr::baseband 63
} -returnCodes error -match glob -result {symbol count 63 must be even*}

# drive level

test drive-1 {mean available power 6 dB below the compression drive} -body {
    list [format %.4f [rfmeas::dbm [acpr::available_power $drive_i $drive_q]]] \
        [format %.4f [expr {[acpr::mean_square $drive_i $drive_q] / (8.0 * 50.0 * 1e-3 * 10 ** (-1.8))}]] \
        [llength $drive_i]
} -result [list -18.0000 1.0000 [expr {$acpr::symbols * $acpr::oversampling}]]

test drive-2 {load power counts the envelope across 50 ohm} -body {
    format %.4f [rfmeas::dbm [acpr::load_power {1.0 1.0} {0.0 0.0}]]
} -result 10.0000

test drive-3 {the undistorted drive keeps its power in the main channel, ACPR far below -30 dBc} -body {
    set ratio [acpr::ratio $drive_spectrum]
    set total [expr {[tcl::mathop::+ {*}[dict get $drive_spectrum density]] * [dict get $drive_spectrum resolution]}]
    list [expr {[dict get $ratio main] / $total > 0.9999}] [expr {[dict get $ratio acpr_dbc] < -70.0}]
} -result {1 1}

# spectrum and channels

test tone-1 {a pure tone: all its power in the main channel, adjacent channels far down} -body {
    lassign [acpr::tones 8192 {{0.31e6 1.0}}] i q
    set ratio [acpr::ratio [acpr::spectrum $i $q]]
    list [format %.4f [dict get $ratio main]] [expr {[dict get $ratio acpr_dbc] < -100.0}]
} -result {1.0000 1}

test tone-2 {a tone in the upper adjacent channel reads upper, 6.02 dB under the main tone} -body {
    lassign [acpr::tones 8192 {{0.2e6 1.0} {2.1e6 0.5}}] i q
    set ratio [acpr::ratio [acpr::spectrum $i $q]]
    list [dict get $ratio side] [two_decimals [dict get $ratio acpr_dbc]]
} -result {upper -6.02}

test tone-3 {adjacent tones of unequal level, in both orders: the larger is taken} -body {
    set result {}
    foreach tones {
        {{0.0 1.0} {-2.2e6 0.1} {1.9e6 0.5}}
        {{0.0 1.0} {-2.2e6 0.5} {1.9e6 0.1}}
    } {
        lassign [acpr::tones 8192 $tones] i q
        set ratio [acpr::ratio [acpr::spectrum $i $q]]
        lappend result [dict get $ratio side] [two_decimals [dict get $ratio acpr_dbc]]
    }
    set result
} -result {upper -6.02 lower -6.02}

test tone-4 {an adjacent tone as large as the main tone reads 0 dBc, twice as large +6.02 dBc} -body {
    set result {}
    foreach amplitude {1.0 2.0} {
        lassign [acpr::tones 8192 [list {-0.4e6 1.0} [list -1.7e6 $amplitude]]] i q
        set ratio [acpr::ratio [acpr::spectrum $i $q]]
        lappend result [dict get $ratio side] [two_decimals [dict get $ratio acpr_dbc]]
    }
    set result
} -result {lower 0.00 lower 6.02}

test tone-5 {channel power is split across a bin at the channel edge} -body {
    set spectrum [dict create frequency {-2.0 -1.0 0.0 1.0 2.0} density {1.0 1.0 1.0 1.0 1.0} resolution 1.0]
    list [acpr::channel_power $spectrum 0.0 2.0] [acpr::channel_power $spectrum 0.5 1.0]
} -result {2.0 1.0}

# cubic law

# y = x (1 + c |x|^2) on tones a and b gives a (1 + c (a^2 + 2 b^2)) and
# b (1 + c (b^2 + 2 a^2)) at the tones and c a^2 b, c a b^2 at 2f1 - f2 and
# 2f2 - f1
proc cubic_acpr {a b c} {
    set first [expr {$a * (1.0 + $c * ($a * $a + 2.0 * $b * $b))}]
    set second [expr {$b * (1.0 + $c * ($b * $b + 2.0 * $a * $a))}]
    set third [expr {max(abs($c * $a * $a * $b), abs($c * $a * $b * $b))}]
    return [db [expr {$third * $third / ($first * $first + $second * $second)}]]
}

test cubic-1 {two equal tones through a cubic law: third-order products at -27.62 dBc} -body {
    lassign [acpr::tones 8192 {{-0.45e6 0.1} {0.65e6 0.1}}] i q
    lassign [cubic $i $q -5.0] i_out q_out
    set ratio [acpr::ratio [acpr::spectrum $i_out $q_out]]
    list [two_decimals [cubic_acpr 0.1 0.1 -5.0]] \
        [expr {abs([dict get $ratio acpr_dbc] - [cubic_acpr 0.1 0.1 -5.0]) < 0.02}] \
        [format %.5f [dict get $ratio main]] [two_decimals [db [expr {[dict get $ratio upper] / [dict get $ratio lower]}]]]
} -result {-27.62 1 0.01445 0.00}

test cubic-2 {unequal tones in both orders: the product beside the larger tone is taken} -body {
    set result {}
    foreach tones {
        {{-0.45e6 0.1} {0.65e6 0.05}}
        {{-0.45e6 0.05} {0.65e6 0.1}}
    } {
        lassign [acpr::tones 8192 $tones] i q
        lassign [cubic $i $q -5.0] i_out q_out
        set ratio [acpr::ratio [acpr::spectrum $i_out $q_out]]
        lappend result [dict get $ratio side] \
            [expr {abs([dict get $ratio acpr_dbc] - [cubic_acpr 0.1 0.05 -5.0]) < 0.02}]
    }
    lappend result [two_decimals [cubic_acpr 0.1 0.05 -5.0]]
} -result {lower 1 upper 1 -32.26}

test cubic-3 {the same two tones through a cubic law in ngspice} -body {
    lassign [acpr::tones 4096 {{-0.45e6 0.1} {0.65e6 0.1}}] i q
    lassign [acpr::read_output [file join $cases acpr_cubic] $i $q] i_out q_out
    set ratio [acpr::ratio [acpr::spectrum $i_out $q_out]]
    list [llength $i_out] [expr {abs([dict get $ratio acpr_dbc] - [cubic_acpr 0.1 0.1 -5.0]) < 0.02}]
} -result {4096 1}

# simulator output

proc read_case {name {scale 1.0}} {
    lassign [acpr::tones 4096 {{-0.45e6 0.1} {0.65e6 0.1}}] i q
    set i [lmap x $i {expr {$x * $scale}}]
    acpr::read_output [file join $::cases $name] $i $q
}

test output-1 {a missing run fails} -body {
    read_case acpr_none
} -returnCodes error -match glob -result {no simulator log*}

test output-2 {a raw file cut short fails} -body {
    read_case acpr_cut
} -returnCodes error -match glob -result {*its header says 4096}

test output-3 {a garbled value fails} -body {
    read_case acpr_garbled
} -returnCodes error -match glob -result {garbled number '2.5.1e-01'*}

test output-4 {an infinite value fails} -body {
    read_case acpr_infinite
} -returnCodes error -match glob -result {garbled number 'inf' in *}

test output-5 {a run stopped by an error fails} -body {
    read_case acpr_aborted
} -returnCodes error -match glob -result {simulator log reports: *}

test output-6 {a log without its closing line fails} -body {
    read_case acpr_unfinished
} -returnCodes error -match glob -result {*did not finish}

test output-7 {a run on the wrong time grid fails} -body {
    read_case acpr_slow
} -returnCodes error -match glob -result {sample 1 of * is at 1.25e-7 s, not 6.25e-8 s}

test output-8 {a run whose input differs from the intended drive fails} -body {
    read_case acpr_cubic 2.0
} -returnCodes error -match glob -result {v(i_in) in * at sample 0, *}

test output-9 {a failing deck stops the run with its error} -setup {
    set folder [makeDirectory acpr_run]
} -body {
    acpr::run [file join $folder broken] [acpr::deck broken {0.0 0.1} {0.0 0.0} "xbroken i_in q_in i_out q_out missing_cell"]
} -cleanup {
    removeDirectory acpr_run
} -returnCodes error -match glob -result {ngspice failed on broken.sp: Error: unknown subckt*}

# refused inputs

test refuse-1 {a missing compiled model fails} -body {
    acpr::figures [file join $cases no_model.osdi] {gain 10 vsat 1.2 smooth 2 phase_alpha 0.1 phase_beta 1} -12.0 \
        [file join $cases acpr_none]
} -returnCodes error -match glob -result {no compiled model *no_model.osdi}

test refuse-2 {a missing or unknown model parameter fails} -body {
    list [catch {acpr::model_device {gain 10 vsat 1.2 smooth 2 phase_alpha 0.1}} message] $message \
        [catch {acpr::model_device {gain 10 vsat 1.2 smooth 2 phase_alpha 0.1 phase_beta 1 phase_gamma 0}} message] $message
} -result {1 {model parameter phase_beta is missing} 1 {unknown model parameter phase_gamma}}

test refuse-3 {the model card carries every parameter} -body {
    acpr::model_device {phase_beta 1 gain 10 vsat 1.2 smooth 2 phase_alpha 0.1}
} -result ".model foghorn_model foghorn_drive gain=10 vsat=1.2 smooth=2 phase_alpha=0.1 phase_beta=1\nN1 i_in q_in i_out q_out foghorn_model"

test refuse-4 {a garbled or short envelope fails} -body {
    list [catch {acpr::spectrum [lreplace $drive_i 5 5 x] $drive_q} message] $message \
        [catch {acpr::spectrum [lrange $drive_i 0 99] [lrange $drive_q 0 99]} message] $message
} -result {1 {envelope sample 'x' is not a finite number} 1 {100 samples are fewer than one segment of 1024}}

test refuse-5 {a garbled compression drive fails} -body {
    acpr::stimulus -12,0
} -returnCodes error -match glob -result {garbled number*}

# spectra file

test spectra-1 {spectra file: one row a bin, output over input by the gain in the main channel} -setup {
    set folder [makeDirectory acpr_spectra]
} -body {
    set output [acpr::spectrum [lmap x $drive_i {expr {10.0 * $x}}] [lmap y $drive_q {expr {10.0 * $y}}]]
    set path [acpr::write_spectra [file join $folder spectra.txt] $output $drive_spectrum]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set centre [lindex $lines [expr {$acpr::segment / 2 + 1}]]
    list [llength $lines] [lindex $centre 0] [format %.2f [expr {[lindex $centre 1] - [lindex $centre 2]}]]
} -cleanup {
    removeDirectory acpr_spectra
} -result [list [expr {$acpr::segment + 1}] 0.0 26.02]

test spectra-2 {spectra on different grids are refused} -body {
    acpr::write_spectra [file join [temporaryDirectory] unused.txt] $drive_spectrum \
        [dict create frequency {0.0} density {1.0} resolution 1.0]
} -returnCodes error -result {output and input spectra are on different frequency grids}
