package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas ground.tcl]

# a run as signoff sim leaves it: the log, the deck with the sweep's
# overrides at its end, and the cells

set ground_log {
No. of Data Rows : 81
k_min = 2.93804
delta_max = 0.532337
at the least K: 2.37137E+09 Hz, |s11| 0.221438, |s22| 0.646857, gain 17.4328 dB
No. of Data Rows : 1
gain_db = 16.8802
s11 at 2.44 GHz: -12.7539 dB, s22: -3.7488 dB
Note: Simulation executed from .control section
}

set ground_deck {* run at tt, 1.8 V, 25 C
.param coupling=0.3
.param lpa=0.05n
.subckt package vss_pa vss_drv lpa=0.2n coupling=0.2 rsub=300
.param lpa_nonzero = {lpa == 0 ? 1e-18 : lpa}
.ends package
.param lpa=0.2n coupling=0.2 rsub=1k
xpackage vss_pa vss_drv package lpa={lpa} coupling={coupling} rsub={rsub}
.param coupling=0.3
.param lpa=0.05n
.end
}

proc ground_run {folder name deck log cells} {
    set run [file join $folder spec package_sparam $name]
    file mkdir $run
    foreach {file text} [list run.sp $deck run.log $log cells.spice $cells] {
        makeFile $text $file $run
    }
}

set ground_cells {* pa_driver, extracted by the project
* pa_stack, extracted by the project
* pa_bias, extracted by the project
* det_env, extracted by the project
* test_mux, extracted by the project}

# reading

test ground-read-1 {least K and gain of a run's log} -body {
    ground::figures $ground_log log
} -result {k_min 2.93804 gain_db 16.8802}

test ground-read-2 {the last top-level .param of each name, outside the subcircuit} -body {
    set parameters [ground::parameters $ground_deck deck]
    lmap name {coupling rsub lpa} {ground::spice_number [dict get $parameters $name] $name}
} -result {0.3 1000.0 5e-11}

test ground-read-3 {spice scale factors, and a garbled value fails} -body {
    list [ground::spice_number 0.45n a] [ground::spice_number 1Meg b] [ground::spice_number 0.0 c] \
        [catch {ground::spice_number 0.2.5n d} message] $message
} -result {4.5e-10 1000000.0 0.0 1 {garbled value '0.2.5n' in d}}

test ground-read-4 {a garbled, missing or repeated figure fails} -body {
    set garbled [string map {{k_min = 2.93804} {k_min = 2.93.804}} $ground_log]
    set missing [string map {{gain_db = 16.8802} {}} $ground_log]
    set repeated "$ground_log\nk_min = 3.1\n"
    lmap log [list $garbled $missing $repeated] {
        catch {ground::figures $log log} message
        set message
    }
} -result {{garbled number '2.93.804' in k_min in log} {no gain_db in log} {k_min printed 2 times in log}}

test ground-read-5 {an ngspice error fails even with both figures printed} -body {
    ground::figures "Error: singular matrix at gmin stepping\n$ground_log" log
} -returnCodes error -match glob -result {ngspice reported 'Error: singular matrix*' in log}

test ground-read-6 {a folder without runs fails} -body {
    ground::read_runs [file join [temporaryDirectory] ground_none] tt
} -returnCodes error -match glob -result {no runs of package_sparam in *ground_none}

test ground-read-7 {runs of a corner read back to their places, and a schematic block fails} -setup {
    set folder [makeDirectory ground_runs]
    ground_run $folder tt_coupling_0.3_lpa_0.05n_rsub_1k $ground_deck $ground_log $ground_cells
    ground_run $folder tt_coupling_0.3_lpa_0.0_rsub_1k [string map {lpa=0.05n lpa=0.0} $ground_deck] \
        [string map {{k_min = 2.93804} {k_min = 37.8768}} $ground_log] $ground_cells
} -body {
    set read [ground::read_runs $folder tt]
    ground_run $folder tt_coupling_0.3_lpa_0.1n_rsub_1k [string map {lpa=0.05n lpa=0.1n} $ground_deck] \
        $ground_log [string map {{pa_stack, extracted by the project} pa_stack} $ground_cells]
    list $read [catch {ground::read_runs $folder tt} message] [file tail $message]
} -cleanup {
    removeDirectory ground_runs
} -result {{{tt, 1.8 V, 25 C} {0.3 {1000 {5e-11 {k_min 2.93804 gain_db 16.8802} 0 {k_min 37.8768 gain_db 16.8802}}}}} 1 {tt_coupling_0.3_lpa_0.1n_rsub_1k simulated pa_stack from its schematic}}

test ground-read-8 {a run left out of the sweep fails with its place} -body {
    set table [dict create]
    foreach coupling {0 0.2 0.3} {
        foreach substrate {100 300 1000} {
            foreach step {0 1 2 3 4 5 6 7 8 9 10} {
                dict set table $coupling $substrate [ground::key [ground::spice_number [expr {$step * 0.05}]n sweep]] \
                    {k_min 2 gain_db 16}
            }
        }
    }
    set whole [catch {ground::check_grid $table tt}]
    dict unset table 0.2 300 1.5e-10
    list $whole [catch {ground::check_grid $table tt} message] $message
} -result {0 1 {no run at tt, coupling 0.2, rsub 300, lpa 0.15n}}

# picking

test ground-pick-1 {known answer: K falls through 1 between 0.2 and 0.25 nH} -body {
    ground::largest_stable {{0 37.9} {1e-10 6.8} {2e-10 1.02} {2.5e-10 0.97} {3e-10 0.6}}
} -result 2e-10

test ground-pick-2 {unequal K in either order gives the same inductance} -body {
    set points {{0 4.0} {5e-11 1.8} {1e-10 1.3} {1.5e-10 0.99} {2e-10 1.1} {2.5e-10 0.8}}
    list [ground::largest_stable $points] [ground::largest_stable [lreverse $points]]
} -result {1e-10 1e-10}

test ground-pick-3 {a K that never exceeds 1, even at exactly 1, gives none} -body {
    list [ground::largest_stable {{0 1.0} {1e-10 0.8} {2e-10 0.5}}] \
        [ground::nanohenry [ground::largest_stable {{2e-10 0.4} {0 0.9}}]]
} -result {{} none}

test ground-pick-4 {a garbled K or a repeated inductance fails} -body {
    list [catch {ground::largest_stable {{0 2.0} {1e-10 nan}}} first] $first \
        [catch {ground::largest_stable {{0 2.0} {0 1.5}}} second] $second
} -result {1 {garbled number 'nan' in K of point '1e-10 nan'} 1 {two points at inductance 0}}

test ground-status-1 {a failed sweep with only missed rows is accepted} -body {
    ground::only_rows_missed [join {
        "package_sparam tt coupling=0.0 lpa=0.5n rsub=100.0: k_min=0.35963, delta_max=0.4, gain_db=18.9"
        "row package_rollett_k, missed on the schematic: 0.359627 (at least 1) at tt"
        "row package_gain, met on the schematic: 18.0473 dB (at least 12) at tt"
        "Not a sign-off. Schematic of det_env; runs in build/ground/tt/spec"} \n]
} -result 1

test ground-status-2 {an ngspice failure, or a failure with no missed row, is refused} -body {
    list [ground::only_rows_missed [join {
        "package_sparam tt coupling=0.0 lpa=0.5n rsub=100.0: ngspice: exit code -11; see run.log"
        "row package_rollett_k, missed on the schematic: 0.359627 (at least 1) at tt"} \n]] \
        [ground::only_rows_missed "row package_gain, met on the schematic: 18.0 dB (at least 12) at tt"] \
        [ground::only_rows_missed ""]
} -result {0 0 0}
