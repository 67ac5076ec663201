package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. pex merge.tcl]

test merge-1 {fingers of either orientation merge, each net keeping its own diffusion} -body {
    merge::netlist [join {
        ".subckt cell d g vss"
        "X0 mid g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15"
        "X1 vss g mid vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=2 w=5 l=0.15"
        "C0 mid vss 1e-15"
        ".ends cell"} \n]
} -result [join {
    ".subckt cell d g vss"
    "X0 mid g vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=6 as=5 ps=14 w=10 l=0.15 nf=2"
    "C0 mid vss 1e-15"
    ".ends cell"} \n]

test merge-2 {fingers of unequal width or on other nets stay apart} -body {
    set lines [split [merge::netlist [join {
        "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15"
        "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15"
        "X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15"} \n]] \n]
    llength $lines
} -result 3

test merge-3 {a dummy splits its diffusion between its two ends} -body {
    merge::netlist [join {
        "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15"
        "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15"} \n]
} -result "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=2 ps=8 w=10 l=0.15 nf=2"

test merge-4 {a multiplier that a merge cannot carry fails} -body {
    merge::netlist "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15 m=2"
} -returnCodes error -result {transistor X0 has parameter m, which a merge cannot carry}

test merge-5 {a garbled width fails} -body {
    merge::netlist "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5,0 l=0.15"
} -returnCodes error -match glob -result {garbled number '5,0'*}
