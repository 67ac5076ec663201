# Electrical characteristics of the datasheet as a markdown table, with the
# least, typical and greatest value of each row over the five corners and
# the crossings of one sign-off run:
#   tclsh doc/tables.tcl CORNERS_VALUES.csv CROSSINGS_VALUES.csv
# and the input and output 1 dB compression points at each of the five
# corners, from the same run:
#   tclsh doc/tables.tcl -p1db CORNERS_VALUES.csv
package require csv

proc usage {} {
    puts stderr "usage: tables.tcl CORNERS_VALUES.csv CROSSINGS_VALUES.csv"
    puts stderr "       tables.tcl -p1db CORNERS_VALUES.csv"
    exit 1
}

# values of a run by row, as lists of {where value}
proc load {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $row at $where is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# The model bench prints one value of each row at each corner, so a corner
# that is missing or repeated fails the table.
proc compression_table {values path} {
    set source "model, fitted to the extracted core"
    set lines [list \
        "| Corner | Input P1dB (dBm), $source | Output P1dB (dBm), $source |" \
        "|---|---|---|"]
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set cells [list $corner]
        foreach row {p1db_input p1db_output} {
            if {![dict exists $values $row]} {
                error "no row $row in $path"
            }
            set found [lsearch -all -inline -exact -index 0 [dict get $values $row] $corner]
            if {[llength $found] != 1} {
                error "$path holds [llength $found] values of $row at $corner, not one"
            }
            lappend cells [format %.2f [lindex $found 0 1]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    puts [join $lines \n]
}

if {[lindex $argv 0] eq "-p1db"} {
    if {[llength $argv] != 2} {
        usage
    }
    set path [lindex $argv 1]
    compression_table [load $path] $path
    exit 0
}

lassign $argv corners_csv crossings_csv
if {[llength $argv] != 2} {
    usage
}

# row, label, limit, digits, bench
set rows {
    {output_power "Output power at the compression drive" "at least 10 dBm" 2 large}
    {small_signal_gain "Small-signal power gain at 2.44 GHz" "at least 12 dB" 1 sparam}
    {pae "PAE at the compression drive, driver and bias counted" "at least 20%" 1 large}
    {rollett_k "Least Rollett K, 0.1 to 10 GHz" "above 1" 1 sparam}
    {rollett_delta "Greatest \\|delta\\|, 0.1 to 10 GHz" "below 1" 3 sparam}
    {package_output_power "Output power at the compression drive, in the package" "at least 10 dBm" 2 package_large}
    {package_gain "Small-signal power gain, in the package" "at least 12 dB" 1 package_sparam}
    {package_pae "PAE at the compression drive, in the package" "at least 20%" 1 package_large}
    {package_rollett_k "Least Rollett K, in the package" "above 1" 2 package_sparam}
    {package_rollett_delta "Greatest \\|delta\\|, in the package" "below 1" 3 package_sparam}
    {thin_vds "Peak thin-oxide \\|Vds\\|, 3 dB over the drive, 3.6 V" "at most 1.98 V" 3 stress}
    {thin_vgs "Peak thin-oxide \\|Vgs\\|, same" "at most 1.98 V" 3 stress}
    {thick_vds "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 stress}
    {mim_voltage "Peak voltage across a MIM capacitor, same" "at most 5 V" 2 stress}
    {quiescent_power "Quiescent power" "at most 40 mW" 1 quiescent}
    {detector_error "Detector error at 0, 5 and 10 dBm" "at most 1.5 dB" 2 detector}
    {function "Whole circuit from PA enable, output power" "at least 10 dBm" 2 function}
    {bias_loop_phase_margin "Bias loop phase margin" "at least 45 deg" 0 loop}
    {enable_settling "Quiescent current settling after PA enable" "at most 5 us" 2 startup}
    {quiescent_copy "Test-pin copy error in mode iq" "at most 10%" 1 iqcopy}
    {locked_pin_current "Test-pin current while locked" "at most 1 uA" 4 locked}
    {edge_fall_thin_vds "Peak thin-oxide \\|Vds\\| while en falls, tone on, 3.6 V" "at most 1.98 V" 3 edge_fall}
    {edge_fall_thin_vgs "Peak thin-oxide \\|Vgs\\|, same" "at most 1.98 V" 3 edge_fall}
    {edge_fall_thick_vds "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 edge_fall}
    {edge_rise_thin_vds "Peak thin-oxide \\|Vds\\| while en rises, tone on, 3.6 V" "at most 1.98 V" 3 edge_rise}
    {edge_rise_thin_vgs "Peak thin-oxide \\|Vgs\\|, same" "at most 1.98 V" 3 edge_rise}
    {edge_rise_thick_vds "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 edge_rise}
    {supply_order_thin "Peak thin-oxide voltage, vpa up with vdd absent, held at 0 V or floating" "at most 1.98 V" 3 order_absent}
    {supply_order_thick "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 order_absent}
    {supply_collapse_thin "Peak thin-oxide voltage, vdd collapsing under a running PA" "at most 1.98 V" 3 order_collapse}
    {supply_collapse_thick "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 order_collapse}
    {rugged_thin_vds "Peak thin-oxide \\|Vds\\| into a 2:1 mismatch at 0, 90, 180 and 270 degrees, 3 dB over the drive, 3.6 V" "at most 1.98 V" 3 rugged}
    {rugged_thin_vgs "Peak thin-oxide \\|Vgs\\|, same" "at most 1.98 V" 3 rugged}
    {rugged_thick_vds "Peak g5v0d10v5 \\|Vds\\|, same" "at most 5.5 V" 2 rugged}
    {rugged_mim_voltage "Peak voltage across a MIM capacitor, same" "at most 5 V" 2 rugged}
}

set corners [load $corners_csv]
set crossings [load $crossings_csv]

puts "| Figure | Limit | Min | Typ | Max | Bench |"
puts "|---|---|---|---|---|---|"
foreach entry $rows {
    lassign $entry row label limit digits bench
    if {![dict exists $corners $row]} {
        error "no row $row in $corners_csv"
    }
    set all [dict get $corners $row]
    if {[dict exists $crossings $row]} {
        lappend all {*}[dict get $crossings $row]
    }
    # a row run at several points takes its worst one at tt as typical
    set upper [regexp {^(at most|below)} $limit]
    set typical ""
    set least {}
    set most {}
    foreach pair $all {
        lassign $pair where value
        if {[lindex $where 0] eq "tt" && ($typical eq "" || ($upper ? $value > $typical : $value < $typical))} {
            set typical $value
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least $pair
        }
        if {$most eq "" || $value > [lindex $most 1]} {
            set most $pair
        }
    }
    set cells {}
    foreach pair [list $least [list tt $typical] $most] {
        lassign $pair where value
        if {$value eq ""} {
            lappend cells ""
        } elseif {$where eq "tt"} {
            lappend cells [format %.${digits}f $value]
        } else {
            lappend cells "[format %.${digits}f $value] ([lindex $where 0])"
        }
    }
    puts "| $label | $limit | [join $cells { | }] | $bench |"
}
