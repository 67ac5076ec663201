# Sourced after draw.tcl, once the cell script has set its sizes and loaded
# its cell. A script may change the pitches and gaps below after sourcing.

# pitches and gaps
set stub_pitch 0.8
set track_pitch 0.7
set spine_pitch 0.8
set ring_gap 0.6
set ring_join {li}

# Rings in different thick-oxide n-wells stand 3 um apart, which leaves the
# 2 um of nwell.8 between wells that overlap their rings by 0.475 um.
set well_gap 3.0
set hvi_gap 2.5

# generator geometry with topc only: ring beyond the outer strips, ring
# above and below the diffusion, gate pad above the diffusion
array set geometry {
    nfet_01v8      {0.57 0.785 0.475 0.16}
    pfet_01v8      {0.57 0.835 0.475 0.205}
    nfet_g5v0d10v5 {0.67 0.965 0.655 0.16}
    pfet_g5v0d10v5 {0.67 1.015 0.655 0.205}
}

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
# allow. Other rings are joined along the bottom on the layers of ring_join, and the n-well is
# filled over the group. Thick-oxide nfets never share a ring, because their
# n-tip implants would then lie 0.68 um apart (hvntm.2 needs 0.7 um).
proc group {gap items} {
    global cursor band_bottom band_peak block_right geometry stub_pitch ring_gap ring_join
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
                foreach layer $ring_join {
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

# An m3 spine on the left for every net with tracks in more than one band,
# taken in the order of nets. Returns the spines' right edge.
proc spines {bands nets} {
    global band_nets spine_left spine_pitch track_y track_span spine
    set spine_x $spine_left
    foreach net $nets {
        set levels {}
        foreach name $bands {
            if {$net in $band_nets($name)} {
                lappend levels $track_y($name,$net)
            }
        }
        if {[llength $levels] < 2 || [info exists spine($net)]} {
            continue
        }
        set spine_x [expr {$spine_x + $spine_pitch}]
        foreach name $bands {
            if {$net in $band_nets($name)} {
                lappend track_span($name,$net) $spine_x
                contact via3 $spine_x $track_y($name,$net)
            }
        }
        rect m3 [expr {$spine_x - 0.21}] [expr {[tcl::mathfunc::min {*}$levels] - 0.16}] \
            [expr {$spine_x + 0.21}] [expr {[tcl::mathfunc::max {*}$levels] + 0.16}]
        set spine($net) $spine_x
    }
    return $spine_x
}

# every net of the bands, band by band
proc band_order {bands} {
    global band_nets
    set nets {}
    foreach name $bands {
        foreach net $band_nets($name) {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Substrate ring round the block, tied to the vss spine up to the vss track
# of the lowest band. Returns the ring's outer box.
proc substrate_ring {right top lowest} {
    global spine track_y
    set outer [list 0.2 0.2 $right $top]
    lassign $outer outer_left outer_bottom outer_right outer_top
    ring p [expr {$outer_left + 0.085}] [expr {$outer_bottom + 0.085}] \
        [expr {$outer_right - 0.085}] [expr {$outer_top - 0.085}]
    set level [expr {$outer_bottom + 0.085}]
    contact mcon $spine(vss) $level
    contact via1 $spine(vss) $level
    contact via2 $spine(vss) $level
    rect m3 [expr {$spine(vss) - 0.21}] [expr {$level - 0.165}] \
        [expr {$spine(vss) + 0.21}] [expr {$track_y($lowest,vss) + 0.16}]
    return $outer
}

# m4 tracks over their spans, with a port label at the left end of the
# first track of each port. A band in wide gives its tracks' half width
# and right reach.
proc track_pins {bands ports {wide {}}} {
    global band_nets track_span track_y
    foreach name $bands {
        lassign [expr {[dict exists $wide $name] ? [dict get $wide $name] : {0.17 0.17}}] half reach
        foreach net $band_nets($name) {
            set span $track_span($name,$net)
            set left [tcl::mathfunc::min {*}$span]
            set right [expr {max($left + 0.5, [tcl::mathfunc::max {*}$span])}]
            set level $track_y($name,$net)
            rect m4 [expr {$left - 0.17}] [expr {$level - $half}] [expr {$right + $reach}] [expr {$level + $half}]
            if {$net in $ports} {
                pin $net m4 $left [expr {$level - $half}] [expr {$left + 0.3}] [expr {$level + $half}]
                set ports [lsearch -all -inline -not $ports $net]
            }
        }
    }
    if {$ports ne ""} { puts "ports without a track: $ports" }
}
