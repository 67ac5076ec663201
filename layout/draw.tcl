# Drawing primitives of the layout scripts. Coordinates are in um, snapped
# to the 5 nm grid, and boxes are given as two opposite corners. Boxes are
# always passed to Magic in um, because the generators can rescale its
# internal units during a run.

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# layers below and above each cut
proc cut_layers {cut} {
    return [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut]
}

# Cut area with both metals grown by margin on every side. Metal 5 must
# overlap via4 by 0.12 um, the lower cuts need 0.06 um.
proc via {cut x1 y1 x2 y2 {margin {}}} {
    if {$margin eq {}} {
        set margin [expr {$cut eq "via4" ? 0.12 : 0.06}]
    }
    foreach layer [cut_layers $cut] {
        rect $layer [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# one via area on every level from the bottom layer to the top one
proc stack {bottom top x1 y1 x2 y2 {margin {}}} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    for {set level [lsearch $layers $bottom]} {$level < [lsearch $layers $top]} {incr level} {
        via [lindex $cuts $level] $x1 $y1 $x2 $y2 $margin
    }
}

# Single cut at a point with the least enclosure. The layer below runs
# along x and the one above along y, which meets the end-of-line rules.
proc contact {cut x y} {
    lassign [dict get {
        mcon {0.085 0.085 0.085 0.115 0.145}
        via1 {0.13 0.18 0.13 0.13 0.18}
        via2 {0.14 0.14 0.19 0.19 0.165}
        via3 {0.16 0.21 0.16 0.165 0.165}
    } $cut] half below_x below_y above_x above_y
    lassign [cut_layers $cut] below above
    rect $below [expr {$x - $below_x}] [expr {$y - $below_y}] [expr {$x + $below_x}] [expr {$y + $below_y}]
    rect $above [expr {$x - $above_x}] [expr {$y - $above_y}] [expr {$x + $above_x}] [expr {$y + $above_y}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 column on a source or drain strip, its metal 1 grown only along it
proc strip_via {x bottom top {overlap 0.05}} {
    rect m1 [expr {$x - 0.13}] [expr {$bottom - $overlap}] [expr {$x + 0.13}] [expr {$top + $overlap}]
    rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
}

proc pin {name layer x1 y1 x2 y2 {order {}}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$order eq {}} {
        port make
    } else {
        port make $order
    }
}

# Substrate tap ring on its contact centre line, thin (p) or thick-oxide
# (mvp), with metal 1 closed on all four sides so that no return runs
# through local interconnect or diffusion alone. Contacts stop short of
# the corners.
proc ring {kind x1 y1 x2 y2 {metal 0.4}} {
    lassign [dict get {p {psubdiff psubdiffcont 0} mvp {mvpsubdiff mvpsubdiffcont 0.06}} $kind] \
        diff cont surround
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    set hc 0.085
    set hd [expr {$hc + $surround}]
    set hm [expr {$metal / 2.0}]
    set inset 0.395
    foreach {layer half} [list $diff $hd li $hc m1 $hm] {
        rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
        rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
        rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
        rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
    }
    foreach layer [list $cont mcon] {
        rect $layer [expr {$left + $inset}] [expr {$bottom - $hc}] [expr {$right - $inset}] [expr {$bottom + $hc}]
        rect $layer [expr {$left + $inset}] [expr {$top - $hc}] [expr {$right - $inset}] [expr {$top + $hc}]
        rect $layer [expr {$left - $hc}] [expr {$bottom + $inset}] [expr {$left + $hc}] [expr {$top - $inset}]
        rect $layer [expr {$right - $hc}] [expr {$bottom + $inset}] [expr {$right + $hc}] [expr {$top - $inset}]
    }
}
