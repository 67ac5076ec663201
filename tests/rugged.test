package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas ruggedness.tcl]

# a post log as meas/rugged.tcl prints it
proc rugged_post {{m1 1.96} {thin 1.98}} {
    return "thin_vds_max = $thin
rugged: thin_vds_max $thin V at xdut.xstack.x0
thin_vgs_max = 1.98
rugged: thin_vgs_max 1.980 V at xdut.xbias.x14
thick_vds_max = 4.25
rugged: thick_vds_max 4.250 V at xdut.xstack.x1
mim_v_max = 3.6
rugged: mim_v_max 3.600 V at xdut.xdecouple_pa1
m1_drain_peak_v = $m1
drain_peak_v = 6.2
pout_dbm = 12.2
"
}

proc rugged_sweep {folder {skip {}} {thin_at {}}} {
    foreach corner $ruggedness::corners {
        foreach phase $ruggedness::phases {
            if {"$corner $phase" eq $skip} {
                continue
            }
            set run [file join $folder spec rugged ${corner}_phase_${phase}.0_vpa_3.6]
            file mkdir $run
            set thin [expr {"$corner $phase" eq $thin_at ? 2.01 : 1.98}]
            makeFile [rugged_post 1.96 $thin] post.log $run
        }
    }
}

test rugged-read-1 {figures and worst devices of a post log} -body {
    set figures [ruggedness::read_post [rugged_post] post]
    list [dict get $figures m1_drain_peak_v] [dict get $figures thin_vds_max.at]
} -result {1.96 xdut.xstack.x0}

test rugged-read-2 {a figure printed twice is refused} -body {
    ruggedness::read_post "[rugged_post]m1_drain_peak_v = 1.9\n" post
} -returnCodes error -result {2 values of m1_drain_peak_v in post}

test rugged-read-3 {a figure without its device is refused} -body {
    ruggedness::read_post [string map {"at xdut.xstack.x1" ""} [rugged_post]] post
} -returnCodes error -result {no device for thick_vds_max in post}

test rugged-runs-1 {a run missing from the sweep ends the record} -setup {
    set folder [makeDirectory rugged_missing]
    rugged_sweep $folder {ff_hot 90}
} -body {
    ruggedness::read_runs $folder
} -cleanup {
    removeDirectory rugged_missing
} -returnCodes error -result "no run at ff_hot, phase 90, in [file join [temporaryDirectory] rugged_missing]"

test rugged-runs-2 {a run outside the sweep ends the record} -setup {
    set folder [makeDirectory rugged_outside]
    rugged_sweep $folder
    file mkdir [file join $folder spec rugged tt_phase_30.0_vpa_3.6]
} -body {
    ruggedness::read_runs $folder
} -cleanup {
    removeDirectory rugged_outside
} -returnCodes error -match glob -result {*tt_phase_30.0_vpa_3.6 is not a run of the sweep}

test rugged-verdicts-1 {the rows' verdict lines of a sweep log} -body {
    ruggedness::verdicts "rugged ff_hot phase=90.0 vpa=3.6: thin_vds_max=1.98
row rugged_thin_vds, met on the schematic: 1.98 V (at most 1.98) at ff_cold phase=0.0 vpa=3.6; 40 values from 1.62 to 1.98
row rugged_mim_voltage, missed on the schematic: 5.1 V (at most 5) at tt phase=0.0 vpa=3.6; 40 values from 3.6 to 5.1
Not a sign-off."
} -result {{row rugged_thin_vds, met on the schematic: 1.98 V (at most 1.98) at ff_cold phase=0.0 vpa=3.6; 40 values from 1.62 to 1.98} {row rugged_mim_voltage, missed on the schematic: 5.1 V (at most 5) at tt phase=0.0 vpa=3.6; 40 values from 3.6 to 5.1}}

test rugged-verdicts-2 {a sweep log without verdicts is refused} -body {
    ruggedness::verdicts "ERROR: fatal error in ngspice"
} -returnCodes error -result {the sweep log holds no verdict of a rugged row}

test rugged-document-1 {every run is a line of the record, and the verdicts close it} -setup {
    set folder [makeDirectory rugged_met]
    rugged_sweep $folder {} {ss_hot 135}
} -body {
    set text [ruggedness::document [ruggedness::read_runs $folder] {{row rugged_thin_vds, missed}}]
    list [regexp -line {^ss_hot\s+135\s+2\.010\s} $text] \
        [llength [regexp -all -inline -line {^(?:tt|ss_cold|ss_hot|ff_cold|ff_hot) } $text]] \
        [lindex [split [string trim $text] \n] end]
} -cleanup {
    removeDirectory rugged_met
} -result {1 40 {# row rugged_thin_vds, missed}}
