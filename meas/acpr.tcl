source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]
package require math::fourier

# signal and channel plan
namespace eval acpr {
    variable symbol_rate 1e6
    variable rolloff 0.5
    variable oversampling 16
    variable symbols 2048
    variable pulse_span 8
    variable seed 24400
    variable main_bandwidth 1.5e6
    variable adjacent_offset 2e6
    variable adjacent_bandwidth 1.5e6
    variable segment 1024
    variable chunk 4096
    variable backoff_db 6.0
    variable resistance 50.0
    variable parameters {gain vsat smooth phase_alpha phase_beta}
    variable marker "end of acpr run"
    variable pi [expr {acos(-1.0)}]
}

proc acpr::sample_rate {} {
    variable symbol_rate
    variable oversampling
    return [expr {$symbol_rate * $oversampling}]
}

# Channel plan and record sizes as the datasheet states them.
proc acpr::plan {} {
    variable symbol_rate
    variable rolloff
    variable oversampling
    variable symbols
    variable pulse_span
    variable seed
    variable main_bandwidth
    variable adjacent_offset
    variable adjacent_bandwidth
    variable segment
    variable backoff_db
    return [dict create symbol_rate $symbol_rate rolloff $rolloff pulse "raised cosine" \
        pulse_span_symbols $pulse_span oversampling $oversampling symbols $symbols seed $seed \
        sample_rate [sample_rate] main_bandwidth $main_bandwidth adjacent_offset $adjacent_offset \
        adjacent_bandwidth $adjacent_bandwidth segment $segment \
        resolution [expr {[sample_rate] / $segment}] backoff_db $backoff_db]
}

# symbol source

# Park and Miller's minimal standard generator.
proc acpr::lehmer {state} {
    return [expr {($state * 16807) % 2147483647}]
}

# Dibits from the top two of the generator's 31 bits, so the sequence is the
# same on every machine.
proc acpr::dibits {count seed} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "seed $seed is outside 1 to 2147483646"
    }
    set state $seed
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set state [lehmer $state]
        lappend result [expr {$state >> 29}]
    }
    return $result
}

# Gray-coded phase steps in eighths of a turn: 00 +1, 01 +3, 11 -3, 10 -1.
# The phase is kept as a whole number of eighths to avoid drift.
proc acpr::symbols {dibits} {
    variable pi
    set steps {1 3 -1 -3}
    set octant 0
    set points {}
    foreach dibit $dibits {
        set octant [expr {($octant + [lindex $steps $dibit]) % 8}]
        set angle [expr {$octant * $pi / 4.0}]
        lappend points [list [expr {cos($angle)}] [expr {sin($angle)}]]
    }
    return $points
}

# Taps of the raised cosine itself, not its root, over pulse_span symbols
# either side. The whole Nyquist shaping sits at the transmitter because the
# specification's stretch row names the raised cosine, so the envelope
# passes exactly through each symbol at its instant.
proc acpr::pulse {} {
    variable rolloff
    variable oversampling
    variable pulse_span
    variable pi
    set taps {}
    for {set n [expr {-$pulse_span * $oversampling}]} {$n <= $pulse_span * $oversampling} {incr n} {
        set t [expr {double($n) / $oversampling}]
        if {$n == 0} {
            set sinc 1.0
        } else {
            set sinc [expr {sin($pi * $t) / ($pi * $t)}]
        }
        set denominator [expr {1.0 - (2.0 * $rolloff * $t) ** 2}]
        if {abs($denominator) < 1e-12} {
            set value [expr {$pi / 4.0 * sin($pi / (2.0 * $rolloff)) / ($pi / (2.0 * $rolloff))}]
        } else {
            set value [expr {$sinc * cos($pi * $rolloff * $t) / $denominator}]
        }
        lappend taps $value
    }
    return $taps
}

# Shaped envelope of the seeded sequence as {i q}, one sample per
# 1/oversampling symbol. The record is one period of a periodic signal: the
# shaping wraps around, and an even symbol count makes the closing step an
# odd multiple of pi/4 as every other step is.
proc acpr::baseband {{count {}}} {
    variable symbols
    variable seed
    variable oversampling
    variable pulse_span
    if {$count eq ""} {
        set count $symbols
    }
    if {![string is integer -strict $count] || $count < 2 * $pulse_span + 2 || $count % 2} {
        error "symbol count $count must be even and exceed twice the pulse span"
    }
    set points [symbols [dibits $count $seed]]
    set taps [pulse]
    set length [expr {$count * $oversampling}]
    set i [lrepeat $length 0.0]
    set q [lrepeat $length 0.0]
    set first [expr {-$pulse_span * $oversampling}]
    set m 0
    foreach point $points {
        lassign $point re im
        set tap $first
        foreach h $taps {
            set n [expr {($m * $oversampling + $tap) % $length}]
            lset i $n [expr {[lindex $i $n] + $re * $h}]
            lset q $n [expr {[lindex $q $n] + $im * $h}]
            incr tap
        }
        incr m
    }
    return [list $i $q]
}

# Sum of complex tones, each {frequency amplitude}, as {i q} over count samples.
proc acpr::tones {count tones} {
    variable pi
    set rate [sample_rate]
    set i {}
    set q {}
    for {set n 0} {$n < $count} {incr n} {
        set re 0.0
        set im 0.0
        foreach tone $tones {
            lassign $tone frequency amplitude
            set angle [expr {2.0 * $pi * $frequency * $n / $rate}]
            set re [expr {$re + $amplitude * cos($angle)}]
            set im [expr {$im + $amplitude * sin($angle)}]
        }
        lappend i $re
        lappend q $im
    }
    return [list $i $q]
}

proc acpr::mean_square {i q} {
    if {[llength $i] != [llength $q] || [llength $i] == 0} {
        error "i and q must be equal and not empty"
    }
    set sum 0.0
    foreach x $i y $q {
        set sum [expr {$sum + $x * $x + $y * $y}]
    }
    return [expr {$sum / [llength $i]}]
}

# Mean available power (W) of an open-circuit envelope behind the resistance.
proc acpr::available_power {i q} {
    variable resistance
    return [expr {[mean_square $i $q] / (8.0 * $resistance)}]
}

# Mean power (W) of an envelope across the resistance.
proc acpr::load_power {i q} {
    variable resistance
    return [expr {[mean_square $i $q] / (2.0 * $resistance)}]
}

# Scales an envelope to the given mean available power.
proc acpr::scale_to {i q drive_dbm} {
    set factor [expr {sqrt([rfmeas::watts $drive_dbm] / [available_power $i $q])}]
    return [list [lmap x $i {expr {$x * $factor}}] [lmap y $q {expr {$y * $factor}}]]
}

# Modulated drive at backoff_db below the compression drive, as {i q}.
proc acpr::stimulus {compression_drive_dbm} {
    variable backoff_db
    rfmeas::number $compression_drive_dbm "compression drive"
    lassign [baseband] i q
    return [scale_to $i $q [expr {$compression_drive_dbm - $backoff_db}]]
}

# simulation

# Model card and instance for the parameter dict, which must name the
# model's five parameters and no others.
proc acpr::model_device {params} {
    variable parameters
    if {[llength $params] % 2} {
        error "model parameters must be name value pairs"
    }
    foreach name [dict keys $params] {
        if {$name ni $parameters} {
            error "unknown model parameter $name"
        }
    }
    set card ".model foghorn_model foghorn_drive"
    foreach name $parameters {
        if {![dict exists $params $name]} {
            error "model parameter $name is missing"
        }
        set value [rfmeas::number [dict get $params $name] "model parameter $name"]
        append card [format " %s=%.12g" $name $value]
    }
    return "$card\nN1 i_in q_in i_out q_out foghorn_model"
}

proc acpr::pwl {name node values step} {
    set lines [list "$name $node 0 pwl("]
    set row {}
    set k 0
    foreach value $values {
        lappend row [format "%.12g %.15g" [expr {$k * $step}] $value]
        incr k
        if {[llength $row] == 8} {
            lappend lines "+ [join $row]"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines "+ [join $row]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Deck that drives the envelope on i_in and q_in through device, and writes
# all four nodes at the sample instants to NAME.raw.
proc acpr::deck {name i q device {osdi {}}} {
    variable marker
    variable resistance
    if {[llength $i] != [llength $q] || [llength $i] < 2} {
        error "i and q must be equal and hold two or more samples"
    }
    set step [expr {1.0 / [sample_rate]}]
    set stop [expr {([llength $i] - 1) * $step}]
    set lines [list "envelope run for the ACPR measurement"]
    lappend lines [pwl vi i_in $i $step] [pwl vq q_in $q $step] $device
    lappend lines "ri i_out 0 $resistance" "rq q_out 0 $resistance"
    # the default reltol leaves errors of 0.1% on the output of the law,
    # which read as distortion near -60 dBc
    lappend lines ".options reltol=1e-7 vntol=1e-12" ".control"
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    lappend lines "pre_set num_threads=1" "set filetype=ascii"
    # the first step after each breakpoint is tiny, so the run holds several
    # points a sample, and the grid keeps only the sample instants
    lappend lines [format "tran %.12g %.12g 0 %.12g" $step $stop $step]
    lappend lines "linearize v(i_in) v(q_in) v(i_out) v(q_out)"
    lappend lines "write $name.raw v(i_in) v(q_in) v(i_out) v(q_out)"
    lappend lines "echo \"$marker\"" ".endc" ".end"
    return [join $lines \n]
}

# Writes STEM.sp and runs it in its folder, leaving STEM.raw and STEM.log.
# Earlier results are removed first, so a failed run cannot pass on them.
proc acpr::run {stem deck} {
    variable marker
    set stem [file normalize $stem]
    file mkdir [file dirname $stem]
    file delete -force $stem.raw $stem.log
    set channel [open $stem.sp w]
    puts $channel $deck
    close $channel
    rfmeas::run_deck $stem.sp $marker
    return $stem
}

# Output envelope {i_out q_out} at the sample instants of STEM.raw. A run
# that did not finish, a short or garbled file, a wrong time grid, a value
# that is not finite, or an input that differs from the intended i and q
# fails.
proc acpr::read_output {stem i q} {
    variable marker
    rfmeas::check_log $stem.log $marker
    set raw [rfmeas::readraw $stem.raw]
    set count [llength $i]
    if {[dict get $raw points] != $count} {
        error "raw file $stem.raw holds [dict get $raw points] samples, not $count"
    }
    set step [expr {1.0 / [sample_rate]}]
    set k 0
    foreach t [rfmeas::vector $raw time] {
        if {abs($t - $k * $step) > 1e-6 * $step} {
            error "sample $k of $stem.raw is at $t s, not [expr {$k * $step}] s"
        }
        incr k
    }
    foreach name {v(i_in) v(q_in) v(i_out) v(q_out)} {
        foreach value [rfmeas::vector $raw $name] {
            if {$value != $value || abs($value) > 1e30} {
                error "$name in $stem.raw holds $value"
            }
        }
    }
    set peak [expr {sqrt([mean_square $i $q])}]
    foreach name {v(i_in) v(q_in)} intended [list $i $q] {
        set k 0
        foreach value [rfmeas::vector $raw $name] want $intended {
            if {abs($value - $want) > 1e-9 + 1e-6 * $peak} {
                error "$name in $stem.raw is $value at sample $k, not $want"
            }
            incr k
        }
    }
    return [list [rfmeas::vector $raw v(i_out)] [rfmeas::vector $raw v(q_out)]]
}

# Runs the compiled model with params on the envelope {i q} in workdir.
# The record is cut into runs of chunk samples, each from time zero, because
# ngspice scans the whole list of a PWL source at every time step, so one
# run grows with the square of its length. The model has no memory, so the
# cut changes nothing.
proc acpr::simulate {osdi params i q workdir} {
    variable chunk
    set osdi [file normalize $osdi]
    if {![file readable $osdi]} {
        error "no compiled model $osdi"
    }
    if {[regexp {\s} $osdi]} {
        error "compiled model path '$osdi' holds white space, which ngspice splits"
    }
    set device [model_device $params]
    set count [llength $i]
    if {$count != [llength $q] || $count < 2} {
        error "i and q must be equal and hold two or more samples"
    }
    set parts [expr {($count + $chunk - 1) / $chunk}]
    set i_out {}
    set q_out {}
    for {set part 0} {$part < $parts} {incr part} {
        set start [expr {$part * $count / $parts}]
        set end [expr {($part + 1) * $count / $parts - 1}]
        set i_part [lrange $i $start $end]
        set q_part [lrange $q $start $end]
        set stem [run [file join $workdir acpr_$part] [deck acpr_$part $i_part $q_part $device $osdi]]
        lassign [read_output $stem $i_part $q_part] i_run q_run
        lappend i_out {*}$i_run
        lappend q_out {*}$q_run
    }
    return [list $i_out $q_out]
}

# spectrum and channels

# Two-sided power spectral density of the envelope i + jq (V^2/Hz), from
# the mean of Hann-windowed periodograms of segment samples with half
# overlap, as a dict of frequency (Hz, ascending from -fs/2) and density.
proc acpr::spectrum {i q} {
    variable segment
    variable pi
    set count [llength $i]
    if {$count != [llength $q]} {
        error "i holds $count samples and q [llength $q]"
    }
    if {$count < $segment} {
        error "$count samples are fewer than one segment of $segment"
    }
    foreach value [concat $i $q] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "envelope sample '$value' is not a finite number"
        }
    }
    set rate [sample_rate]
    set window {}
    set energy 0.0
    for {set n 0} {$n < $segment} {incr n} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $segment)}]
        lappend window $w
        set energy [expr {$energy + $w * $w}]
    }
    set hop [expr {$segment / 2}]
    set segments [expr {($count - $segment) / $hop + 1}]
    set sum [lrepeat $segment 0.0]
    for {set s 0} {$s < $segments} {incr s} {
        set start [expr {$s * $hop}]
        set frame {}
        foreach w $window x [lrange $i $start [expr {$start + $segment - 1}]] \
            y [lrange $q $start [expr {$start + $segment - 1}]] {
            lappend frame [list [expr {$w * $x}] [expr {$w * $y}]]
        }
        set k 0
        foreach bin [math::fourier::dft $frame] {
            lassign $bin re im
            lset sum $k [expr {[lindex $sum $k] + $re * $re + $im * $im}]
            incr k
        }
    }
    set scale [expr {1.0 / ($segments * $rate * $energy)}]
    set half [expr {$segment / 2}]
    set frequency {}
    set density {}
    for {set k 0} {$k < $segment} {incr k} {
        set bin [expr {($k + $half) % $segment}]
        lappend frequency [expr {($k - $half) * $rate / $segment}]
        lappend density [expr {[lindex $sum $bin] * $scale}]
    }
    return [dict create frequency $frequency density $density resolution [expr {$rate / $segment}]]
}

# Power in a channel (V^2), each bin weighted by its overlap with the channel.
proc acpr::channel_power {spectrum center bandwidth} {
    set frequency [dict get $spectrum frequency]
    set resolution [dict get $spectrum resolution]
    set low [expr {$center - $bandwidth / 2.0}]
    set high [expr {$center + $bandwidth / 2.0}]
    if {$low < [lindex $frequency 0] - $resolution / 2.0
        || $high > [lindex $frequency end] + $resolution / 2.0} {
        error "channel $low to $high Hz lies outside the spectrum"
    }
    set power 0.0
    foreach f $frequency value [dict get $spectrum density] {
        set overlap [expr {min($f + $resolution / 2.0, $high) - max($f - $resolution / 2.0, $low)}]
        if {$overlap > 0.0} {
            set power [expr {$power + $value * $overlap}]
        }
    }
    return $power
}

# Main and adjacent channel powers and ACPR (dBc), the larger adjacent
# channel against the main channel, with the side it came from.
proc acpr::ratio {spectrum} {
    variable main_bandwidth
    variable adjacent_offset
    variable adjacent_bandwidth
    set main [channel_power $spectrum 0.0 $main_bandwidth]
    set lower [channel_power $spectrum [expr {-$adjacent_offset}] $adjacent_bandwidth]
    set upper [channel_power $spectrum $adjacent_offset $adjacent_bandwidth]
    if {$main <= 0.0} {
        error "no power in the main channel"
    }
    if {$upper >= $lower} {
        set side upper
        set worst $upper
    } else {
        set side lower
        set worst $lower
    }
    if {$worst <= 0.0} {
        error "no power in either adjacent channel, so ACPR has no value"
    }
    return [dict create main $main lower $lower upper $upper side $side \
        acpr_dbc [expr {10.0 * log10($worst / $main)}]]
}

# Writes the output and input spectra as offset frequency (Hz), output
# power density across the load and available input power density (dBm/Hz).
proc acpr::write_spectra {path output input} {
    variable resistance
    if {[dict get $output frequency] ne [dict get $input frequency]} {
        error "output and input spectra are on different frequency grids"
    }
    set channel [open $path w]
    puts $channel "# offset_hz output_dbm_per_hz input_dbm_per_hz"
    foreach f [dict get $output frequency] out [dict get $output density] in [dict get $input density] {
        # an empty bin is written at -300 dBm/Hz so the plot keeps its grid
        set out_dbm [expr {10.0 * log10(max($out / (2.0 * $resistance), 1e-33) / 1e-3)}]
        set in_dbm [expr {10.0 * log10(max($in / (8.0 * $resistance), 1e-33) / 1e-3)}]
        puts $channel [format "%.1f %.3f %.3f" $f $out_dbm $in_dbm]
    }
    close $channel
    return $path
}

# model bench figures

# ACPR of the model's output and of its own undistorted drive, at
# backoff_db below the compression drive (dBm available), with the path of
# the spectra file written in workdir.
proc acpr::figures {osdi params compression_drive_dbm workdir} {
    lassign [stimulus $compression_drive_dbm] i q
    lassign [simulate $osdi $params $i $q $workdir] i_out q_out
    set output [spectrum $i_out $q_out]
    set input [spectrum $i $q]
    set output_ratio [ratio $output]
    set input_ratio [ratio $input]
    set path [write_spectra [file join [file normalize $workdir] acpr_spectrum.txt] $output $input]
    return [dict create acpr_dbc [dict get $output_ratio acpr_dbc] \
        acpr_input_dbc [dict get $input_ratio acpr_dbc] side [dict get $output_ratio side] \
        drive_dbm [rfmeas::dbm [available_power $i $q]] \
        output_dbm [rfmeas::dbm [load_power $i_out $q_out]] spectrum $path]
}

package provide acpr 1.0
