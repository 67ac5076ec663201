# device sizes
set main_w 5
set main_l 0.15
set main_half 50
set casc_w 8
set casc_l 0.5
set rep_nf 2
set sense_half 8
set dummy_nf 2
set rb_w 0.69
set rb_l 2
set share_w 0.35
set share_l 107
set switch_w 1
set switch_l 0.5
set vg1_cap 26
set vg2_cap 29
set shunt_cap 22
set block_cap 29

# floorplan
set centre_x 57.0
set thin_y 7.0
set row_gap 2.0
set column 5.0
set cap_gap 1.3

source [file join [file dirname [file normalize [info script]]] draw.tcl]

load pa_stack
snap internal

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc bbox {cell} {
    load $cell
    select top cell
    set values [box values]
    load pa_stack
    return [lmap v $values {magic::i2u $v}]
}

# stretches of left to right that miss every blocked pair
proc free_spans {left right blocked} {
    set spans {}
    set x $left
    foreach {a b} [lsort -real -stride 2 -index 0 $blocked] {
        if {$a > $x} {
            lappend spans $x $a
        }
        set x [expr {max($x, $b)}]
    }
    if {$x < $right} {
        lappend spans $x $right
    }
    return $spans
}

# device cells
set thin {}
foreach nf [list $main_half $sense_half $rep_nf $dummy_nf] {
    dict set thin $nf [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $main_w l $main_l nf $nf guard 0]
}
set thick {}
foreach nf [list $main_half $sense_half $rep_nf $dummy_nf] {
    dict set thick $nf [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $casc_w l $casc_l nf $nf guard 0 topc 0 botc 1]
}

# finger pitch and the offset of the thick diffusion from its cell origin
set wide [bbox [dict get $thin $main_half]]
set narrow [bbox [dict get $thin $dummy_nf]]
set thin_pitch [expr {(([lindex $wide 2] - [lindex $wide 0]) - ([lindex $narrow 2] - [lindex $narrow 0])) / ($main_half - $dummy_nf)}]
set wide [bbox [dict get $thick $main_half]]
set narrow [bbox [dict get $thick $dummy_nf]]
set thick_pitch [expr {(([lindex $wide 2] - [lindex $wide 0]) - ([lindex $narrow 2] - [lindex $narrow 0])) / ($main_half - $dummy_nf)}]
set thick_lift [expr {[lindex $wide 3] - 0.13 - $casc_w / 2.0}]

proc thin_x {p} { global centre_x thin_pitch; return [expr {$centre_x + $p * $thin_pitch}] }
proc thick_x {q} { global centre_x thick_pitch; return [expr {$centre_x + $q * $thick_pitch}] }

set thin_half [expr {$main_w / 2.0}]
set thick_half [expr {$casc_w / 2.0}]
set thick_y [expr {$thin_y + $thin_half + 0.985 + $row_gap + 0.97 + $thick_half}]

# strip index of each instance centre
set main_end [expr {$main_half + $sense_half + $rep_nf / 2}]
set dummy_at [expr {$main_end + $dummy_nf / 2}]
set main_at [expr {$sense_half + $rep_nf / 2 + $main_half / 2}]
set sense_at [expr {$rep_nf / 2 + $sense_half / 2}]

# thin row with shared sources and dummies at both ends
foreach {name nf p} [list \
        dummy1l $dummy_nf -$dummy_at  m1a $main_half -$main_at  m1sa $sense_half -$sense_at \
        m1r $rep_nf 0  m1sb $sense_half $sense_at  m1b $main_half $main_at  dummy1r $dummy_nf $dummy_at] {
    place [dict get $thin $nf] $name [thin_x $p] $thin_y
}

# thick row, instances one strip pitch apart because their sources differ
set thick_sense_at [expr {$rep_nf / 2 + 1 + $sense_half / 2}]
set thick_main_at [expr {$thick_sense_at + $sense_half / 2 + 1 + $main_half / 2}]
set thick_dummy_at [expr {$thick_main_at + $main_half / 2 + 1 + $dummy_nf / 2}]
foreach {name nf q} [list \
        dummy2l $dummy_nf -$thick_dummy_at  m2a $main_half -$thick_main_at  m2sa $sense_half -$thick_sense_at \
        m2r $rep_nf 0  m2sb $sense_half $thick_sense_at  m2b $main_half $thick_main_at  dummy2r $dummy_nf $thick_dummy_at] {
    place [dict get $thick $nf] $name [thick_x $q] [expr {$thick_y - $thick_lift}]
}

# odd strips of the thin row are sources, even strips drains
set top_lo [expr {$thin_y + 0.3}]
set top_hi [expr {$thin_y + $thin_half - 0.3}]
set bot_lo [expr {$thin_y - $thin_half + 0.3}]
set bot_hi [expr {$thin_y - 0.3}]
for {set p [expr {-$main_end - $dummy_nf}]} {$p <= $main_end + $dummy_nf} {incr p} {
    set dummy [expr {abs($p) > $main_end}]
    if {$p % 2 != 0 || $dummy} {
        strip_via [thin_x $p] $bot_lo $bot_hi
    } else {
        strip_via [thin_x $p] $top_lo $top_hi
    }
}
set m1_left [expr {[thin_x [expr {-$main_end - $dummy_nf}]] - 0.145 - 0.5 - 0.085}]
set m1_right [expr {[thin_x [expr {$main_end + $dummy_nf}]] + 0.145 + 0.5 + 0.085}]
set m1_ring_y [expr {$thin_half + 0.9}]
ring p $m1_left [expr {$thin_y - $m1_ring_y}] $m1_right [expr {$thin_y + $m1_ring_y}]

# thin row sources on a metal 2 bar, joined to both ring sides
set source_lo [expr {$bot_lo - 0.03}]
set source_hi [expr {$bot_hi + 0.03}]
set source_left [expr {$m1_left - 0.2}]
set source_right [expr {$m1_right + 0.2}]
rect m2 $source_left $source_lo $source_right $source_hi
foreach x [list $m1_left $m1_right] {
    via via1 [expr {$x - 0.13}] $bot_lo [expr {$x + 0.13}] $bot_hi
}

# thin row drains
set drain1_lo [expr {$top_lo - 0.03}]
set drain1_hi [expr {$top_hi + 0.03}]
set sense_in [expr {$rep_nf / 2 + 1}]
set sense_out [expr {$rep_nf / 2 + $sense_half - 1}]
set mid_in [expr {$rep_nf / 2 + $sense_half + 1}]
set mid_out [expr {$main_end - 1}]
foreach side {-1 1} {
    set a [thin_x [expr {$side * $mid_in}]]
    set b [thin_x [expr {$side * $mid_out}]]
    rect m2 [expr {min($a, $b) - 0.13}] $drain1_lo [expr {max($a, $b) + 0.13}] $drain1_hi
    set a [thin_x [expr {$side * $sense_in}]]
    set b [thin_x [expr {$side * $sense_out}]]
    rect m2 [expr {min($a, $b) - 0.13}] $drain1_lo [expr {max($a, $b) + 0.13}] $drain1_hi
}
rect m2 [expr {$centre_x - 0.4}] $drain1_lo [expr {$centre_x + 0.4}] $drain1_hi

# the generator contacts short gates at alternate ends, so each gate net has a bar above and below
set bar_top [list [expr {$thin_y + $thin_half + 0.16}] [expr {$thin_y + $thin_half + 0.56}]]
set bar_bot [list [expr {$thin_y - $thin_half - 0.56}] [expr {$thin_y - $thin_half - 0.16}]]
set inner [expr {$rep_nf / 2 + $sense_half}]
foreach {f1 f2 ys} [list \
        [expr {-$main_end + 1.5}] [expr {-$inner - 0.5}] $bar_top \
        [expr {-$inner + 1.5}] [expr {$inner - 0.5}] $bar_top \
        [expr {$inner + 1.5}] [expr {$main_end - 0.5}] $bar_top \
        [expr {-$main_end + 0.5}] [expr {-$inner - 1.5}] $bar_bot \
        [expr {-$inner + 0.5}] [expr {$inner - 1.5}] $bar_bot \
        [expr {$inner + 0.5}] [expr {$main_end - 1.5}] $bar_bot] {
    rect m1 [expr {[thin_x $f1] - 0.145}] [lindex $ys 0] [expr {[thin_x $f2] + 0.145}] [lindex $ys 1]
}

# thin dummy gates tied to their own strips
set tie_top [list [expr {$thin_y + $thin_half - 0.05}] [expr {$thin_y + $thin_half + 0.39}]]
set tie_bot [list [expr {$thin_y - $thin_half - 0.39}] [expr {$thin_y - $thin_half + 0.05}]]
set last $main_end
set outer [expr {$main_end + $dummy_nf}]
foreach {pa pb ys} [list -$outer -$last $tie_top -$outer [expr {-$last - 1}] $tie_bot \
        [expr {$last + 1}] $outer $tie_top $last $outer $tie_bot] {
    rect m1 [expr {[thin_x $pa] - 0.115}] [lindex $ys 0] [expr {[thin_x $pb] + 0.115}] [lindex $ys 1]
}

# gate and vg1 buses below the thin row
# the gate jumpers carry the RF gate current, so they are wide, with rows of cuts
set gate_bus [list 1.9 3.3]
set vg1_bus [list 0.8 1.4]
set jumper_w 1.0
set y_top_stack [expr {$thin_y + $thin_half + 0.36}]
set y_bot_stack [expr {$thin_y - $thin_half - 0.36}]
set gate_jumpers [list [expr {-$main_end + 3}] [expr {-$inner - 3}] [expr {$inner + 3}] [expr {$main_end - 3}]]
set vg1_jumpers [list [expr {-$inner + 2}] [expr {$inner - 2}]]
set half [expr {$jumper_w / 2.0}]
foreach p $gate_jumpers {
    set x [thin_x $p]
    foreach y [list $y_top_stack $y_bot_stack] {
        via via1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
        via via2 [expr {$x - $half + 0.05}] [expr {$y - 0.14}] [expr {$x + $half - 0.05}] [expr {$y + 0.14}]
        rect m2 [expr {$x - $half - 0.1}] [expr {$y - 0.2}] [expr {$x + $half + 0.1}] [expr {$y + 0.2}]
    }
    rect m3 [expr {$x - $half}] [expr {[lindex $gate_bus 0] + 0.05}] [expr {$x + $half}] [expr {$y_top_stack + 0.2}]
    via via2 [expr {$x - $half + 0.1}] [expr {[lindex $gate_bus 0] + 0.15}] [expr {$x + $half - 0.1}] [expr {[lindex $gate_bus 1] - 0.15}]
}
foreach p $vg1_jumpers {
    set x [thin_x $p]
    foreach y [list $y_top_stack $y_bot_stack] {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    rect m3 [expr {$x - 0.2}] [expr {[lindex $vg1_bus 0] + 0.05}] [expr {$x + 0.2}] [expr {$y_top_stack + 0.2}]
    via via2 [expr {$x - 0.14}] [expr {[lindex $vg1_bus 0] + 0.16}] [expr {$x + 0.14}] [expr {[lindex $vg1_bus 1] - 0.16}]
}
set rb_x [expr {$column + 1.5 + ($rb_l + 5.8) / 2.0}]
set rb_y 4.8
set rb_end [expr {$rb_l / 2.0 + 1.0}]
rect m2 [expr {$rb_x + $rb_end - 0.3}] [lindex $gate_bus 0] [expr {[thin_x [lindex $gate_jumpers end]] + $half + 0.2}] [lindex $gate_bus 1]
rect m2 0.5 [lindex $vg1_bus 0] [expr {[thin_x [lindex $vg1_jumpers end]] + 0.3}] [lindex $vg1_bus 1]

# thick row strips, with sources at the instance ends
set up_lo [expr {$thick_y + 0.3}]
set up_hi [expr {$thick_y + $thick_half - 0.3}]
set dn_lo [expr {$thick_y - $thick_half + 0.3}]
set dn_hi [expr {$thick_y - 0.3}]
set groups [list \
    [expr {-$thick_dummy_at - 1}] [expr {-$thick_dummy_at + 1}] vss \
    [expr {-$thick_main_at - $main_half / 2}] [expr {-$thick_main_at + $main_half / 2}] main \
    [expr {-$thick_sense_at - $sense_half / 2}] [expr {-$thick_sense_at + $sense_half / 2}] sense \
    -1 1 rep \
    [expr {$thick_sense_at - $sense_half / 2}] [expr {$thick_sense_at + $sense_half / 2}] sense \
    [expr {$thick_main_at - $main_half / 2}] [expr {$thick_main_at + $main_half / 2}] main \
    [expr {$thick_dummy_at - 1}] [expr {$thick_dummy_at + 1}] vss]
set src2_lo [expr {$dn_lo - 0.03}]
set src2_hi [expr {$dn_hi + 0.03}]
set drn2_lo [expr {$up_lo - 0.03}]
set drn2_hi [expr {$up_hi + 0.03}]
foreach {qa qb kind} $groups {
    if {$kind eq "vss"} { continue }
    for {set q $qa} {$q <= $qb} {incr q} {
        if {($q - $qa) % 2 == 0} {
            strip_via [thick_x $q] $dn_lo $dn_hi
        } else {
            strip_via [thick_x $q] $up_lo $up_hi
        }
    }
    rect m2 [expr {[thick_x $qa] - 0.13}] $src2_lo [expr {[thick_x $qb] + 0.13}] $src2_hi
    if {$kind eq "rep"} {
        rect m2 [expr {$centre_x - 0.5}] $drn2_lo [expr {$centre_x + 0.5}] $drn2_hi
    } else {
        rect m2 [expr {[thick_x [expr {$qa + 1}]] - 0.13}] $drn2_lo [expr {[thick_x [expr {$qb - 1}]] + 0.13}] $drn2_hi
    }
}
set m2_left [expr {[thick_x [expr {-$thick_dummy_at - 1}]] - 0.145 - 0.6 - 0.085}]
set m2_right [expr {[thick_x [expr {$thick_dummy_at + 1}]] + 0.145 + 0.6 + 0.085}]
set m2_ring_lo [expr {$thick_y - $thick_half - 0.885}]
set m2_ring_hi [expr {$thick_y + $thick_half + 0.685}]
ring mvp $m2_left $m2_ring_lo $m2_right $m2_ring_hi

# thick row gate bar
set vg2_bar [list [expr {$thick_y - $thick_half - 0.5}] [expr {$thick_y - $thick_half - 0.16}]]
rect m1 [expr {[thick_x [expr {-$thick_main_at - $main_half / 2 + 0.5}]] - 0.23}] [lindex $vg2_bar 0] \
    [expr {[thick_x [expr {$thick_main_at + $main_half / 2 - 0.5}]] + 0.23}] [lindex $vg2_bar 1]

# the metal 1 bar alone is tens of ohms end to end, so a metal 3 strap runs over it,
# tied down wherever no metal 2 strap crosses
set y_vg2 [expr {$thick_y - $thick_half - 0.33}]
set vg2_ties {5 30 38 46}
rect m3 [expr {$centre_x - [lindex $vg2_ties end] - 0.3}] [expr {$y_vg2 - 0.26}] \
    [expr {$centre_x + [lindex $vg2_ties end] + 0.3}] [expr {$y_vg2 + 0.26}]
foreach x $vg2_ties {
    foreach side {-1 1} {
        set x_tie [expr {$centre_x + $side * $x}]
        via via1 [expr {$x_tie - 0.13}] [expr {$y_vg2 - 0.13}] [expr {$x_tie + 0.13}] [expr {$y_vg2 + 0.13}]
        via via2 [expr {$x_tie - 0.14}] [expr {$y_vg2 - 0.14}] [expr {$x_tie + 0.14}] [expr {$y_vg2 + 0.14}]
    }
}

# thick dummies tied to the ring
foreach side {-1 1} {
    set a [thick_x [expr {$side * ($thick_dummy_at - 1)}]]
    set b [expr {$side < 0 ? $m2_left : $m2_right}]
    rect m1 [expr {min($a, $b) - 0.115}] [expr {$thick_y - $thick_half - 0.39}] [expr {max($a, $b) + 0.115}] [expr {$thick_y - $thick_half + 0.1}]
}

# mid, sense_mid and rep_mid straps between the rows
set strap_lo [expr {$thin_y + 0.3}]
set strap_hi [expr {$src2_lo + 1.0}]
set mid_a [expr {[thick_x [expr {$thick_main_at - $main_half / 2}]] - 0.13 + 0.15}]
set mid_b [expr {[thin_x [lindex $gate_jumpers end]] - $half - 0.7}]
set sense_a [expr {[thick_x [expr {$thick_sense_at - $sense_half / 2}]] - 0.13}]
set sense_b [expr {[thin_x [lindex $vg1_jumpers end]] - 0.25 - 0.16}]
foreach side {-1 1} {
    set a [expr {$centre_x + $side * ($mid_a - $centre_x)}]
    set b [expr {$centre_x + $side * ($mid_b - $centre_x)}]
    rect m2 [expr {min($a, $b)}] $strap_lo [expr {max($a, $b)}] $strap_hi
    set a [expr {$centre_x + $side * ($sense_a - $centre_x)}]
    set b [expr {$centre_x + $side * ($sense_b - $centre_x)}]
    rect m2 [expr {min($a, $b)}] $strap_lo [expr {max($a, $b)}] $strap_hi
}
rect m2 [expr {$centre_x - 0.4}] $strap_lo [expr {$centre_x + 0.4}] $strap_hi

# cross links for the split halves of mid and sense_mid
set sense_link [list [expr {$thin_y + $thin_half + 0.95}] [expr {$thin_y + $thin_half + 1.45}]]
set mid_link [list [expr {$thin_y + $thin_half + 1.8}] [expr {$thin_y + $thin_half + 2.8}]]
rect m3 [expr {2 * $centre_x - $sense_b}] [lindex $sense_link 0] $sense_b [lindex $sense_link 1]
rect m3 [expr {2 * $centre_x - $mid_b}] [lindex $mid_link 0] $mid_b [lindex $mid_link 1]
foreach side {-1 1} {
    set a [expr {$centre_x + $side * ($sense_a - $centre_x + 0.1)}]
    set b [expr {$centre_x + $side * ($sense_b - $centre_x - 0.1)}]
    via via2 [expr {min($a, $b)}] [expr {[lindex $sense_link 0] + 0.05}] [expr {max($a, $b)}] [expr {[lindex $sense_link 1] - 0.05}] 0.05
    set a [expr {$centre_x + $side * ($mid_a - $centre_x + 0.1)}]
    set b [expr {$centre_x + $side * ($mid_b - $centre_x - 0.1)}]
    via via2 [expr {min($a, $b)}] [expr {[lindex $mid_link 0] + 0.05}] [expr {max($a, $b)}] [expr {[lindex $mid_link 1] - 0.05}] 0.05
}

# drain plates on metals 2 to 4, sense link and rep_top riser
set share2_y [expr {max($m2_ring_hi + 1.96, 0.5 + $shunt_cap + 1.6)}]
set share1_y [expr {$share2_y + 1.48}]
set y_band_lo [expr {$share2_y - 0.8}]
set y_band_hi [expr {$share1_y + 1.92}]
set y_row1 [expr {$y_band_hi + 0.5}]
foreach side {-1 1} {
    set a [thick_x [expr {$side * ($thick_main_at - $main_half / 2 + 1)}]]
    set b [thick_x [expr {$side * ($thick_main_at + $main_half / 2 - 1)}]]
    set xa [expr {min($a, $b) - 0.13}]
    set xb [expr {max($a, $b) + 0.13}]
    rect m3 $xa $drn2_lo $xb $drn2_hi
    via via2 [expr {$xa + 0.05}] [expr {$drn2_lo + 0.05}] [expr {$xb - 0.05}] [expr {$drn2_hi - 0.05}] 0.05
    via via3 [expr {$xa + 0.07}] [expr {$drn2_lo + 0.07}] [expr {$xb - 0.07}] [expr {$drn2_hi - 0.07}] 0.07
    rect m4 $xa $drn2_lo $xb $y_band_hi
}
set y_drain_join [expr {$thick_y + $thick_half + 0.2}]
rect m4 [expr {$centre_x - 12}] $y_drain_join [expr {$centre_x + 12}] $y_band_hi
set sense_link2 [list [expr {$thick_y + 0.3}] [expr {$thick_y + 1.3}]]
set a [expr {[thick_x [expr {$thick_sense_at + $sense_half / 2 - 1}]] + 0.13}]
rect m3 [expr {2 * $centre_x - $a}] [lindex $sense_link2 0] $a [lindex $sense_link2 1]
foreach side {-1 1} {
    set b [thick_x [expr {$side * ($thick_sense_at - $sense_half / 2 + 1)}]]
    set c [expr {$centre_x + $side * ($a - $centre_x)}]
    via via2 [expr {min($b, $c) + 0.05}] [expr {[lindex $sense_link2 0] + 0.05}] [expr {max($b, $c) - 0.05}] [expr {[lindex $sense_link2 1] - 0.05}] 0.05
}
set x_sense [thick_x -$thick_sense_at]
via via3 [expr {$x_sense - 0.16}] [expr {[lindex $sense_link2 0] + 0.1}] [expr {$x_sense + 0.16}] [expr {[lindex $sense_link2 1] - 0.1}]
rect m4 [expr {$x_sense - 0.3}] 0 [expr {$x_sense + 0.3}] [lindex $sense_link2 1]
via via2 [expr {$centre_x - 0.14}] [expr {$thick_y + 2.6}] [expr {$centre_x + 0.14}] [expr {$thick_y + 3.4}]
via via3 [expr {$centre_x - 0.16}] [expr {$thick_y + 2.6}] [expr {$centre_x + 0.16}] [expr {$thick_y + 3.4}]
rect m4 [expr {$centre_x - 0.3}] 0 [expr {$centre_x + 0.3}] [expr {$thick_y + 3.5}]

# vg2 feed to the side column
set x_vg2 [expr {$centre_x - 40}]
via via1 [expr {$x_vg2 - 0.13}] [expr {$y_vg2 - 0.13}] [expr {$x_vg2 + 0.13}] [expr {$y_vg2 + 0.13}]
stack m2 m4 [expr {$x_vg2 - 0.16}] [expr {$y_vg2 - 0.16}] [expr {$x_vg2 + 0.16}] [expr {$y_vg2 + 0.16}]
rect m3 [expr {$x_vg2 - 0.26}] [expr {$y_vg2 - 0.26}] [expr {$x_vg2 + 0.26}] [expr {$y_vg2 + 0.26}]
rect m4 2.3 [expr {$y_vg2 - 0.27}] [expr {$x_vg2 + 0.25}] [expr {$y_vg2 + 0.27}]

# bias resistor
set rb [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w $rb_w l $rb_l guard 1 \
    viagb 60 viagt 60 viagl 90 viagr 90]
place $rb rb $rb_x $rb_y 90
foreach {side bus} [list -1 $vg1_bus 1 $gate_bus] {
    set x [expr {$rb_x + $side * $rb_end}]
    via via1 [expr {$x - 0.13}] [expr {$rb_y - 0.13}] [expr {$x + 0.13}] [expr {$rb_y + 0.13}]
    rect m2 [expr {$x - 0.3}] [lindex $bus 0] [expr {$x + 0.3}] [expr {$rb_y + 0.2}]
}

# vss ties from both rings to the column
set y_tie [expr {$thin_y - 1.3}]
rect m2 0.5 [expr {$y_tie - 0.5}] $m1_left [expr {$y_tie + 0.5}]
via via1 [expr {$m2_left - 0.13}] [expr {$thick_y - 0.5}] [expr {$m2_left + 0.13}] [expr {$thick_y + 0.5}]
rect m2 0.5 [expr {$thick_y - 0.6}] [expr {$m2_left + 0.2}] [expr {$thick_y + 0.6}]

# share switch at the foot of rshare2, in its own ring beside the side column
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $switch_w l $switch_l nf 1 guard 0 topc 0 botc 1]
set switch_left 4.6
set switch_source [expr {$switch_left + 0.83}]
set switch_drain [expr {$switch_source + $thick_pitch}]
set switch_right [expr {$switch_drain + 0.83}]
set switch_x [expr {($switch_source + $switch_drain) / 2.0}]
set switch_y [expr {$share2_y + 0.4}]
set switch_half [expr {$switch_w / 2.0}]
set switch_lift [expr {[lindex [bbox $switch] 3] - 0.13 - $switch_half}]
place $switch mshare $switch_x [expr {$switch_y - $switch_lift}]
set switch_lo [expr {$switch_y - $switch_half + 0.3}]
set switch_hi [expr {$switch_y + $switch_half - 0.3}]
foreach x [list $switch_source $switch_drain] {
    strip_via $x $switch_lo $switch_hi
}
ring mvp $switch_left [expr {$switch_y - $switch_half - 0.885}] $switch_right [expr {$switch_y + $switch_half + 0.685}]

# switch source and ring to the vss column
rect m2 3.0 [expr {$switch_lo - 0.03}] [expr {$switch_source + 0.13}] [expr {$switch_hi + 0.03}]
via via1 [expr {$switch_left - 0.13}] [expr {$switch_y - 0.13}] [expr {$switch_left + 0.13}] [expr {$switch_y + 0.13}]

# switch gate down to the vg2 column on metal 4
set y_switch_gate [expr {$switch_y - $switch_half - 0.33}]
rect m1 [expr {$switch_x - 0.23}] [expr {$switch_y - $switch_half - 0.5}] [expr {$switch_x + 0.23}] [expr {$switch_y - $switch_half - 0.16}]
via via1 [expr {$switch_x - 0.13}] [expr {$y_switch_gate - 0.13}] [expr {$switch_x + 0.13}] [expr {$y_switch_gate + 0.13}]
stack m2 m4 [expr {$switch_x - 0.16}] [expr {$y_switch_gate - 0.16}] [expr {$switch_x + 0.16}] [expr {$y_switch_gate + 0.16}]
rect m3 [expr {$switch_x - 0.26}] [expr {$y_switch_gate - 0.26}] [expr {$switch_x + 0.26}] [expr {$y_switch_gate + 0.26}]
rect m4 2.3 [expr {$y_switch_gate - 0.27}] [expr {$switch_x + 0.25}] [expr {$y_switch_gate + 0.27}]

# sharing resistors above the thick row, rings shared
set share [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $share_w l $share_l guard 1 \
    viagb 60 viagt 60 viagl 90 viagr 90]
set share_x [expr {$switch_right + 2.2 + 56.145}]
place $share rshare2 $share_x $share2_y 90
place $share rshare1 $share_x $share1_y 90
set share_end [expr {$share_l / 2.0 + 1.05}]
set share_left [expr {$share_x - $share_end}]
set share_right [expr {$share_x + $share_end}]
via via1 [expr {$share_left - 0.13}] [expr {$share1_y - 0.13}] [expr {$share_left + 0.13}] [expr {$share1_y + 0.13}]
stack m2 m4 [expr {$share_left - 0.16}] [expr {$share1_y - 0.16}] [expr {$share_left + 0.16}] [expr {$share1_y + 0.16}]
rect m3 [expr {$share_left - 0.26}] [expr {$share1_y - 0.26}] [expr {$share_left + 0.26}] [expr {$share1_y + 0.26}]
via via1 [expr {$share_left - 0.13}] [expr {$share2_y - 0.13}] [expr {$share_left + 0.13}] [expr {$share2_y + 0.13}]
rect m2 [expr {$share_left - 0.2}] [expr {$share2_y - 0.3}] [expr {$share_left + 0.2}] [expr {$switch_hi + 0.03}]
rect m2 [expr {$switch_drain - 0.13}] [expr {$switch_lo - 0.03}] [expr {$share_left + 0.2}] [expr {$switch_hi + 0.03}]

# the shared ring side runs between the two right ends, so they are joined on metal 2
foreach y [list $share2_y $share1_y] {
    via via1 [expr {$share_right - 0.13}] [expr {$y - 0.13}] [expr {$share_right + 0.13}] [expr {$y + 0.13}]
}
rect m2 [expr {$share_right - 0.2}] [expr {$share2_y - 0.2}] [expr {$share_right + 0.2}] [expr {$share1_y + 0.2}]

# the share rings reach vss through the switch ring, since rshare2's foot is no longer vss
set y_share_ring [expr {$share2_y - 0.74}]
rect m1 $switch_right [expr {$y_share_ring - 0.115}] [expr {$share_x - 56.145}] [expr {$y_share_ring + 0.115}]

# MIM grid of five columns and three rows, shunt pair beside the array
set caps {}
foreach s [list $vg1_cap $vg2_cap $shunt_cap $block_cap] {
    dict set caps $s [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s l $s]
}
set pitch_x [expr {$block_cap + 1.86 + $cap_gap}]
set pitch_y [expr {$block_cap + 0.4 + $cap_gap}]
proc col_x {c} { global column block_cap pitch_x; return [expr {$column + ($block_cap + 1.86) / 2.0 + ($c - 1) * $pitch_x}] }
set row_y [list 0 [expr {$y_row1 + ($block_cap + 0.4) / 2.0}]]
lappend row_y [expr {[lindex $row_y 1] + $pitch_y}]
lappend row_y [expr {[lindex $row_y 2] + $pitch_y + 1.5}]
set layout [list \
    1 1 $block_cap cblock1 1 2 $block_cap cblock2 1 3 $block_cap cblock3 1 4 $block_cap cblock4 1 5 $block_cap cblock5 \
    2 1 $vg2_cap cvg2_1 2 2 $vg2_cap cvg2_2 2 3 $vg2_cap cvg2_3 2 4 $vg2_cap cvg2_4 2 5 $block_cap cblock6 \
    3 1 $vg1_cap cvg1_1 3 2 $vg1_cap cvg1_2 3 3 $vg1_cap cvg1_3 3 4 $vg2_cap cvg2_5 3 5 $vg2_cap cvg2_6]
foreach {r c s name} $layout {
    place [dict get $caps $s] $name [col_x $c] [lindex $row_y $r]
}

# side column with vg1 and vg2 on metal 4 and vss on metal 2
set y_cap_top [expr {[lindex $row_y 3] + $block_cap / 2.0 + 3.9}]
rect m4 0.5 [lindex $vg1_bus 0] 1.7 $y_cap_top
rect m2 0.5 2.0 3.5 [expr {$y_cap_top - 4}]
via via2 0.7 [expr {[lindex $vg1_bus 0] + 0.1}] 1.5 [expr {[lindex $vg1_bus 1] - 0.1}]
via via3 0.7 [expr {[lindex $vg1_bus 0] + 0.1}] 1.5 [expr {[lindex $vg1_bus 1] - 0.1}]

# top plate of a MIM cell, whose centre sits 0.73 um left of the cell centre
proc plate {c r s} {
    global row_y
    set x [expr {[col_x $c] - 0.73}]
    set y [lindex $row_y $r]
    return [list $x $y [expr {$s / 2.0}]]
}

# drain band and stubs into the row 1 top plates
rect m4 $share_left $y_band_lo [expr {[col_x 5] + 3}] $y_band_hi
foreach c {1 2 3 4 5} {
    lassign [plate $c 1 $block_cap] x y h
    rect m4 [expr {$x - 3}] [expr {$y_band_hi - 0.5}] [expr {$x + 3}] [expr {$y - $h + 1}]
}
lassign [plate 5 1 $block_cap] x y h
lassign [plate 5 2 $block_cap] upper_x upper_y upper_h
rect m4 [expr {$x - 3}] [expr {$y + $h - 1}] [expr {$x + 3}] [expr {$upper_y - $upper_h + 1}]

# bottom plates are joined on metal 2 through via2 in the strip beside each top plate,
# because metal 3 bridges between plates break the MIM spacing rules (capm.11, capm.2b)
proc bottom_tap {x y s {lo {}} {hi {}}} {
    if {$lo eq {}} { set lo [expr {$y - $s / 2.0 + 1}] }
    if {$hi eq {}} { set hi [expr {$y + $s / 2.0 - 1}] }
    set a [expr {$x + $s / 2.0 - 0.5}]
    via via2 $a $lo [expr {$a + 0.7}] $hi
    return [expr {$a + 0.35}]
}

# DC-block bottom plates to rfout on metal 5 through via4 on each plate's own metal 4
# contact strip, which is widened into the gap to 0.4 um from the next top plate
proc plate_strip {x y s} {
    set a [expr {$x + $s / 2.0 + 0.43}]
    set b [expr {$a + 1.77}]
    set h [expr {$s / 2.0 + 0.14}]
    rect m4 $a [expr {$y - $h}] $b [expr {$y + $h}]
    via via4 [expr {$a + 0.12}] [expr {$y - $h + 0.24}] [expr {$b - 0.12}] [expr {$y + $h - 0.24}]
    return $b
}
foreach {r c} {1 1 1 2 1 3 1 4 1 5 2 5} {
    set x_out [plate_strip [col_x $c] [lindex $row_y $r] $block_cap]
}
set cell_half [expr {($block_cap + 1.86) / 2.0}]
set row_half [expr {($block_cap + 0.4) / 2.0}]
set out_lo [expr {[lindex $row_y 1] - $row_half}]
set out_hi [expr {[lindex $row_y 2] + $row_half}]
rect m5 [expr {[col_x 1] - $cell_half}] $out_lo $x_out [expr {[lindex $row_y 1] + $row_half}]
foreach {r cols} {2 {1 2 3 4} 3 {1 2 3 4 5}} {
    foreach c $cols {
        set s [expr {$r == 3 && $c <= 3 ? $vg1_cap : $vg2_cap}]
        set x_end [bottom_tap [col_x $c] [lindex $row_y $r] $s]
    }
    set y [lindex $row_y $r]
    rect m2 0.5 [expr {$y - 0.5}] [expr {$x_end + 0.35}] [expr {$y + 0.5}]
}

# vg2 band between rows 2 and 3, vg1 band above row 3
set y_vg2_band [expr {([lindex $row_y 2] + [lindex $row_y 3]) / 2.0}]
rect m4 2.3 [expr {$y_vg2 - 0.27}] 3.5 $y_vg2_band
rect m4 2.3 [expr {$y_vg2_band - 0.75}] [expr {[col_x 5] + 3}] [expr {$y_vg2_band + 0.75}]
foreach {r c s} [list 2 1 $vg2_cap 2 2 $vg2_cap 2 3 $vg2_cap 2 4 $vg2_cap 3 4 $vg2_cap 3 5 $vg2_cap] {
    lassign [plate $c $r $s] x y h
    if {$r == 2} {
        rect m4 [expr {$x - 3}] [expr {$y + $h - 1}] [expr {$x + 3}] $y_vg2_band
    } else {
        rect m4 [expr {$x - 3}] $y_vg2_band [expr {$x + 3}] [expr {$y - $h + 1}]
    }
}
set y_vg1_band [expr {$y_cap_top - 1.0}]
rect m4 0.5 [expr {$y_vg1_band - 0.75}] [expr {[col_x 3] + 3}] [expr {$y_vg1_band + 0.75}]
foreach c {1 2 3} {
    lassign [plate $c 3 $vg1_cap] x y h
    rect m4 [expr {$x - 3}] [expr {$y + $h - 1}] [expr {$x + 3}] $y_vg1_band
}

# shunt pair, the first with its top plate on the drain band
set shunt_y [expr {0.5 + ($shunt_cap + 0.4) / 2.0}]
set shunt1_x [expr {$m2_right + 1.5 + ($shunt_cap + 1.86) / 2.0}]
set shunt2_x [expr {$shunt1_x + $shunt_cap + 1.86 + $cap_gap}]
place [dict get $caps $shunt_cap] cshunt1 $shunt1_x $shunt_y
place [dict get $caps $shunt_cap] cshunt2 $shunt2_x $shunt_y
set h [expr {$shunt_cap / 2.0}]
rect m4 [expr {$shunt1_x - 3.73}] [expr {$shunt_y + $h - 1}] [expr {$shunt1_x + 2.27}] [expr {$y_band_lo + 0.5}]
rect m4 [expr {$shunt1_x + $h + 0.43}] [expr {$shunt_y - 3}] [expr {$shunt2_x - $h}] [expr {$shunt_y + 3}]
set x_mid [bottom_tap $shunt1_x $shunt_y $shunt_cap [expr {$thick_y + 1.0}] [expr {$shunt_y + $h - 1}]]
rect m2 [expr {$share_right - 0.2}] [expr {$share2_y - 0.3}] [expr {$x_mid + 0.35}] [expr {$share2_y + 0.3}]
rect m2 [expr {$x_mid - 0.35}] [expr {$thick_y + 1.0}] [expr {$x_mid + 0.35}] [expr {$share2_y + 0.3}]

# vss under the first shunt plate to the second shunt bottom plate
set y_under [expr {$thick_y - 0.5}]
via via1 [expr {$m2_right - 0.13}] [expr {$y_under - 0.4}] [expr {$m2_right + 0.13}] [expr {$y_under + 0.4}]
rect m2 [expr {$m2_right - 0.2}] [expr {$y_under - 0.5}] [expr {$shunt2_x + $shunt_cap / 2.0 + 0.2}] [expr {$y_under + 0.5}]
bottom_tap $shunt2_x $shunt_y $shunt_cap [expr {$y_under - 0.4}] [expr {$y_under + 0.4}]

# cshunt2 returns on metal 5 along the bottom edge to the source plane
set x_shunt_strip [plate_strip $shunt2_x $shunt_y $shunt_cap]
set y_foot 5.0
rect m5 [expr {$x_shunt_strip - 2.0}] 0 $x_shunt_strip [expr {$shunt_y + $h}]

# source return over the thin row: metal 3 clear of the gate and vg1 jumpers,
# metal 4 clear of the rep_top and sense risers, metal 5 over all
set m3_blocked {}
foreach p $gate_jumpers {
    lappend m3_blocked [expr {[thin_x $p] - $half - 0.31}] [expr {[thin_x $p] + $half + 0.31}]
}
foreach p $vg1_jumpers {
    lappend m3_blocked [expr {[thin_x $p] - 0.5}] [expr {[thin_x $p] + 0.5}]
}
set m4_blocked {}
foreach x [list $x_sense $centre_x] {
    lappend m4_blocked [expr {$x - 0.6}] [expr {$x + 0.6}]
}
set m3_spans [free_spans $source_left $source_right $m3_blocked]
set m4_spans [free_spans $source_left $source_right $m4_blocked]
set up_spans [free_spans $source_left $source_right [concat $m3_blocked $m4_blocked]]
foreach {a b} $m3_spans {
    via via2 [expr {$a + 0.06}] [expr {$source_lo + 0.06}] [expr {$b - 0.06}] [expr {$source_hi - 0.06}]
}
foreach {a b} $up_spans {
    if {$b - $a < 0.5} { continue }
    via via3 [expr {$a + 0.06}] [expr {$source_lo + 0.06}] [expr {$b - 0.06}] [expr {$source_hi - 0.06}]
}
foreach {a b} $m4_spans {
    via via4 [expr {$a + 0.12}] [expr {$source_lo + 0.12}] [expr {$b - 0.12}] [expr {$source_hi - 0.12}]
}

# source plane down to the bottom edge, open below the rep_top, sense and gate pins
set notch_left [expr {$x_sense - 0.3 - 1.6}]
set notch_right [expr {$centre_x + 1 + 1.6}]
set y_notch 3.0
rect m5 $source_left $y_notch $source_right [expr {$source_hi + 0.12}]
rect m5 $source_left 0 $notch_left $y_notch
rect m5 $notch_right 0 $x_shunt_strip $y_foot

# resistor rings closed in metal 1 over the generator's contact rows, which stop
# short of the corners because full rows there break the mcon spacing
foreach {x y half_x half_y} [list $rb_x $rb_y [expr {$rb_l / 2.0 + 2.645}] 0.91 $share_x $share2_y 56.145 0.74 $share_x $share1_y 56.145 0.74] {
    set left [expr {$x - $half_x}]
    set right [expr {$x + $half_x}]
    set bottom [expr {$y - $half_y}]
    set top [expr {$y + $half_y}]
    foreach y_side [list $bottom $top] {
        rect m1 [expr {$left - 0.115}] [expr {$y_side - 0.115}] [expr {$right + 0.115}] [expr {$y_side + 0.115}]
    }
    foreach x_side [list $left $right] {
        rect m1 [expr {$x_side - 0.115}] [expr {$bottom - 0.115}] [expr {$x_side + 0.115}] [expr {$top + 0.115}]
    }
}

# bias resistor ring to vss
set y_rb_ring [expr {$rb_y + 1.01}]
via via1 [expr {$rb_x - 0.13}] [expr {$y_rb_ring - 0.13}] [expr {$rb_x + 0.13}] [expr {$y_rb_ring + 0.13}]

# ports
pin gate m2 [expr {$centre_x - 1}] [lindex $gate_bus 0] [expr {$centre_x + 1}] [lindex $gate_bus 1]
pin vg1 m2 0.5 [lindex $vg1_bus 0] 2.5 [lindex $vg1_bus 1]
pin vg2 m4 2.3 [expr {$y_vg2 - 0.27}] 3.5 [expr {$y_vg2 + 0.27}]
pin drain m4 [expr {$centre_x - 3}] $y_band_lo [expr {$centre_x + 3}] $y_band_hi
pin rfout m5 [expr {[col_x 5] - $cell_half}] $out_lo $x_out $out_hi
pin rep_top m4 [expr {$centre_x - 0.3}] 0 [expr {$centre_x + 0.3}] 0.6
pin sense m4 [expr {$x_sense - 0.3}] 0 [expr {$x_sense + 0.3}] 0.6
pin vss m5 $notch_right 0 $source_right $y_foot

select top cell
gds write pa_stack.gds
quit -noprompt
