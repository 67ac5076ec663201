# Sparam and large benches, with the branch currents of the RF paths at
# the compression drive, at tt and ff_hot with the stack and driver extracted
# twice: capacitance only with merged fingers (build/pex), and with wire
# resistance and every finger apart (build/rcx). Written to
# doc/resistance.txt.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here rfmeas.tcl]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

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
    xdriver vss drv_vss
    xstack drain stack_drain
    xstack rfout rfout
    xstack vss stack_vss
}
set core [read_file spice/foghorn_core.spice]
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

# The large deck runs on the metered core and prints the average, rms and
# peak of each meter after it writes its raw file. The resistance-extracted
# core settles more slowly under drive: at ff_hot its fundamental still
# moved by 0.052 dB across the large bench's window (0.05 dB allowed), so
# this deck takes the same 16 ns window 40 ns later.
set large [read_file benches/large.sp]
set branches [lmap {instance net meter} $meters {string cat v.xdut.vm_$meter#branch}]
set measures {}
foreach branch $branches {instance net meter} $meters {
    append measures "let ${meter}_avg_ma = mean($branch) * 1000\n"
    append measures "let ${meter}_rms_ma = sqrt(mean($branch * $branch)) * 1000\n"
    append measures "let ${meter}_peak_ma = vecmax(abs($branch)) * 1000\n"
    append measures "print ${meter}_avg_ma ${meter}_rms_ma ${meter}_peak_ma\n"
}
foreach {pattern replacement} [list \
    {echo "tstop 40e-9"} {echo "tstop 80e-9"} \
    {tran 2p 40n 24n 4p} {tran 2p 80n 64n 4p} \
    spice/foghorn_core.spice build/char/foghorn_core_meter.spice \
    { foghorn_core\n} " foghorn_core_meter\n" \
    {\nlinearize ([^\n]*)} "\nlinearize \\1 [join $branches]" \
    {\n(write large.raw [^\n]*\n)} "\n\\1$measures"] {
    if {![regsub $pattern $large $replacement large]} {
        error "benches/large.sp has no '$pattern'"
    }
}
write_file build/char/large.sp $large

# both extractions
set values {}
foreach netlists {pex rcx} {
    set status [catch {exec signoff run char/resistance.toml -D netlists=$netlists >@ stdout 2>@ stderr}]
    set path [file join build signoff resistance-$netlists spec values.csv]
    if {![file readable $path]} {
        error "signoff run with $netlists wrote no values file $path"
    }
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        lassign [split $line ,] row where value
        dict set values $netlists $where $row $value
    }
    if {$status} {
        puts "signoff run with $netlists did not pass; its figures are recorded as read"
    }
}

# table
set figures {
    small_signal_gain "gain, dB"
    rollett_k "least K"
    rollett_delta "greatest |delta|"
    output_power "output power, dBm"
    pae "PAE, %"
}
set rows {}
foreach corner {tt ff_hot} {
    foreach {row label} $figures {
        set cells {}
        foreach netlists {pex rcx} {
            if {![dict exists $values $netlists $corner $row]} {
                error "no $row at $corner with $netlists"
            }
            lappend cells [rfmeas::number [dict get $values $netlists $corner $row] "$row at $corner, $netlists"]
        }
        lappend rows [format "%-7s %-20s %9.3f %9.3f" $corner $label {*}$cells]
    }
}

# branch currents, as the large deck printed them
proc printed {netlists corner name} {
    set path [file join build signoff resistance-$netlists spec large $corner run.log]
    if {![file readable $path]} {
        error "no currents log $path"
    }
    if {![regexp -line "^$name = (\\S+)" [read_file $path] -> value]} {
        error "$path has no $name"
    }
    return [rfmeas::number $value "$name in $path"]
}
foreach corner {tt ff_hot} {
    foreach {instance net meter} $meters {
        foreach kind {avg rms peak} {
            set cells {}
            foreach netlists {pex rcx} {
                lappend cells [printed $netlists $corner ${meter}_${kind}_ma]
            }
            lappend rows [format "%-7s %-20s %9.3f %9.3f" $corner "$meter $kind, mA" {*}$cells]
        }
    }
}

write_file [file join $root doc resistance.txt] [join [list \
    "# generated by make resistance (meas/resistance.tcl): the extracted core at the compression drive" \
    "# with the stack and driver capacitance-only and merged (pex), and with wire resistance (rcx)" \
    "# corner  figure                      pex       rcx" \
    {*}$rows] \n]\n
puts [join $rows \n]
