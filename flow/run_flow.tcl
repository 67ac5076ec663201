#!/usr/bin/env tclsh

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set sdc [file join $root flow test_ctrl.sdc]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing or empty: $path"
    }
    return $path
}

proc read_text {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# stock flow, from a clean work folder
file delete -force $work
file mkdir $work

# A calling make's flags and overrides are kept from the flow's own make.
# KLayout and the image writer keep their settings and runtime folders under
# the work folder, so a run reads no user's settings and writes nowhere else.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set env(HOME) [file join $work home]
set env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $env(HOME) $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700

set log [file join $work flow.log]
set started [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) \
                DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$work FLOW_VARIANT=base >& $log}]} {
    puts [join [lrange [split [read_text $log] \n] end-40 end] \n]
    fail "the flow stopped, see $log"
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

set results [file join $work results sky130hd test_ctrl base]
set reports [file join $work reports sky130hd test_ctrl base]
set logs [file join $work logs sky130hd test_ctrl base]
foreach name {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    need [file join $results $name]
}

# route violations: the router's rule errors and antenna nets, from its
# metrics, with the rule errors counted again in its own report
set route [json::json2dict [read_text [file join $logs 5_2_route.json]]]
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
        fail "the router's metrics hold no count $key"
    }
}
set rule_errors [dict get $route detailedroute__route__drc_errors]
set antenna_nets [dict get $route detailedroute__antenna__violating__nets]
set drc_report [file join $reports 5_route_drc.rpt]
if {![file isfile $drc_report]} {
    fail "missing: $drc_report"
}
set channel [open $drc_report]
set listed [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$listed != $rule_errors} {
    fail "the router counts $rule_errors violations, its report lists $listed"
}
set violations [expr {$rule_errors + $antenna_nets}]

# slack, one OpenSTA run for each corner, with the Liberty that the
# flow's final step read
set final_log [read_text [file join $logs 6_report.log]]
foreach corner {slow fast} {
    set files [regexp -all -inline -line "^read_liberty -corner $corner (\\S+)\$" $final_log]
    if {[llength $files] != 2} {
        fail "the flow read no single Liberty for the $corner corner"
    }
    dict set corners $corner [need [lindex $files 1]]
}
set env(ROUTED_NETLIST) [file join $results 6_final.v]
set env(ROUTED_SPEF) [file join $results 6_final.spef]
set env(CONTROLLER_SDC) $sdc
file mkdir [file join $work timing]
dict for {corner liberty} $corners {
    set env(CORNER_LIBERTY) $liberty
    set env(CORNER_REPORT) [file join $work timing $corner.rpt]
    set corner_log [file join $work timing $corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow corner_timing.tcl] >& $corner_log}]} {
        puts [read_text $corner_log]
        fail "timing at the $corner corner failed"
    }
    set text [read_text $corner_log]
    foreach {check side} {setup max hold min} {
        if {![regexp -line "^worst slack $side (-?\[0-9.\]+)\$" $text -> slack($check,$corner)]} {
            fail "no $check slack in $corner_log"
        }
    }
    need $env(CORNER_REPORT)
}

set metrics [json::json2dict [read_text [file join $logs 6_report.json]]]
set cells [expr {[dict get $metrics finish__design__instance__count__stdcell]
                 - [dict get $metrics finish__design__instance__count__class:tap_cell]}]
puts [format "routed controller: %d cells and %d taps, %.0f um2 of cells on %.0f um2, %.1f minutes" \
          $cells [dict get $metrics finish__design__instance__count__class:tap_cell] \
          [dict get $metrics finish__design__instance__area__stdcell] \
          [dict get $metrics finish__design__die__area] $minutes]

foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack($check,$corner)]
    }
}
puts "route_violations = $violations"
