# Sparam and large benches, bare and in the package, with the branch
# currents of the RF paths at the compression drive, at tt and ff_hot with
# the stack and driver extracted twice: capacitance only with merged fingers
# (build/pex), and with wire resistance and every finger apart (build/rcx).
# Written to doc/resistance.txt.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here rfmeas.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Meters are zero-volt sources in series with the block pins that carry
# the RF paths, in a copy of the core that only this run uses.
set meters {
    xdriver drv_drain drv_drain
    xdriver vss_drv drv_vss
    xstack drain stack_drain
    xstack rfout rfout
    xstack vss_pa stack_vss
}
set core [rfmeas::read_text spice/foghorn_core.spice]
set lines {}
set added {}
foreach line [split $core \n] {
    if {[regexp {^\.subckt foghorn_core } $line]} {
        set line [regsub {^\.subckt foghorn_core } $line {.subckt foghorn_core_meter }]
    }
    set words [split $line " "]
    foreach {instance net meter} $meters {
        if {[lindex $words 0] ne $instance} { continue }
        set position [lsearch -exact $words $net]
        if {$position < 1} {
            error "no net $net on $instance in spice/foghorn_core.spice"
        }
        lset words $position ${meter}_meter
        lappend added "vm_$meter ${meter}_meter $net 0"
    }
    set line [join $words " "]
    if {$line eq ".ends"} {
        lappend lines "* branch meters" {*}$added
    }
    lappend lines $line
}
if {[llength $added] != [llength $meters] / 3} {
    error "placed [llength $added] of [expr {[llength $meters] / 3}] meters"
}
write_file build/char/foghorn_core_meter.spice [join $lines \n]

# The resistance-extracted core settles more slowly under drive: its
# fundamental moved by more than the 0.05 dB allowed across the large bench's
# window, so the tone decks keep the 16 ns window and end it later.
proc later {bench text delay} {
    set stop [expr {40 + $delay}]
    set start [expr {24 + $delay}]
    foreach {pattern replacement} [list \
        {echo "tstop 40e-9"} "echo \"tstop ${stop}e-9\"" \
        {tran 2p 40n 24n 4p} "tran 2p ${stop}n ${start}n 4p"] {
        if {![regsub $pattern $text $replacement text]} {
            error "benches/$bench.sp has no '$pattern'"
        }
    }
    return $text
}

# the large deck also runs on the metered core, and prints the average, rms
# and peak of each meter after it writes its raw file
set large [later large [rfmeas::read_text benches/large.sp] 40]
set branches [lmap {instance net meter} $meters {string cat v.xdut.vm_$meter#branch}]
set measures {}
foreach branch $branches {instance net meter} $meters {
    append measures "let ${meter}_avg_ma = mean($branch) * 1000\n"
    append measures "let ${meter}_rms_ma = sqrt(mean($branch * $branch)) * 1000\n"
    append measures "let ${meter}_peak_ma = vecmax(abs($branch)) * 1000\n"
    append measures "print ${meter}_avg_ma ${meter}_rms_ma ${meter}_peak_ma\n"
}
foreach {pattern replacement} [list \
    spice/foghorn_core.spice build/char/foghorn_core_meter.spice \
    { foghorn_core\n} " foghorn_core_meter\n" \
    {\nlinearize ([^\n]*)} "\nlinearize \\1 [join $branches]" \
    {\n(write large.raw [^\n]*\n)} "\n\\1$measures"] {
    if {![regsub $pattern $large $replacement large]} {
        error "benches/large.sp has no '$pattern'"
    }
}
write_file build/char/large.sp $large

# The package deck ends 80 ns later, because ended 40 ns later its
# fundamental at tt still moved by 0.060 dB across the window, settling with
# a time constant near 40 ns (core of commit 5281642).
write_file build/char/package_large.sp [later package_large [rfmeas::read_text benches/package_large.sp] 80]

# both extractions
set values {}
foreach netlists {pex rcx} {
    set status [catch {exec signoff run char/resistance.toml -D netlists=$netlists -j 4 >@ stdout 2>@ stderr}]
    set path [file join build signoff resistance-$netlists spec values.csv]
    if {![file readable $path]} {
        error "signoff run with $netlists wrote no values file $path"
    }
    foreach line [lrange [split [string trim [rfmeas::read_text $path]] \n] 1 end] {
        lassign [split $line ,] row where value
        dict set values $netlists $where $row $value
    }
    if {$status} {
        puts "signoff run with $netlists did not pass; its figures are recorded as read"
    }
}

# A figure as the bench printed it at one corner, from its post log or,
# without one, from the ngspice log.
proc printed {netlists corner bench name} {
    set folder [file join build signoff resistance-$netlists spec $bench $corner]
    foreach log {post.log run.log} {
        set path [file join $folder $log]
        if {[file readable $path] && [regexp -line "^$name = (\\S+)" [rfmeas::read_text $path] -> value]} {
            return [rfmeas::number $value "$name in $path"]
        }
    }
    return ""
}

# table
set figures {
    small_signal_gain sparam.gain_db "gain, dB"
    rollett_k sparam.k_min "least K"
    rollett_delta sparam.delta_max "greatest |delta|"
    output_power large.pout_dbm "output power, dBm"
    pae large.pae_pct "PAE, %"
    package_gain package_sparam.gain_db "package gain, dB"
    package_rollett_k package_sparam.k_min "package least K"
    package_rollett_delta package_sparam.delta_max "package greatest |delta|"
    package_output_power package_large.pout_dbm "package output power, dBm"
    package_pae package_large.pae_pct "package PAE, %"
}
set layout "%-7s %-26s %9s %9s"
set rows {}
set missing {}
foreach corner {tt ff_hot} {
    foreach {row figure label} $figures {
        set cells {}
        foreach netlists {pex rcx} {
            if {[dict exists $values $netlists $corner $row]
                    && [dict get $values $netlists $corner $row] ne ""} {
                set value [rfmeas::number [dict get $values $netlists $corner $row] "$row at $corner, $netlists"]
            } else {
                # signoff leaves out every corner of a row that lacks one, so
                # the corners that ran are read from their own logs
                set value [printed $netlists $corner {*}[split $figure .]]
            }
            if {$value eq ""} {
                lappend missing "$row at $corner with $netlists"
                lappend cells "no value"
            } else {
                lappend cells [format %.3f $value]
            }
        }
        lappend rows [format $layout $corner $label {*}$cells]
    }
}

# branch currents, as the large deck printed them
foreach corner {tt ff_hot} {
    foreach {instance net meter} $meters {
        foreach kind {avg rms peak} {
            set cells {}
            foreach netlists {pex rcx} {
                set value [printed $netlists $corner large ${meter}_${kind}_ma]
                if {$value eq ""} {
                    error "the large run with $netlists at $corner printed no ${meter}_${kind}_ma"
                }
                lappend cells [format %.3f $value]
            }
            lappend rows [format $layout $corner "$meter $kind, mA" {*}$cells]
        }
    }
}

# A figure that a run did not give is written as "no value", and the
# run then fails after the file is written, so that it records the rest.
set notes {}
if {[llength $missing]} {
    lappend notes "# no value: the run gave no figure, see its log under build/signoff/resistance-*"
}
write_file [file join $root doc resistance.txt] [join [list \
    "# generated by make resistance (meas/resistance.tcl): the extracted core at the compression drive," \
    "# bare and in the package, with the stack and driver capacitance-only and merged (pex)," \
    "# and with wire resistance (rcx)" \
    [format "%-41s%s%10s" "# corner  figure" pex rcx] \
    {*}$rows {*}$notes] \n]\n
puts [join $rows \n]
if {[llength $missing]} {
    puts stderr "no value for [join $missing {, }]"
    exit 1
}
