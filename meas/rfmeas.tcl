package require Tcl 8.6

namespace eval rfmeas {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# raw file reader

proc rfmeas::number {text where} {
    if {![string is double -strict $text]
            || [catch {expr {double($text)}} value] || abs($value) == Inf} {
        error "garbled number '$text' in $where"
    }
    return $value
}

# Reads an ngspice ASCII raw file and returns a dict with plot, points and
# one list per vector. A file whose point count disagrees with its header,
# whose plot is not the one asked for, or that holds a garbled value fails.
proc rfmeas::readraw {path {plot "Transient Analysis*"}} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header [dict create]
    set names {}
    set row 0
    set count [llength $lines]
    while {$row < $count} {
        set line [lindex $lines $row]
        incr row
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set header [string trim $key] [string trim $value]
            if {$key eq "Variables"} {
                break
            }
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "raw file $path has no '$key' line"
        }
    }
    set plotname [dict get $header Plotname]
    if {![string match $plot $plotname]} {
        error "raw file $path holds plot '$plotname', not '$plot'"
    }
    if {[dict get $header Flags] ne "real"} {
        error "raw file $path is not real data"
    }
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || ![string is integer -strict $points]} {
        error "raw file $path has a garbled header"
    }

    for {set index 0} {$index < $variables} {incr index} {
        set fields [lindex $lines $row]
        incr row
        if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
            error "raw file $path has a garbled variable list"
        }
        lappend names [lindex $fields 1]
    }
    if {[string trim [lindex $lines $row]] ne "Values:"} {
        error "raw file $path has no Values line"
    }
    incr row

    set values {}
    while {$row < $count} {
        set line [string trim [lindex $lines $row]]
        incr row
        if {$line eq ""} {
            continue
        }
        foreach field $line {
            lappend values $field
        }
    }
    set width [expr {$variables + 1}]
    if {[llength $values] != $points * $width} {
        set found [expr {[llength $values] / double($width)}]
        error "raw file $path has [format %.1f $found] points, its header says $points"
    }

    set data [dict create plot $plotname points $points names $names]
    for {set index 0} {$index < $variables} {incr index} {
        set vector {}
        set where "$path, vector [lindex $names $index]"
        for {set point 0} {$point < $points} {incr point} {
            set position [expr {$point * $width}]
            if {[lindex $values $position] != $point} {
                error "raw file $path has a garbled point index at point $point"
            }
            lappend vector [number [lindex $values [expr {$position + 1 + $index}]] $where]
        }
        dict set data vector [lindex $names $index] $vector
    }
    return $data
}

proc rfmeas::vector {data name} {
    if {![dict exists $data vector $name]} {
        error "no vector $name in the raw file"
    }
    return [dict get $data vector $name]
}

# Refuses a transient that stopped short of its requested end.
proc rfmeas::check_stop {data tstop} {
    set time [vector $data time]
    set last [lindex $time end]
    if {$last < $tstop * (1.0 - 1e-6)} {
        error "transient ends at $last s, short of the requested $tstop s"
    }
    return $last
}

# bench metadata and log

# Whole text of a file, named by what it holds when it is missing.
proc rfmeas::read_text {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads the key value lines that a deck echoes, refusing a garbled line.
proc rfmeas::readmeta {path} {
    set meta [dict create]
    foreach line [split [read_text $path "metadata file"] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "garbled metadata line '$line' in $path"
        }
        lassign $line key value
        dict set meta $key [number $value "$path, key $key"]
    }
    return $meta
}

proc rfmeas::meta {meta key} {
    if {![dict exists $meta $key]} {
        error "metadata has no $key"
    }
    return [dict get $meta $key]
}

# The deck echoes a closing marker after its last analysis; a log without
# it, or with an ngspice error, belongs to a run that did not finish.
proc rfmeas::check_log {path marker} {
    set text [read_text $path "simulator log"]
    foreach pattern {
        {*simulation aborted*} {*Simulation interrupted*} {*timestep too small*}
        {*doAnalyses: *} {*no simulations run*} {*Error:*} {*error:*}
    } {
        foreach line [split $text \n] {
            if {[string match -nocase $pattern $line]} {
                error "simulator log reports: [string trim $line]"
            }
        }
    }
    if {[string first $marker $text] < 0} {
        error "simulator log lacks '$marker', so the run did not finish"
    }
    return 1
}

# Runs a deck in its own folder on one thread, leaving its log beside it
# with the deck's root name. A failed run reports the log's first error
# line, and a run whose log lacks the marker did not finish.
proc rfmeas::run_deck {deck marker} {
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file join $folder [file rootname $name].log]
    file delete -force $log
    if {[catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name >& $log
    } message]} {
        set reason [string trim $message]
        if {[file readable $log]} {
            set channel [open $log r]
            regexp -line {^.*[Ee]rror.*$} [read $channel] reason
            close $channel
        }
        error "ngspice failed on $name: [string trim $reason]"
    }
    check_log $log $marker
    return $log
}

# waveform arithmetic

# Linear interpolation of (time, value) at t, with time ascending.
proc rfmeas::sample {time value t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    set first [lindex $time 0]
    set last [lindex $time $high]
    # the linearized grid can end a rounding error short of the stop time
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t < $first - $slack || $t > $last + $slack} {
        error "time $t outside the waveform"
    }
    set t [expr {min(max($t, $first), $last)}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $value $low]
    set v1 [lindex $value $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Complex amplitude (peak, real and imaginary) of harmonic h of frequency f
# over exactly periods whole periods ending at tend, from a uniform resample.
proc rfmeas::harmonic {time value f periods tend {h 1}} {
    variable pi
    if {$periods < 1 || $periods != int($periods)} {
        error "a window needs a whole number of periods, not $periods"
    }
    set perperiod 128
    set count [expr {int($periods) * $perperiod}]
    set period [expr {1.0 / $f}]
    set tstart [expr {$tend - $periods * $period}]
    set step [expr {$period / $perperiod}]
    set re 0.0
    set im 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$tstart + $k * $step}]
        set v [sample $time $value $t]
        set angle [expr {2.0 * $pi * $h * $k / $perperiod}]
        set re [expr {$re + $v * cos($angle)}]
        set im [expr {$im - $v * sin($angle)}]
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

# Amplitude of a tone of known frequency between t0 and t1, by a least-
# squares fit of a cosine, a sine and an offset at the simulator's own time
# points. Unlike harmonic it does not interpolate, so a coarse but exact
# source waveform reads true.
proc rfmeas::tone_fit {time value f t0 t1} {
    variable pi
    set sums [lrepeat 9 0.0]
    set rhs [lrepeat 3 0.0]
    set count 0
    foreach t $time v $value {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set w [expr {2.0 * $pi * $f * $t}]
        set basis [list [expr {cos($w)}] [expr {sin($w)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $basis $i] * $v}]
            for {set j 0} {$j < 3} {incr j} {
                set at [expr {3 * $i + $j}]
                lset sums $at [expr {[lindex $sums $at] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
        incr count
    }
    if {$count < 3 * ($t1 - $t0) * $f || $count < 12} {
        error "only $count points between $t0 s and $t1 s to fit a tone"
    }
    lassign [solve3 $sums $rhs] a b
    return [expr {hypot($a, $b)}]
}

proc rfmeas::det3 {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Solves a 3 by 3 system, the matrix given row by row, by Cramer's rule.
proc rfmeas::solve3 {matrix rhs} {
    set determinant [det3 $matrix]
    if {abs($determinant) < 1e-12 * (abs([lindex $matrix 0]) + 1.0) ** 3} {
        error "singular fit"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced [expr {3 * $row + $column}] [lindex $rhs $row]
        }
        lappend solution [expr {[det3 $replaced] / $determinant}]
    }
    return $solution
}

proc rfmeas::magnitude {complex} {
    lassign $complex re im
    return [expr {hypot($re, $im)}]
}

# Trapezoidal mean of a waveform between t0 and t1.
proc rfmeas::mean {time value t0 t1} {
    if {$t1 <= $t0} {
        error "empty averaging window $t0 to $t1"
    }
    set sum 0.0
    set previous_t $t0
    set previous_v [sample $time $value $t0]
    foreach t $time v $value {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [sample $time $value $t1]
    set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$sum / ($t1 - $t0)}]
}

# Largest |value| between t0 and t1.
proc rfmeas::peak {time value t0 t1} {
    set largest 0.0
    foreach t $time v $value {
        if {$t >= $t0 && $t <= $t1 && abs($v) > $largest} {
            set largest [expr {abs($v)}]
        }
    }
    return $largest
}

# Peak |a - b| between t0 and t1, to 1 mV. Devices that sit across the
# core rail read a few microvolts of ripple above it, below what the
# simulator resolves at its tolerances.
proc rfmeas::peak_across {time a b t0 t1} {
    set largest 0.0
    foreach t $time x $a y $b {
        if {$t >= $t0 && $t <= $t1 && abs($x - $y) > $largest} {
            set largest [expr {abs($x - $y)}]
        }
    }
    return [expr {round($largest * 1e3) / 1e3}]
}

# settling refusal

# Refuses a window in which the fundamental still moves: its amplitude over
# the first and the last half of the window must agree within limit_db.
proc rfmeas::check_settled_tone {time value f periods tend limit_db} {
    set half [expr {int($periods / 2)}]
    if {$half < 1} {
        error "window of $periods periods is too short to judge settling"
    }
    set period [expr {1.0 / $f}]
    set late [magnitude [harmonic $time $value $f $half $tend]]
    set early [magnitude [harmonic $time $value $f $half [expr {$tend - $half * $period}]]]
    if {$late <= 0.0 || $early <= 0.0} {
        error "no fundamental in the window"
    }
    set drift [expr {abs(20.0 * log10($late / $early))}]
    if {$drift > $limit_db} {
        error [format "fundamental still moves by %.3f dB across the window" $drift]
    }
    return $drift
}

# Refuses a window in which a bias node drifts by more than limit volts,
# comparing its mean over the first and the last period of the window.
proc rfmeas::check_settled_bias {time value f t0 t1 limit name} {
    set period [expr {1.0 / $f}]
    set early [mean $time $value $t0 [expr {$t0 + $period}]]
    set late [mean $time $value [expr {$t1 - $period}] $t1]
    set drift [expr {abs($late - $early)}]
    if {$drift > $limit} {
        error [format "%s drifts by %.1f mV across the window" $name [expr {$drift * 1e3}]]
    }
    return $drift
}

# settling after a step

# Time from edge until value last leaves a band of fraction about its final
# value, the mean over the last tail seconds. A run whose tail still moves
# by more than a fifth of the band is refused.
proc rfmeas::settle_time {time value edge tail fraction} {
    set tstop [lindex $time end]
    set final [mean $time $value [expr {$tstop - $tail}] $tstop]
    set before [mean $time $value [expr {$tstop - 2 * $tail}] [expr {$tstop - $tail}]]
    if {$final == 0.0} {
        error "final value is zero, so a relative band has no meaning"
    }
    if {abs($before - $final) > 0.2 * $fraction * abs($final)} {
        error "still moving at the end of the run"
    }
    set last $edge
    foreach t $time v $value {
        if {$t >= $edge && abs($v - $final) > $fraction * abs($final)} {
            set last $t
        }
    }
    return [expr {$last - $edge}]
}

# power and efficiency

proc rfmeas::dbm {watts} {
    if {$watts <= 0.0} {
        error "power $watts W has no dBm value"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

proc rfmeas::watts {dbm} {
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# Power of a tone of peak amplitude vpeak in resistance r.
proc rfmeas::tone_power {vpeak r} {
    return [expr {$vpeak * $vpeak / (2.0 * $r)}]
}

# Available power of a source of open-circuit peak amplitude vpeak behind r.
proc rfmeas::available_power {vpeak r} {
    return [expr {$vpeak * $vpeak / (8.0 * $r)}]
}

# Refuses a run whose measured available input power is off the intended drive.
proc rfmeas::check_drive {intended_dbm measured_dbm {limit_db 0.1}} {
    set error_db [expr {$measured_dbm - $intended_dbm}]
    if {abs($error_db) > $limit_db} {
        error [format "input drive %.2f dBm is %.2f dB from the intended %.2f dBm" \
            $measured_dbm $error_db $intended_dbm]
    }
    return $error_db
}

proc rfmeas::pae {pout_w pin_w pdc_w} {
    if {$pdc_w <= 0.0} {
        error "supply power $pdc_w W is not positive"
    }
    return [expr {100.0 * ($pout_w - $pin_w) / $pdc_w}]
}

# compression

# Takes input and output powers in dBm, ascending in input, and returns the
# small-signal gain (from the lowest drive), the input and the output power
# at 1 dB compression, interpolated between the drive points.
proc rfmeas::compression {pin_dbm pout_dbm {drop_db 1.0}} {
    if {[llength $pin_dbm] != [llength $pout_dbm] || [llength $pin_dbm] < 3} {
        error "a compression sweep needs three or more matched points"
    }
    set previous_pin {}
    foreach pin $pin_dbm pout $pout_dbm {
        number $pin "input power"
        number $pout "output power"
        if {$previous_pin ne "" && $pin <= $previous_pin} {
            error "input powers must ascend"
        }
        set previous_pin $pin
    }
    set gain0 [expr {[lindex $pout_dbm 0] - [lindex $pin_dbm 0]}]
    set target [expr {$gain0 - $drop_db}]
    set previous {}
    foreach pin $pin_dbm pout $pout_dbm {
        set gain [expr {$pout - $pin}]
        if {$gain <= $target} {
            if {$previous eq ""} {
                error "the sweep starts compressed"
            }
            lassign $previous pin0 gain_prev
            set fraction [expr {($gain_prev - $target) / ($gain_prev - $gain)}]
            set p1db_in [expr {$pin0 + $fraction * ($pin - $pin0)}]
            return [list $gain0 $p1db_in [expr {$p1db_in + $target}]]
        }
        set previous [list $pin $gain]
    }
    error "the sweep does not reach $drop_db dB of compression"
}

# worst case

# Returns the worst of name value pairs, as {name value}: the largest for
# -max, the smallest for -min.
proc rfmeas::worst {pairs sense} {
    if {$sense ni {-max -min}} {
        error "worst takes -max or -min, not $sense"
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst needs name value pairs"
    }
    set best {}
    foreach {name value} $pairs {
        number $value "value of $name"
        if {$best eq ""
            || ($sense eq "-max" && $value > [lindex $best 1])
            || ($sense eq "-min" && $value < [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# detector law

# A law is a table of reading (V) against output power (dBm), ascending in
# reading, made at the typical corner, and a scale taken at 10 dBm.
proc rfmeas::readlaw {path} {
    if {![file readable $path]} {
        error "no detector law $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set readings {}
    set powers {}
    set scale {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] eq "scale"} {
            set scale [number [lindex $line 1] "$path, scale"]
            continue
        }
        if {[llength $line] != 2} {
            error "garbled law line '$line' in $path"
        }
        lappend readings [number [lindex $line 0] $path]
        lappend powers [number [lindex $line 1] $path]
    }
    if {[llength $readings] < 2} {
        error "detector law $path has fewer than two points"
    }
    if {$scale eq ""} {
        error "detector law $path has no scale"
    }
    foreach a [lrange $readings 0 end-1] b [lrange $readings 1 end] {
        if {$b <= $a} {
            error "detector law $path does not ascend in reading"
        }
    }
    return [dict create reading $readings power $powers scale $scale]
}

# Output power in dBm for a reading, with the calibration scale applied to
# the reading, interpolated in log reading and extrapolated from the ends.
proc rfmeas::law_power {law reading} {
    if {$reading <= 0.0} {
        error "detector reading $reading V is not positive"
    }
    set x [expr {log10($reading * [dict get $law scale])}]
    set readings [dict get $law reading]
    set powers [dict get $law power]
    set k 0
    set last [expr {[llength $readings] - 2}]
    while {$k < $last && $x > log10([lindex $readings [expr {$k + 1}]])} {
        incr k
    }
    set x0 [expr {log10([lindex $readings $k])}]
    set x1 [expr {log10([lindex $readings [expr {$k + 1}]])}]
    set p0 [lindex $powers $k]
    set p1 [lindex $powers [expr {$k + 1}]]
    return [expr {$p0 + ($p1 - $p0) * ($x - $x0) / ($x1 - $x0)}]
}


# bench figures

proc rfmeas::rundir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name a run folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Reads a bench's log, metadata and raw file, refusing any that is short,
# garbled or from an unfinished run.
proc rfmeas::load_run {bench} {
    set dir [rundir]
    check_log [file join $dir run.log] "end of $bench bench"
    set meta [readmeta [file join $dir $bench.meta]]
    set raw [readraw [file join $dir $bench.raw]]
    check_stop $raw [meta $meta tstop]
    return [list $meta $raw]
}

# Mean power drawn from the bench supplies between t0 and t1, in watts, as
# the total and a dict by supply node. Each supply is a node and the source
# that holds it: vdd and vpa, and the reference current's own supply.
proc rfmeas::supply_power {raw t0 t1} {
    set time [vector $raw time]
    set total 0.0
    set each [dict create]
    foreach {node source} {vdd vdd vpa vpa refsup vref} {
        set volts [mean $time [vector $raw v($node)] $t0 $t1]
        set amps [mean $time [vector $raw i($source)] $t0 $t1]
        dict set each $node [list [expr {-$volts * $amps}] [expr {-$amps}]]
        set total [expr {$total - $volts * $amps}]
    }
    return [list $total $each]
}

# Output power, available input power and supply power of a tone run, over
# the last periods whole periods. The window is refused while the output
# tone or a bias node still moves, and a run that lacks a bias node fails.
proc rfmeas::tone_figures {meta raw periods {bias {xdut.vg1 xdut.vg2}}} {
    set f [meta $meta frequency]
    set tstop [meta $meta tstop]
    set time [vector $raw time]
    set tstart [expr {$tstop - $periods / $f}]
    if {$tstart < [lindex $time 0]} {
        error "the raw file does not cover $periods periods"
    }

    set load [vector $raw v(load)]
    check_settled_tone $time $load $f $periods $tstop 0.05
    foreach node $bias {
        check_settled_bias $time [vector $raw v($node)] $f $tstart $tstop 0.010 $node
    }

    set pout [tone_power [magnitude [harmonic $time $load $f $periods $tstop]] 50.0]
    set source [magnitude [harmonic $time [vector $raw v(source)] $f $periods $tstop]]
    set pin [available_power $source 50.0]
    check_drive [meta $meta drive_dbm] [dbm $pin]

    set pdc [lindex [supply_power $raw $tstart $tstop] 0]
    return [dict create pout $pout pin $pin pdc $pdc]
}

# figure output

proc rfmeas::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name has no value"
    }
    puts [format "%s = %.6g" $name $value]
}

# Runs body and turns any error into a message and exit 1, so a post
# script that cannot measure fails its bench.
proc rfmeas::guarded {bench body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$bench: $message"
        puts "$bench measurement failed: $message"
        exit 1
    }
}

package provide rfmeas 1.0
