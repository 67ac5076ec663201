package require Tcl 8.6
package require math::optimize

namespace eval fit {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# envelope laws

# Output amplitude of the Rapp law for an input amplitude.
proc fit::rapp {gain vsat smooth amplitude} {
    set drive [expr {$gain * $amplitude / $vsat}]
    return [expr {$gain * $amplitude / pow(1.0 + pow($drive, 2.0 * $smooth), 0.5 / $smooth)}]
}

# Phase shift (rad) of the Saleh law for an input amplitude.
proc fit::saleh {alpha beta amplitude} {
    set square [expr {$amplitude * $amplitude}]
    return [expr {$alpha * $square / (1.0 + $beta * $square)}]
}

# Input and output amplitudes of the Rapp law where its gain has fallen
# drop_db under the small-signal gain, in the units of the law (peak volts).
proc fit::rapp_compression {gain vsat smooth {drop_db 1.0}} {
    foreach {name value} [list gain $gain vsat $vsat smooth $smooth drop_db $drop_db] {
        if {![string is double -strict $value] || $value != $value || $value <= 0.0} {
            error "rapp $name '$value' is not a positive number"
        }
    }
    set knee [expr {pow(pow(10.0, $smooth * $drop_db / 10.0) - 1.0, 0.5 / $smooth) * $vsat}]
    return [list [expr {$knee / $gain}] [expr {$knee * pow(10.0, -$drop_db / 20.0)}]]
}

proc fit::wrap {angle} {
    variable pi
    return [expr {$angle - 2.0 * $pi * round($angle / (2.0 * $pi))}]
}

# least squares

# Minimises the sum of squares of the residuals that command returns for a
# parameter list, by Nelder-Mead from start. The simplex is rebuilt at the
# best point after each pass, because one pass can stall on a ridge of a
# badly scaled law; passes stop once a pass no longer improves the sum.
proc fit::least_squares {command start scale {passes 6}} {
    set best $start
    set best_sum [sum_of_squares $command {*}$start]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set result [math::optimize::nelderMead [list fit::sum_of_squares $command] $best \
            -scale $scale -ftol 1e-14 -maxiter 4000]
        set sum [dict get $result y]
        set improved [expr {$best_sum - $sum > 1e-12 * (1.0 + $best_sum)}]
        if {$sum < $best_sum} {
            set best [dict get $result x]
            set best_sum $sum
        }
        if {!$improved} {
            break
        }
    }
    return [list $best $best_sum]
}

proc fit::sum_of_squares {command args} {
    set sum 0.0
    foreach residual [{*}$command $args] {
        set sum [expr {$sum + $residual * $residual}]
    }
    if {$sum != $sum} {
        return 1e300
    }
    return $sum
}

proc fit::rms {command parameters} {
    set residuals [{*}$command $parameters]
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    return [expr {sqrt($sum / [llength $residuals])}]
}

# sweep checks

# Refuses a sweep with too few points, a garbled value or input amplitudes
# that do not ascend.
proc fit::check_sweep {amplitudes values least} {
    if {[llength $amplitudes] != [llength $values]} {
        error "sweep has [llength $amplitudes] drive points and [llength $values] results"
    }
    if {[llength $amplitudes] < $least} {
        error "sweep has [llength $amplitudes] points, a fit needs $least"
    }
    set previous 0.0
    foreach amplitude $amplitudes value $values {
        foreach number [list $amplitude $value] {
            if {![string is double -strict $number] || $number != $number} {
                error "garbled sweep value '$number'"
            }
        }
        if {$amplitude <= $previous} {
            error "sweep input amplitudes must be positive and ascend"
        }
        set previous $amplitude
    }
}

# am-am

# Residuals in dB of the Rapp law, parameters held as logarithms so that
# every trial stays positive.
proc fit::rapp_residuals {amplitudes outputs parameters} {
    lassign $parameters log_gain log_vsat log_smooth
    set gain [expr {exp($log_gain)}]
    set vsat [expr {exp($log_vsat)}]
    set smooth [expr {exp($log_smooth)}]
    set residuals {}
    foreach amplitude $amplitudes output $outputs {
        lappend residuals [expr {20.0 * log10([rapp $gain $vsat $smooth $amplitude] / $output)}]
    }
    return $residuals
}

# Fits gain, vsat and smooth to output amplitudes against input amplitudes
# (peak volts), in dB, and returns them with the rms and largest residual.
proc fit::rapp_fit {amplitudes outputs} {
    check_sweep $amplitudes $outputs 4
    foreach output $outputs {
        if {$output <= 0.0} {
            error "output amplitude $output V is not positive"
        }
    }
    set gain [expr {[lindex $outputs 0] / [lindex $amplitudes 0]}]
    set vsat [expr {1.2 * [tcl::mathfunc::max {*}$outputs]}]
    set command [list fit::rapp_residuals $amplitudes $outputs]
    lassign [least_squares $command [list [expr {log($gain)}] [expr {log($vsat)}] [expr {log(2.0)}]] \
        {0.1 0.2 0.3}] parameters
    set residuals [{*}$command $parameters]
    lassign [lmap value $parameters {expr {exp($value)}}] gain vsat smooth
    return [dict create gain $gain vsat $vsat smooth $smooth \
        rms_db [rms $command $parameters] max_db [max_abs $residuals]]
}

# am-pm

# Residuals in rad of the Saleh phase with an offset, beta held as a
# square root so that it never goes negative.
proc fit::saleh_residuals {amplitudes phases parameters} {
    lassign $parameters offset alpha root_beta
    set beta [expr {$root_beta * $root_beta}]
    set residuals {}
    foreach amplitude $amplitudes phase $phases {
        lappend residuals [wrap [expr {$offset + [saleh $alpha $beta $amplitude] - $phase}]]
    }
    return $residuals
}

# Fits phase_alpha and phase_beta to phases (rad) against input amplitudes.
# The phase at small drive is the network's own delay, which the law does
# not carry, so it is fitted as an offset and returned apart.
proc fit::saleh_fit {amplitudes phases} {
    check_sweep $amplitudes $phases 4
    set offset [lindex $phases 0]
    set unwrapped {}
    foreach phase $phases {
        lappend unwrapped [expr {$offset + [wrap [expr {$phase - $offset}]]}]
    }
    set top [lindex $amplitudes end]
    set square [expr {$top * $top}]
    set alpha [expr {2.0 * ([lindex $unwrapped end] - $offset) / $square}]
    set command [list fit::saleh_residuals $amplitudes $unwrapped]
    lassign [least_squares $command [list $offset $alpha [expr {1.0 / $top}]] \
        [list 0.05 [expr {0.2 / $square}] [expr {0.3 / $top}]]] parameters
    set residuals [{*}$command $parameters]
    lassign $parameters offset alpha root_beta
    return [dict create offset [wrap $offset] phase_alpha $alpha \
        phase_beta [expr {$root_beta * $root_beta}] \
        rms_rad [rms $command $parameters] max_rad [max_abs $residuals]]
}

proc fit::max_abs {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

package provide fit 1.0
