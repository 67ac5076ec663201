source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]

namespace eval ground {
    variable corners {tt ss_cold ff_hot}
    variable couplings {0 0.2 0.3}
    variable substrates {100 300 1k}
    variable inductances {0 0.05n 0.1n 0.15n 0.2n 0.25n 0.3n 0.35n 0.4n 0.45n 0.5n}
    variable stated {0.2 300}
    variable drawn {pa_driver pa_stack pa_bias det_env test_mux}
    variable bench package_sparam
}

# spice values

# The scale goes into the exponent, so 0.05n reads as exactly 5e-11.
proc ground::spice_number {text where} {
    set scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([-+]?[0-9]+))?([A-Za-z]*)$} $text -> significand exponent suffix]} {
        error "garbled value '$text' in $where"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set suffix [string tolower $suffix]
    if {$suffix ne ""} {
        if {![dict exists $scales $suffix]} {
            error "unknown scale '$suffix' in '$text' in $where"
        }
        set exponent [expr {[scan $exponent %d] + [dict get $scales $suffix]}]
    }
    return [rfmeas::number ${significand}e$exponent $where]
}

proc ground::key {value} {
    format %.6g $value
}

# Top-level .param values of a deck, the last one of each name, since a
# later .param overrides an earlier one in ngspice. Lines inside a
# subcircuit are the subcircuit's own and are left out.
proc ground::parameters {deck where} {
    set found [dict create]
    set depth 0
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr depth
            continue
        }
        if {[regexp -nocase {^\.ends\y} $line]} {
            incr depth -1
            continue
        }
        if {$depth > 0 || ![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}]+)} $assignments] {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# Least K and gain of one run's log. Any ngspice error or a figure that is
# missing, printed twice or garbled fails.
proc ground::figures {log where} {
    foreach line [split $log \n] {
        if {[regexp -nocase {error|not positive definite|undefined parameter|cannot compute|singular matrix} $line]} {
            error "ngspice reported '[string trim $line]' in $where"
        }
    }
    set figures [dict create]
    foreach name {k_min gain_db} {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
        if {[llength $values] == 0} {
            error "no $name in $where"
        }
        if {[llength $values] > 2} {
            error "$name printed [expr {[llength $values] / 2}] times in $where"
        }
        dict set figures $name [rfmeas::number [lindex $values 1] "$name in $where"]
    }
    return $figures
}

# Every run of one corner's sweep, as the corner's conditions from the
# title of its decks and a dict of coupling, substrate and inductance keys
# to the run's figures. The place of each run is read from the parameters
# of the deck that ngspice ran.
proc ground::read_runs {folder corner} {
    variable drawn
    variable bench
    set runs [lsort [glob -nocomplain -type d -directory [file join $folder spec $bench] *]]
    if {[llength $runs] == 0} {
        error "no runs of $bench in $folder"
    }
    set conditions {}
    set table [dict create]
    foreach run $runs {
        if {![string match ${corner}_* [file tail $run]]} {
            error "$run is not a run at $corner"
        }
        set deck [rfmeas::read_text [file join $run run.sp] deck]
        if {![regexp {^\* run at ([^\n]+)} $deck -> title]} {
            error "the deck of $run has no title"
        }
        if {$conditions eq ""} {
            set conditions $title
        } elseif {$title ne $conditions} {
            error "$run runs at $title, other runs at $conditions"
        }
        set cells [rfmeas::read_text [file join $run cells.spice] "cell netlist"]
        foreach cell $drawn {
            if {![regexp -line "^\\* $cell, extracted by the project$" $cells]} {
                error "$run simulated $cell from its schematic"
            }
        }
        set parameters [parameters $deck $run]
        set place {}
        foreach name {coupling rsub lpa} {
            if {![dict exists $parameters $name]} {
                error "no $name in the deck of $run"
            }
            lappend place [key [spice_number [dict get $parameters $name] "$name in $run"]]
        }
        if {[dict exists $table {*}$place]} {
            error "two runs at coupling, rsub and lpa $place in $folder"
        }
        dict set table {*}$place [figures [rfmeas::read_text [file join $run run.log] "simulator log"] $run]
    }
    return [list $conditions $table]
}

# Fails on a missing run or a run outside the sweep.
proc ground::check_grid {table corner} {
    variable couplings
    variable substrates
    variable inductances
    set expected 0
    foreach coupling $couplings {
        foreach substrate $substrates {
            foreach inductance $inductances {
                set place [lmap value [list $coupling $substrate $inductance] {key [spice_number $value sweep]}]
                if {![dict exists $table {*}$place]} {
                    error "no run at $corner, coupling $coupling, rsub $substrate, lpa $inductance"
                }
                incr expected
            }
        }
    }
    set count 0
    dict for {coupling substrate_runs} $table {
        dict for {substrate inductance_runs} $substrate_runs {
            incr count [dict size $inductance_runs]
        }
    }
    if {$count != $expected} {
        error "$count runs at $corner where the sweep has $expected"
    }
}

# Largest inductance of a list of {inductance k} pairs, in any order, at
# which K is above 1 there and at every smaller inductance. Empty where K
# is not above 1 at the smallest.
proc ground::largest_stable {points} {
    if {[llength $points] == 0} {
        error "no points to pick from"
    }
    set sorted [lsort -real -index 0 $points]
    set previous {}
    foreach point $sorted {
        if {[llength $point] != 2} {
            error "garbled point '$point'"
        }
        lassign $point inductance k
        rfmeas::number $inductance "inductance of point '$point'"
        rfmeas::number $k "K of point '$point'"
        if {$previous ne "" && $inductance == $previous} {
            error "two points at inductance $inductance"
        }
        set previous $inductance
    }
    set largest {}
    foreach point $sorted {
        lassign $point inductance k
        if {!($k > 1)} {
            break
        }
        set largest $inductance
    }
    return $largest
}

proc ground::points {table coupling substrate} {
    variable inductances
    lmap inductance $inductances {
        set value [spice_number $inductance sweep]
        list $value [dict get $table [key [spice_number $coupling sweep]] \
            [key [spice_number $substrate sweep]] [key $value] k_min]
    }
}

proc ground::nanohenry {value} {
    if {$value eq ""} {
        return none
    }
    format %.2f [expr {$value * 1e9}]
}

# document

proc ground::document {conditions tables} {
    variable corners
    variable couplings
    variable substrates
    variable inductances
    variable stated

    set heading [lmap inductance $inductances {format %7.2f [expr {[spice_number $inductance sweep] * 1e9}]}]
    set lines [list \
        "# generated by make ground (meas/ground.tcl) from the extracted core, capacitance only:" \
        "# every block from build/pex" \
        "# package_sparam bench through signoff sim: least K from 0.1 to 10 GHz (k_min) and gain at" \
        "# 2.44 GHz in dB (gain_db) against the vss_pa inductance lpa in nH, the rest of the package" \
        "# at its stated values, and lpa = 0 simulated as the model's limit (1e-18 H, no mutual term)"]
    foreach corner $corners {
        lappend lines "# $corner runs at [dict get $conditions $corner]"
    }
    lappend lines "# corner  coupling  rsub_ohm  figure   [join $heading {}]"
    foreach corner $corners {
        set table [dict get $tables $corner]
        foreach coupling $couplings {
            foreach substrate $substrates {
                foreach {name format} {k_min %7.3f gain_db %7.2f} {
                    set cells [lmap inductance $inductances {
                        format $format [dict get $table [key [spice_number $coupling sweep]] \
                            [key [spice_number $substrate sweep]] [key [spice_number $inductance sweep]] $name]
                    }]
                    lappend lines [format "%-9s %-9s %-9s %-7s %s" $corner $coupling $substrate $name [join $cells {}]]
                }
            }
        }
    }

    set last [nanohenry [spice_number [lindex $inductances end] sweep]]
    lappend lines "" \
        "# largest lpa in nH with K above 1 there and at every smaller lpa, at the stated coupling" \
        "# [lindex $stated 0] and rsub [lindex $stated 1] ohm (stated), and the least of it over every coupling and rsub" \
        "# above (least, first found at least_at); $last is the end of the sweep, and none means" \
        "# that K is not above 1 at 0 nH" \
        "# corner  stated  least  least_at"
    foreach corner $corners {
        set table [dict get $tables $corner]
        set picked [largest_stable [points $table {*}$stated]]
        set where {}
        foreach coupling $couplings {
            foreach substrate $substrates {
                set value [largest_stable [points $table $coupling $substrate]]
                set rank [expr {$value eq "" ? -1.0 : $value}]
                if {$where eq "" || $rank < $least_rank} {
                    set least $value
                    set least_rank $rank
                    set where "coupling $coupling, rsub $substrate"
                }
            }
        }
        lappend lines [format "%-9s %-7s %-6s %s" $corner [nanohenry $picked] [nanohenry $least] $where]
    }
    return [join $lines \n]\n
}

# True when a failed sweep's summary complains of nothing but missed rows:
# every line is a figure line, a row verdict or the closing note, and at
# least one row was missed.
proc ground::only_rows_missed {text} {
    set accepted [list {^row \S+, (met|missed) } \
        "^$ground::bench \\S+ .*: k_min=\\S+, delta_max=\\S+, gain_db=\\S+\$" \
        {^Not a sign-off\.}]
    set missed 0
    foreach line [split [string trim $text] \n] {
        set known 0
        foreach pattern $accepted {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            return 0
        }
        if {[regexp {^row \S+, missed } $line]} {
            incr missed
        }
    }
    return [expr {$missed > 0}]
}

# sweep

if {[info script] eq $argv0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    file mkdir build/ground/logs
    set conditions [dict create]
    set tables [dict create]
    foreach corner $ground::corners {
        set folder build/ground/$corner
        set log build/ground/logs/$corner.log
        puts "ground: $ground::bench at $corner into $folder"
        set command [list signoff sim signoff/foghorn_drive.toml $ground::bench --corner $corner \
            --at lpa=[join $ground::inductances ,] \
            --at coupling=[join $ground::couplings ,] \
            --at rsub=[join $ground::substrates ,] \
            -j 4 --out $folder]
        # The package rows are judged at every swept point, so a stability row
        # missed at a large inductance ends the command with a failure. That
        # alone is accepted; any other failure ends the sweep.
        if {[catch {exec {*}$command > $log 2>@1}]} {
            set text [rfmeas::read_text $log "sweep log"]
            if {![ground::only_rows_missed $text]} {
                puts stderr $text
                error "signoff sim at $corner failed, log in $log"
            }
        }
        lassign [ground::read_runs $folder $corner] title table
        ground::check_grid $table $corner
        dict set conditions $corner $title
        dict set tables $corner $table
    }
    set text [ground::document $conditions $tables]
    set channel [open doc/ground.txt w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
}
