source [file join [file dirname [info script]] rfmeas.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval stress {}

# peak |v(a) - v(b)| over the window
proc stress::across {raw a b tstart tstop} {
    return [rfmeas::peak_across [rfmeas::vector $raw time] [node $raw $a] [node $raw $b] $tstart $tstop]
}

proc stress::node {raw name} {
    if {$name eq "0"} {
        return [lrepeat [dict get $raw points] 0.0]
    }
    return [rfmeas::vector $raw v($name)]
}

# Every kit device below xdut in a run folder's netlist.
proc stress::devices {dir} {
    return [netlist::devices [netlist::parse [list $dir/run.sp $dir/cells.spice]] xdut]
}

# Peak terminal voltages of every device over the window, as a dict of
# {path volts} lists under kind_terminal: thin_vds, thin_vgs, thick_vds,
# thick_vgs and mim_across.
proc stress::peaks {raw devices tstart tstop} {
    set found [dict create]
    foreach key {thin_vds thin_vgs thick_vds thick_vgs mim_across} {
        dict set found $key {}
    }
    foreach device $devices {
        lassign [netlist::stress_pairs $device] kind pairs
        foreach {terminal a b} $pairs {
            dict lappend found ${kind}_$terminal [lindex $device 0] [across $raw $a $b $tstart $tstop]
        }
    }
    return $found
}

if {[info script] ne $argv0} {
    return
}

rfmeas::guarded stress {
    lassign [rfmeas::load_run stress] meta raw
    set periods 16
    set figures [rfmeas::tone_figures $meta $raw $periods]
    set tstop [rfmeas::meta $meta tstop]
    set tstart [expr {$tstop - $periods / [rfmeas::meta $meta frequency]}]

    set peaks [stress::peaks $raw [stress::devices [rfmeas::rundir]] $tstart $tstop]
    foreach {figure key} {thin_vds_max thin_vds thin_vgs_max thin_vgs \
            thick_vds_max thick_vds mim_v_max mim_across} {
        lassign [rfmeas::worst [dict get $peaks $key] -max] path value
        rfmeas::figure $figure $value
        puts [format "stress: %s %.3f V at %s" $figure $value $path]
    }

    set time [rfmeas::vector $raw time]
    rfmeas::figure driver_drain_peak_v \
        [rfmeas::peak $time [stress::node $raw xdut.drv_drain] $tstart $tstop]

    # pad swings for the integrator's protection
    rfmeas::figure rfout_peak_v [rfmeas::peak $time [stress::node $raw rfout] $tstart $tstop]
    rfmeas::figure rfin_peak_v [rfmeas::peak $time [stress::node $raw rfin] $tstart $tstop]

    # m1 drain at the output drain peak, where m1 is off and its drain floats
    set highest -1e9
    foreach t $time drain [stress::node $raw xdut.drain] middle [stress::node $raw xdut.xstack.mid] {
        if {$t >= $tstart && $t <= $tstop && $drain > $highest} {
            set highest $drain
            set floating $middle
        }
    }
    rfmeas::figure drain_peak_v $highest
    rfmeas::figure m1_drain_at_peak_v $floating
    puts [format "stress: drive %.2f dBm, output %.2f dBm" \
        [rfmeas::dbm [dict get $figures pin]] [rfmeas::dbm [dict get $figures pout]]]
}
