source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] acpr.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # drive points in dB about the compression drive, which must be one
    variable offsets {-20 -8 -5 -3 -1.5 0 2 4}
    variable periods 32
    variable bias {xdut.vg1 xdut.vg2}

    # largest rms residuals of a fit that is kept. The gain expansion of the
    # class-AB stack ahead of compression leaves about 0.25 dB that no Rapp
    # law follows, so the am-am bound is the agreement the model must reach.
    variable amam_limit_db 0.5
    variable ampm_limit_deg 3.0
}

# decks and runs

# Fills a deck template, refusing one that leaves a placeholder.
proc model::fill {template path substitutions} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[a-z_]+} $text placeholder]} {
        error "deck $path leaves $placeholder unfilled"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The header carries the kit's models but not its ngspice settings, which
# the devices need to read nf against W as the kit means, so the run folder
# gets them in its own .spiceinit, with one thread a run.
proc model::spiceinit {dir} {
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
}

# sweep

# Reads the points of a drive sweep: the available drive (dBm), the input
# and output amplitudes (peak volts), the output phase against the input
# (rad) and the output power (dBm). A point that is missing, garbled, short,
# off its drive or not settled fails the sweep.
proc model::read_sweep {dir offsets periods bias} {
    set meta [rfmeas::readmeta [file join $dir model_sweep.meta]]
    set count [expr {int([rfmeas::meta $meta points])}]
    if {$count != [llength $offsets]} {
        error "sweep ran $count points, not [llength $offsets]"
    }
    set compression [rfmeas::meta $meta drive_dbm]
    set f [rfmeas::meta $meta frequency]
    set tstop [rfmeas::meta $meta tstop]

    set points {}
    set index 0
    foreach offset $offsets {
        if {[catch {
            set drive [rfmeas::meta $meta drive_$index]
            if {abs($drive - $compression - $offset) > 1e-3} {
                error [format "drive %.3f dBm is not %g dB from the compression drive" $drive $offset]
            }
            set raw [rfmeas::readraw [file join $dir model_point_$index.raw]]
            rfmeas::check_stop $raw $tstop
            set figures [rfmeas::tone_figures [dict replace $meta drive_dbm $drive] $raw $periods $bias]
            set time [rfmeas::vector $raw time]
            lassign [rfmeas::harmonic $time [rfmeas::vector $raw v(load)] $f $periods $tstop] load_re load_im
            lassign [rfmeas::harmonic $time [rfmeas::vector $raw v(source)] $f $periods $tstop] source_re source_im
        } message]} {
            error "sweep point $index: $message"
        }
        lappend points [dict create offset $offset drive_dbm $drive \
            amplitude [expr {hypot($source_re, $source_im)}] \
            output [expr {hypot($load_re, $load_im)}] \
            phase [fit::wrap [expr {atan2($load_im, $load_re) - atan2($source_im, $source_re)}]] \
            pout_dbm [rfmeas::dbm [dict get $figures pout]]]
        incr index
    }
    return [list $meta $points]
}

proc model::agreement {model_dbm transistor_dbm} {
    return [expr {abs($model_dbm - $transistor_dbm)}]
}

# compiled model

# Open-circuit peak amplitude of a source behind 50 ohm that has the given
# available power.
proc model::drive_volts {dbm} {
    return [expr {sqrt(8.0 * 50.0 * [rfmeas::watts $dbm])}]
}

# Runs the compiled model at each input amplitude (peak volts, phase zero)
# and returns its output amplitude and phase for each.
proc model::run_law {dir osdi parameters amplitudes} {
    if {![file readable $osdi]} {
        error "no compiled model $osdi"
    }
    set instances {}
    set readout {}
    set index 0
    foreach amplitude $amplitudes {
        lappend instances "vi_$index i_in_$index 0 dc $amplitude" "vq_$index q_in_$index 0 dc 0" \
            "nlaw_$index i_in_$index q_in_$index i_out_$index q_out_$index envelope"
        foreach part {i q} {
            lappend readout "let ${part}_$index = v(${part}_out_$index)" \
                "echo \"${part}_$index \$&${part}_$index\" >> model_law.out"
        }
        incr index
    }
    set substitutions [list @osdi $osdi @instances [join $instances \n] @readout [join $readout \n]]
    foreach name {gain vsat smooth phase_alpha phase_beta} {
        lappend substitutions @$name [format %.10g [dict get $parameters $name]]
    }
    file delete [file join $dir model_law.out]
    set deck [fill [file join $model::root benches model_law.sp] [file join $dir model_law.sp] $substitutions]
    rfmeas::run_deck $deck "end of model law"

    set values [rfmeas::readmeta [file join $dir model_law.out]]
    set results {}
    for {set index 0} {$index < [llength $amplitudes]} {incr index} {
        set i [rfmeas::meta $values i_$index]
        set q [rfmeas::meta $values q_$index]
        lappend results [list [expr {hypot($i, $q)}] [expr {atan2($q, $i)}]]
    }
    return $results
}

# Refuses a compiled model whose output strays from the law it was given.
proc model::check_law {parameters amplitudes results} {
    dict with parameters {}
    foreach amplitude $amplitudes result $results {
        lassign $result output phase
        set expected [fit::rapp $gain $vsat $smooth $amplitude]
        set expected_phase [fit::saleh $phase_alpha $phase_beta $amplitude]
        if {abs(20.0 * log10($output / $expected)) > 1e-3 || abs([fit::wrap [expr {$phase - $expected_phase}]]) > 1e-4} {
            error [format "compiled model gives %.6g V at %.4g rad for %.6g V in, the law %.6g V at %.4g rad" \
                $output $phase $amplitude $expected $expected_phase]
        }
    }
}

# fit

proc model::fit_law {points} {
    set amplitudes [lmap point $points {dict get $point amplitude}]
    set amam [fit::rapp_fit $amplitudes [lmap point $points {dict get $point output}]]
    set ampm [fit::saleh_fit $amplitudes [lmap point $points {dict get $point phase}]]
    if {[dict get $amam rms_db] > $model::amam_limit_db} {
        error [format "am-am fit refused, rms residual %.3f dB, largest %.3f dB" \
            [dict get $amam rms_db] [dict get $amam max_db]]
    }
    set rms_deg [expr {[dict get $ampm rms_rad] * 180.0 / $fit::pi}]
    if {$rms_deg > $model::ampm_limit_deg} {
        error [format "am-pm fit refused, rms residual %.2f deg" $rms_deg]
    }
    return [dict merge $amam $ampm]
}

# Available input power and output power (dBm) at which the fitted law's
# gain is 1 dB under its small-signal gain. The law's input is the
# open-circuit amplitude behind 50 ohm and its output the amplitude across
# the 50 ohm load, so the two powers take different conversions.
proc model::p1db {law} {
    foreach name {gain vsat smooth} {
        if {![dict exists $law $name]} {
            error "law has no $name"
        }
    }
    lassign [fit::rapp_compression [dict get $law gain] [dict get $law vsat] [dict get $law smooth]] \
        input output
    return [dict create \
        p1db_in_dbm [rfmeas::dbm [rfmeas::available_power $input 50.0]] \
        p1db_out_dbm [rfmeas::dbm [rfmeas::tone_power $output 50.0]]]
}

# outputs for the acpr measurement and the datasheet

proc model::write_params {path law compression} {
    set channel [open $path w]
    foreach name {gain vsat smooth phase_alpha phase_beta} {
        puts $channel [format "%s %.8g" $name [dict get $law $name]]
    }
    puts $channel [format "drive_dbm %.6g" $compression]
    puts $channel [format "drive_volts %.8g" [drive_volts $compression]]
    close $channel
}

proc model::write_sweep {path points results law} {
    set channel [open $path w]
    puts $channel "# drive_dbm transistor_dbm model_dbm transistor_phase_deg model_phase_deg"
    set degrees [expr {180.0 / $fit::pi}]
    foreach point $points result $results {
        lassign $result output phase
        set relative [fit::wrap [expr {[dict get $point phase] - [dict get $law offset]}]]
        puts $channel [format "%8.3f %8.3f %8.3f %8.3f %8.3f" [dict get $point drive_dbm] \
            [dict get $point pout_dbm] [rfmeas::dbm [rfmeas::tone_power $output 50.0]] \
            [expr {$relative * $degrees}] [expr {$phase * $degrees}]]
    }
    close $channel
}

# bench

proc model::main {} {
    variable root
    variable offsets
    set dir [rfmeas::rundir]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name does not name a readable file"
        }
    }
    if {0 ni $offsets} {
        error "the sweep has no point at the compression drive"
    }

    spiceinit $dir
    set deck [fill [file join $root benches model_sweep.sp] [file join $dir model_sweep.sp] [list \
        @header $::env(SIGNOFF_HEADER) @netlist $::env(SIGNOFF_NETLIST) @root $root @offsets $offsets]]
    rfmeas::run_deck $deck "end of model sweep"
    lassign [read_sweep $dir $offsets $model::periods $model::bias] meta points
    set compression [rfmeas::meta $meta drive_dbm]

    set law [fit_law $points]
    set p1db_figures [p1db $law]
    set drives [lmap point $points {drive_volts [dict get $point drive_dbm]}]
    set results [run_law $dir [file join $root build model foghorn_drive.osdi] $law $drives]
    check_law $law $drives $results

    set at [lsearch -exact $offsets 0]
    set transistor_dbm [dict get [lindex $points $at] pout_dbm]
    set model_dbm [rfmeas::dbm [rfmeas::tone_power [lindex $results $at 0] 50.0]]
    write_params [file join $dir model_params.txt] $law $compression
    write_sweep [file join $dir model_sweep.txt] $points $results $law

    # pi/4-DQPSK 6 dB under the compression drive
    set parameters [dict create]
    foreach name {gain vsat smooth phase_alpha phase_beta} {
        dict set parameters $name [dict get $law $name]
    }
    set acpr [acpr::figures [file join $root build model foghorn_drive.osdi] $parameters $compression $dir]

    rfmeas::figure error_db [agreement $model_dbm $transistor_dbm]
    rfmeas::figure model_pout_dbm $model_dbm
    rfmeas::figure transistor_pout_dbm $transistor_dbm
    foreach name {gain vsat smooth phase_alpha phase_beta} {
        rfmeas::figure $name [dict get $law $name]
    }
    dict for {name value} $p1db_figures {
        rfmeas::figure $name $value
    }
    rfmeas::figure acpr_dbc [dict get $acpr acpr_dbc]
    rfmeas::figure acpr_input_dbc [dict get $acpr acpr_input_dbc]
    rfmeas::figure amam_rms_db [dict get $law rms_db]
    rfmeas::figure ampm_rms_deg [expr {[dict get $law rms_rad] * 180.0 / $fit::pi}]
    puts [format "model: compression drive %.2f dBm, small-signal gain %.2f dB, %d points" \
        $compression [rfmeas::meta $meta gain_db] [llength $points]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rfmeas::guarded model {
        model::main
    }
}
