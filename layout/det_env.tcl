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
set stub_pitch 0.8
set track_pitch 0.7
set spine_pitch 0.8
set ring_gap 0.6
set well_gap 3.0
set hvi_gap 2.5
set cap_gap 1.3
set plate_track_pitch 2.0
set plate_track_half 0.8

# generator geometry with topc only: ring beyond the outer strips, ring
# above and below the diffusion, gate pad above the diffusion
array set geometry {
    nfet_01v8      {0.57 0.785 0.475 0.16}
    pfet_01v8      {0.57 0.835 0.475 0.205}
    nfet_g5v0d10v5 {0.67 0.965 0.655 0.16}
    pfet_g5v0d10v5 {0.67 1.015 0.655 0.205}
}

drc off
load det_env -silent

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc place {x y} { box [um $x] [um $y] [um $x] [um $y] }

# terminal on m3, joined to its track later
proc terminal {net x y} {
    global band terminals
    lappend terminals($band) [list $net $x $y]
}

# ring tie from li to m3
proc ring_tie {net xring x y} {
    rect li [expr {min($xring, $x) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($xring, $x) + 0.085}] [expr {$y + 0.085}]
    contact mcon $x $y
    contact via1 $x $y
    contact via2 $x $y
    terminal $net $x $y
}

proc mos_size {type size} {
    global geometry
    lassign $size total length fingers
    lassign $geometry($type) edge above below
    set pitch [expr {$length + 0.29}]
    return [list [expr {$fingers * $pitch + 2 * $edge}] \
                [expr {double($total) / $fingers + $above + $below}]]
}

# transistor from its ring's lower-left corner, stubs left to right in
# the order of terms
proc mos {name type size x y terms} {
    global geometry stub_pitch
    lassign $size total length fingers
    lassign $geometry($type) edge above below gate_pad
    set width [expr {double($total) / $fingers}]
    set pitch [expr {$length + 0.29}]
    lassign [mos_size $type $size] ring_width ring_height
    place $x $y
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $length nf $fingers \
        guard 1 topc 1 botc 0
    set center [expr {$x + $ring_width / 2.0}]
    set bottom [expr {$y + $below}]
    set top [expr {$bottom + $width}]
    set count [expr {[llength $terms] / 2}]
    set index 0
    foreach {term net} $terms {
        set stub [expr {$center + ($index - ($count - 1) / 2.0) * $stub_pitch}]
        incr index
        switch $term {
            S - D {
                set first [expr {$term eq "S" ? 0 : 1}]
                if {$fingers == 1} {
                    set level [expr {($bottom + $top) / 2.0}]
                    # thin 0.15 um gates leave no room for two via1 pads side by side
                    if {$pitch < 0.7} {
                        set level [expr {$term eq "S" ? $bottom + 0.28 : $top - 0.28}]
                    }
                } else {
                    set level [expr {$term eq "S" ? $bottom + 0.4 : $top - 0.4}]
                }
                set low $stub
                set high $stub
                for {set strip $first} {$strip <= $fingers} {incr strip 2} {
                    set xs [expr {$center + ($strip - $fingers / 2.0) * $pitch}]
                    contact via1 $xs $level
                    set low [expr {min($low, $xs)}]
                    set high [expr {max($high, $xs)}]
                }
                rect m2 [expr {$low - 0.14}] [expr {$level - 0.2}] \
                    [expr {$high + 0.14}] [expr {$level + 0.2}]
                contact via2 $stub $level
                terminal $net $stub $level
            }
            G {
                set pad [expr {max($length / 2.0 - 0.02, 0.145)}]
                set left [expr {$center - ($fingers - 1) / 2.0 * $pitch - $pad}]
                set right [expr {$center + ($fingers - 1) / 2.0 * $pitch + $pad}]
                set level [expr {$top + $gate_pad + 0.13}]
                rect m1 [expr {min($left, $stub - 0.18)}] [expr {$top + $gate_pad}] \
                    [expr {max($right, $stub + 0.18)}] [expr {$top + $gate_pad + 0.23}]
                contact via1 $stub $level
                contact via2 $stub $level
                terminal $net $stub $level
            }
            B {
                set xring [expr {max($x, min($x + $ring_width, $stub))}]
                ring_tie $net $xring $stub $y
            }
        }
    }
}

proc res_size {size} {
    lassign $size length segments
    return [list [expr {1.48 + ($segments - 1) * 0.83}] [expr {$length + 5.29}]]
}

# Segments in one ring are joined in series at alternate ends. A term b0 or
# t1 is the bottom or top of a segment, and a trailing + moves its stub one
# pitch right, so that both ends of one segment can reach their tracks.
proc res {name size x y terms} {
    global stub_pitch
    lassign $size length segments
    lassign [res_size $size] ring_width ring_height
    place $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx $segments \
        guard 1
    set center [expr {$x + $ring_width / 2.0}]
    set middle [expr {$y + $ring_height / 2.0}]
    set first [expr {$center - ($segments - 1) * 0.415}]
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set end [expr {$segment % 2 == 0 ? 1 : -1}]
        set level [expr {$middle + $end * ($length / 2.0 + 1.0)}]
        set xs [expr {$first + $segment * 0.83}]
        rect m1 [expr {$xs - 0.125}] [expr {$level - 0.3}] \
            [expr {$xs + 0.955}] [expr {$level + 0.3}]
    }
    foreach {term net} $terms {
        if {$term eq "ring"} {
            ring_tie $net $center $center $y
            continue
        }
        set end [expr {[string index $term 0] eq "t" ? 1 : -1}]
        set xs [expr {$first + [string trim [string range $term 1 end] +] * 0.83}]
        set level [expr {$middle + $end * ($length / 2.0 + 1.0)}]
        contact via1 $xs $level
        set stub $xs
        if {[string index $term end] eq "+"} {
            set stub [expr {$xs + $stub_pitch}]
            rect m2 [expr {$xs - 0.13}] [expr {$level - 0.2}] [expr {$stub + 0.14}] [expr {$level + 0.2}]
        }
        contact via2 $stub $level
        terminal $net $stub $level
    }
}

# Neighbours in a group of one height share their ring where the stubs
# allow. Other rings are joined in li and m1 along the bottom, and the n-well is
# filled over the group. Thick-oxide nfets never share a ring, because their
# n-tip implants would then lie 0.68 um apart (hvntm.2 needs 0.7 um).
proc group {gap items} {
    global cursor band_bottom band_peak block_right geometry stub_pitch ring_gap
    set cursor [expr {$cursor + $gap}]
    set previous ""
    set start $cursor
    set tallest 0
    set well ""
    foreach item $items {
        lassign $item kind name type size terms
        if {$kind eq "mos"} {
            lassign [mos_size $type $size] ring_width ring_height
            if {[string match p* $type]} {
                set well [expr {[string match *g5v0d10v5 $type] ? 0.475 : 0.265}]
            }
        } else {
            lassign [res_size $size] ring_width ring_height
        }
        set count [expr {[llength $terms] / 2}]
        set reach [expr {$count / 2.0 * $stub_pitch}]
        if {$previous ne ""} {
            lassign $previous last_center last_width last_reach last_height
            set last_right [expr {$last_center + $last_width / 2.0}]
            set center [expr {$last_center + max(($last_width + $ring_width) / 2.0, \
                $last_reach + $reach)}]
            set x [expr {$center - $ring_width / 2.0}]
            set shared [expr {$x < $last_right + 0.001 && abs($ring_height - $last_height) < 0.001 \
                && $type ne "nfet_g5v0d10v5"}]
            if {!$shared} {
                set x [expr {max($x, $last_right + $ring_gap)}]
                set center [expr {$x + $ring_width / 2.0}]
                foreach layer {li m1} {
                    rect $layer [expr {$last_right - 0.085}] [expr {$band_bottom - 0.085}] \
                        [expr {$x + 0.085}] [expr {$band_bottom + 0.085}]
                }
            }
        } else {
            set center [expr {$cursor + max($ring_width / 2.0, $reach)}]
            set x [expr {$center - $ring_width / 2.0}]
            set start $x
        }
        if {$kind eq "mos"} {
            mos $name $type $size $x $band_bottom $terms
        } else {
            res $name $size $x $band_bottom $terms
        }
        set tallest [expr {max($tallest, $ring_height)}]
        set band_peak [expr {max($band_peak, $band_bottom + $ring_height)}]
        set right [expr {$x + $ring_width}]
        set previous [list $center $ring_width $reach $ring_height]
        set cursor [expr {max($right, $center + $reach)}]
        set block_right [expr {max($block_right, $cursor)}]
    }
    if {$well ne ""} {
        rect nwell [expr {$start - $well}] [expr {$band_bottom - $well}] \
            [expr {$right + $well}] [expr {$band_bottom + $tallest + $well}]
    }
}

proc begin_band {name bottom} {
    global band band_bottom band_peak cursor device_left terminals
    set band $name
    set band_bottom $bottom
    set band_peak $bottom
    set cursor $device_left
    set terminals($band) {}
}

# one track for each net, returns the band's top
proc tracks {name low top} {
    global terminals track_pitch track_y band_nets
    set nets {}
    foreach item $terminals($name) {
        set net [lindex $item 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set need [expr {[llength $nets] * $track_pitch}]
    set high [expr {max($top, $low + $need + 0.2)}]
    set level [expr {$low + ($high - $low - $need) / 2.0 + $track_pitch / 2.0}]
    foreach net $nets {
        set track_y($name,$net) $level
        set level [expr {$level + $track_pitch}]
    }
    set band_nets($name) $nets
    return $high
}

proc stubs {name} {
    global terminals track_y track_span
    foreach item $terminals($name) {
        lassign $item net x y
        set level $track_y($name,$net)
        set low [expr {min($y, $level) - 0.165}]
        set high [expr {max($low + 0.6, max($y, $level) + 0.165)}]
        rect m3 [expr {$x - 0.21}] $low [expr {$x + 0.21}] $high
        contact via3 $x $level
        lappend track_span($name,$net) $x
    }
}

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
set spine_nets {}
foreach net $spine_order {
    set count 0
    foreach name $bands {
        if {$net in $band_nets($name)} { incr count }
    }
    if {$count > 1} { lappend spine_nets $net }
}
set spine_x $spine_left
foreach net $spine_nets {
    set spine_x [expr {$spine_x + $spine_pitch}]
    set levels {}
    foreach name $bands {
        if {$net in $band_nets($name)} {
            lappend levels $track_y($name,$net)
            lappend track_span($name,$net) $spine_x
            contact via3 $spine_x $track_y($name,$net)
        }
    }
    rect m3 [expr {$spine_x - 0.21}] [expr {[tcl::mathfunc::min {*}$levels] - 0.16}] \
        [expr {$spine_x + 0.21}] [expr {[tcl::mathfunc::max {*}$levels] + 0.16}]
    set spine($net) $spine_x
}
if {$spine_x + 1.5 > $device_left} {
    puts "spines reach $spine_x um, past the devices at $device_left um"
}

# substrate ring, tied to the vss spine
set outer [list 0.2 0.2 [expr {$block_right + 1.0}] [expr {$band_top(K) + 0.8}]]
lassign $outer outer_left outer_bottom outer_right outer_top
ring p [expr {$outer_left + 0.085}] [expr {$outer_bottom + 0.085}] \
    [expr {$outer_right - 0.085}] [expr {$outer_top - 0.085}]
set level [expr {$outer_bottom + 0.085}]
contact mcon $spine(vss) $level
contact via1 $spine(vss) $level
contact via2 $spine(vss) $level
rect m3 [expr {$spine(vss) - 0.21}] [expr {$level - 0.165}] \
    [expr {$spine(vss) + 0.21}] [expr {$track_y(M,vss) + 0.16}]

# tracks and port labels, the plate tracks wide enough for via4
set ports {rf det ref ibias en vdd vss}
foreach name $bands {
    set half [expr {$name eq "M" ? $plate_track_half : 0.17}]
    foreach net $band_nets($name) {
        set span $track_span($name,$net)
        set left [tcl::mathfunc::min {*}$span]
        set right [expr {max($left + 0.5, [tcl::mathfunc::max {*}$span])}]
        set level $track_y($name,$net)
        set reach [expr {$name eq "M" ? 0.8 : 0.17}]
        rect m4 [expr {$left - 0.17}] [expr {$level - $half}] [expr {$right + $reach}] [expr {$level + $half}]
        if {$net in $ports} {
            pin $net m4 $left [expr {$level - $half}] [expr {$left + 0.3}] [expr {$level + $half}]
            set ports [lsearch -all -inline -not $ports $net]
        }
    }
}
if {$ports ne ""} { puts "ports without a track: $ports" }

puts [format "det_env %.2f um by %.2f um" [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}]]
gds write det_env.gds
quit -noprompt
