read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design test_ctrl
read_spef $::env(ROUTED_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# every endpoint constrained
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts $problems
    error "the constraints leave paths untimed"
}

# every driver with a load annotated
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [lrange [split [string trim $annotation] \n] 1 end] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { set pin [get_ports -quiet $name] }
    set net [get_nets -quiet -of_objects $pin]
    if {$net in {"" NULL}} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                   [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {[llength $loads]} {
        error "$name drives a load but has no parasitics"
    }
}

report_checks -path_delay min_max -group_path_count 5 -fields {slew cap} -digits 4 > $::env(CORNER_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
