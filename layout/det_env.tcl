# Devices sit in three bands over a row of MIMs. Each device terminal
# rises on an m3 stub to its net's m4 track over the band, each MIM plate
# rises on m5 to a wide m4 track over the row, and m3 spines on the left
# join a net's tracks.

# transistors: width of one part, length, fingers (um)
set follower {4 1 1}
set sink     {2 4 1}
set clamp    {1 0.5 1}
set inv_p    {2 0.5 1}
set inv_n    {1 0.5 1}
set bias_sw  {10 0.5 2}
set div_sw   {2 0.5 1}

# resistors: segment length, segments
set r_upper  {25 20}
set r_lower  {25 40}
set r_hold   {25 40}
set r_feed   {10 1}
set r_top    {17.5 2}
set r_bottom {27.5 2}

# capacitors: side (um)
set c_unit 10
set c_hold 16

# pitches and gaps
set cap_gap 1.3
set plate_track_pitch 2.0
set plate_track_half 0.8

drc off
load det_env -silent

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here bands.tcl]

# rings joined on metal 1 as well, beside the local interconnect
set ring_join {li m1}

# MIM cell from its lower-left corner. Its bottom plate's m4 strip is
# widened into the gap so that both plates take a via4 and an m5 riser.
proc mim {name side top_net bottom_net} {
    global cursor band_bottom band_peak block_right cap_gap risers
    set x $cursor
    place $x $band_bottom
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set strip_left [expr {$x + $side + 1.36}]
    set strip_right [expr {$x + $side + 3.13}]
    rect m4 $strip_left [expr {$band_bottom + 0.06}] $strip_right [expr {$band_bottom + $side + 0.34}]
    set middle [expr {$band_bottom + $side / 2.0 + 0.2}]
    lappend risers [list $top_net [expr {$x + $side / 2.0 + 0.2}] $middle] \
        [list $bottom_net [expr {($strip_left + $strip_right) / 2.0}] $middle]
    set band_peak [expr {max($band_peak, $band_bottom + $side + 0.4)}]
    set cursor [expr {$x + $side + 1.86 + $cap_gap}]
    set block_right [expr {max($block_right, $strip_right)}]
}

proc riser {x from to} {
    via via4 [expr {$x - 0.6}] [expr {$from - 0.6}] [expr {$x + 0.6}] [expr {$from + 0.6}]
    via via4 [expr {$x - 0.6}] [expr {$to - 0.6}] [expr {$x + 0.6}] [expr {$to + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {min($from, $to) - 0.8}] [expr {$x + 0.8}] [expr {max($from, $to) + 0.8}]
}

# bands from the bottom up
set spine_order {rf tap_mid tap gate_bias bias_top divider_foot vdd ibias vss det ref ref_gate ref_mid}
set spine_left 0.5
set device_left [expr {$spine_left + ([llength $spine_order] + 1) * $spine_pitch + 2.0}]
set band_gap 0.6
set margin 1.5
set block_right 0

# band M: tap divider, replica, holds and gate bias decoupling
# The two hold capacitors sit side by side in one orientation, each with
# the same neighbour kind on its far side.
begin_band M $margin
set risers {}
foreach {name side top bottom} [list \
        C1 $c_unit rf tap_mid  C2 $c_unit tap_mid tap  C3 $c_unit tap vss  C4 $c_unit tap vss \
        C5 $c_hold det vss  C10 $c_hold ref vss \
        C8 $c_unit ref_gate vss  C9 $c_unit ref_gate vss  C6 $c_unit ref_gate ref_mid \
        C7 $c_unit ref_mid vss  C11 $c_unit gate_bias vss] {
    mim $name $side $top $bottom
}
set nets {}
foreach item $risers {
    set net [lindex $item 0]
    if {$net ni $nets} { lappend nets $net }
}
set level [expr {$band_peak + 1.5 + $plate_track_half}]
foreach net $nets {
    set track_y(M,$net) $level
    set level [expr {$level + $plate_track_pitch}]
}
set band_nets(M) $nets
foreach item $risers {
    lassign $item net x y
    riser $x $y $track_y(M,$net)
    lappend track_span(M,$net) $x
}
set band_top(M) [expr {$level - $plate_track_pitch + $plate_track_half + 0.5}]

# band R: divider, replica hold and gate bias resistors
set level [expr {$band_top(M) + $band_gap}]
begin_band R [expr {$level + $margin}]
group 0 [list \
    [list res R1 - $r_upper {b0 rf b19 tap_mid ring vss}] \
    [list res R2 - $r_lower {b0 tap_mid b39 divider_foot}] ]
# The short resistors have a stub at their ring's middle, so their rings
# are tied through the li join to R4's.
group 1.0 [list \
    [list res R4 - $r_hold {b0 ref_mid b39 vss ring vss}] \
    [list res R3 - $r_feed {b0 tap t0+ gate_bias}] \
    [list res R5 - $r_feed {b0 ref_gate t0+ gate_bias}] \
    [list res R6 - $r_top {b0 bias_top b1 gate_bias}] \
    [list res R7 - $r_bottom {b0 gate_bias b1 vss}] ]
set band_top(R) [tracks R $level [expr {$band_peak + $margin}]]
stubs R

# band T: followers in ABBA order, then the sinks about the bias diode,
# each row with a dummy at both ends
set level [expr {$band_top(R) + $band_gap}]
begin_band T [expr {$level + $margin}]
set dummy {S vss G vss D vss B vss}
group 0 [list \
    [list mos MD1 nfet_01v8 $follower $dummy] \
    [list mos M1_1 nfet_01v8 $follower {S det G tap D vdd}] \
    [list mos M3_1 nfet_01v8 $follower {S ref G ref_gate D vdd}] \
    [list mos M3_2 nfet_01v8 $follower {S ref G ref_gate D vdd}] \
    [list mos M1_2 nfet_01v8 $follower {S det G tap D vdd}] \
    [list mos MD2 nfet_01v8 $follower $dummy] ]
group 1.0 [list \
    [list mos MD3 nfet_01v8 $sink $dummy] \
    [list mos M5_1 nfet_01v8 $sink {S vss G ibias D ibias}] \
    [list mos M5_2 nfet_01v8 $sink {S vss G ibias D ibias}] \
    [list mos M2 nfet_01v8 $sink {S vss G ibias D det}] \
    [list mos M4 nfet_01v8 $sink {S vss G ibias D ref}] \
    [list mos M5_3 nfet_01v8 $sink {S vss G ibias D ibias}] \
    [list mos M5_4 nfet_01v8 $sink {S vss G ibias D ibias}] \
    [list mos MD4 nfet_01v8 $sink $dummy] ]
set band_top(T) [tracks T $level [expr {$band_peak + $margin}]]
stubs T

# band K: thick enable inverter and switches
set level [expr {$band_top(T) + $band_gap}]
begin_band K [expr {$level + $margin}]
group 0 [list \
    [list mos M6 nfet_g5v0d10v5 $clamp {S vss G en_b D ibias B vss}] \
    [list mos M8 nfet_g5v0d10v5 $inv_n {S vss G en D en_b}] \
    [list mos M10 nfet_g5v0d10v5 $div_sw {S vss G en D divider_foot}] ]
group $hvi_gap [list \
    [list mos M7 pfet_g5v0d10v5 $inv_p {S vdd G en D en_b B vdd}] \
    [list mos M9 pfet_g5v0d10v5 $bias_sw {S vdd G en_b D bias_top}] ]
set band_top(K) [tracks K $level [expr {$band_peak + $margin}]]
stubs K

# spines
set bands {M R T K}
set spine_x [spines $bands $spine_order]
if {$spine_x + 1.5 > $device_left} {
    puts "spines reach $spine_x um, past the devices at $device_left um"
}

# substrate ring, tied to the vss spine
lassign [substrate_ring [expr {$block_right + 1.0}] [expr {$band_top(K) + 0.8}] M] \
    outer_left outer_bottom outer_right outer_top

# tracks and port labels, the plate tracks wide enough for via4
track_pins $bands {rf det ref ibias en vdd vss} [dict create M [list $plate_track_half 0.8]]

puts [format "det_env %.2f um by %.2f um" [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}]]
gds write det_env.gds
quit -noprompt
