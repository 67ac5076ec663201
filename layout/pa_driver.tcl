# device sizes, as in the schematic
set term_w 5.73
set term_l 2.24
set term_count 4
set cin_w 25
set gate_res_w 0.69
set gate_res_l 20
set drv_w 5
set drv_l 0.15
set drv_nf 16
set clamp_w 2
set clamp_l 0.15
set unit_w 2.85
set unit_l 12.6
set feed_w 40
set feed_l 0.5
set feed_nf 4
set invp_w 4
set invn_w 2
set inv_l 0.5
set tank_w 30
set couple_w 30

# drawing helpers, in microns snapped to the 5 nm grid
proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {cut x1 y1 x2 y2 {margin 0.06}} {
    rect $cut $x1 $y1 $x2 $y2
    foreach metal [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] {
        rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
}

proc stack {bottom top x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4}
    for {set level [lsearch $metals $bottom]} {$level < [lsearch $metals $top]} {incr level} {
        via [lindex {via1 via2 via3} $level] $x1 $y1 $x2 $y2
    }
}

proc device {generator instance args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$args
}

# kit cells are drawn about their origin, so the bounding box centre is the origin
proc place {instance x y} {
    select cell $instance
    set bounds [box values]
    set half_width [magic::i2u [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]]
    set half_height [magic::i2u [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

proc pin {name layer x1 y1 x2 y2 order} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $order
}

cellname rename (UNNAMED) pa_driver
load pa_driver
units internal
snap internal

# floorplan
set rail 1.2
set rail_width 1.5
set band_top 24.4
set drv_y 15.0
set unit_y 14.0
set drv_pitch [expr {$drv_l + 0.33}]
set feed_pitch [expr {$feed_l + 0.29}]
set unit_pitch [expr {$unit_w + 0.48}]
set term_pitch [expr {$term_w + 0.48}]
set cin_half [expr {$cin_w / 2.0 + 0.93}]
set couple_half [expr {$couple_w / 2.0 + 0.93}]
set tank_half [expr {$tank_w / 2.0 + 0.93}]

set cin_x [expr {$rail_width + 1.0 + $cin_half}]
set cin_y [expr {2.5 + $cin_w / 2.0 + 0.2}]
set cin_edge [expr {$cin_x + $cin_half}]
set term_x $cin_x
set term_y [expr {$cin_y + $cin_w / 2.0 + 1.7 + $term_l / 2.0 + 2.855}]
set gate_res_x [expr {$cin_edge + 1.69}]
set gate_res_y 13.5
set gate_bar [expr {$cin_edge + 3.97}]
set drv_x [expr {$gate_bar + 1.52 + ($drv_nf + 1) / 2.0 * $drv_pitch}]
set clamp_x [expr {$drv_x + ($drv_nf + 1) / 2.0 * $drv_pitch + 3.42}]
set invn_x [expr {$clamp_x + 3.9}]
set invp_x [expr {$invn_x + 5.0}]
set feed_x [expr {$invp_x + 1.54 + 0.395 * $feed_nf + 1.145}]
set couple_x [expr {$cin_edge + 1.64 + $couple_half}]
set couple_y [expr {$band_top + $couple_w + 1.6}]
set tank_x [expr {$couple_x + $couple_half + 2.0 + $tank_half}]
set tank_y [expr {$band_top + $tank_w + 1.6}]
set unit_x $tank_x
set right [expr {$tank_x + $tank_half + 0.6}]
set top [expr {$band_top + 2 * max($couple_w, $tank_w) + 3.6}]

# devices
device sky130_fd_pr__res_high_po_5p73 Rterm w $term_w l $term_l nx $term_count viagb 100
place Rterm $term_x $term_y
device sky130_fd_pr__cap_mim_m3_1 Cin w $cin_w l $cin_w
place Cin $cin_x $cin_y
device sky130_fd_pr__res_high_po_0p69 Rgate w $gate_res_w l $gate_res_l viagb 100
place Rgate $gate_res_x $gate_res_y
device sky130_fd_pr__nfet_01v8 Mdrv w $drv_w l $drv_l nf [expr {$drv_nf + 1}] viagb 100
place Mdrv $drv_x $drv_y
device sky130_fd_pr__nfet_01v8 Mclamp w $clamp_w l $clamp_l viagr 100
place Mclamp $clamp_x $drv_y
device sky130_fd_pr__nfet_g5v0d10v5 Minvn w $invn_w l $inv_l viagl 100
place Minvn $invn_x $drv_y
device sky130_fd_pr__pfet_g5v0d10v5 Minvp w $invp_w l $inv_l
place Minvp $invp_x $drv_y
device sky130_fd_pr__pfet_g5v0d10v5 Mfeed w [expr {$feed_w / $feed_nf}] l $feed_l nf $feed_nf viagb 100
place Mfeed $feed_x $drv_y
device sky130_fd_pr__res_high_po_2p85 Runit w $unit_w l $unit_l nx 8 viagr 100
place Runit $unit_x $unit_y
device sky130_fd_pr__cap_mim_m3_1 Ccouple w $couple_w l $couple_w ny 2
place Ccouple $couple_x $couple_y
device sky130_fd_pr__cap_mim_m3_1 Ctank w $tank_w l $tank_w ny 2
place Ctank $tank_x $tank_y

# vss rails
rect m2 0 0 $right $rail
rect m1 0 0 $rail_width [expr {$term_y - 1.1}]
via via1 0.2 0.2 1.3 1.0

# terminations: vss pads below, rfin pads above
set term_pad_low [expr {$term_l / 2.0 - 0.025}]
set term_pad_high [expr {$term_l / 2.0 + 2.02}]
set term_span [expr {$term_count * $term_pitch / 2.0}]
set term_end [expr {$term_x + $term_span - 0.5}]
rect m1 0 [expr {$term_y - $term_pad_high}] $term_end [expr {$term_y - $term_pad_low}]
rect m1 [expr {$term_x - $term_span}] [expr {$term_y - 3.88}] [expr {$term_x + $term_span}] [expr {$term_y - $term_pad_high}]
rect m1 0 [expr {$term_y + $term_pad_low}] $term_end [expr {$term_y + $term_pad_high}]

# rfin down to the input capacitor top plate
set rfin_x [expr {$cin_x - 7.0}]
rect m4 [expr {$rfin_x - 1.0}] [expr {$cin_y + $cin_w / 2.0 - 1.0}] [expr {$rfin_x + 1.0}] [expr {$term_y + $term_pad_high - 0.2}]
stack m1 m4 [expr {$rfin_x - 0.8}] [expr {$term_y + $term_pad_low + 0.3}] [expr {$rfin_x + 0.8}] [expr {$term_y + $term_pad_high - 0.3}]

# driver array
# The replica is one more finger at the right end of the array, so it shares
# the driver's diffusion and its outer stripe is the replica drain. The even
# stripes, both outer ones on the left, are sources, which leaves the driver
# drain with inner stripes only.
proc drv_stripe {index} {
    global drv_x drv_pitch drv_nf
    return [expr {$drv_x + ($index - ($drv_nf + 1) / 2.0) * $drv_pitch}]
}
proc drv_finger {index} {
    global drv_x drv_pitch drv_nf
    return [expr {$drv_x + ($index - $drv_nf / 2.0) * $drv_pitch}]
}
set drv_half [expr {$drv_w / 2.0}]
set gate_top [expr {$drv_y + $drv_half + 0.16}]
set gate_bottom [expr {$drv_y - $drv_half - 0.16}]

# gate contacts alternate between top and bottom, so both rows are strapped
rect m1 $gate_bar $gate_top [expr {[drv_finger [expr {$drv_nf - 1}]] + 0.145}] [expr {$gate_top + 0.23}]
rect m1 $gate_bar [expr {$gate_bottom - 0.23}] [expr {[drv_finger [expr {$drv_nf - 2}]] + 0.145}] $gate_bottom
rect m1 $gate_bar [expr {$gate_bottom - 0.23}] [expr {$gate_bar + 0.5}] [expr {$band_top - 0.4}]

# via1 columns on a device's diffusion stripes, odd stripes drains
proc stripe_straps {stripe count drain_low drain_high source_low source_high} {
    for {set index 0} {$index <= $count} {incr index} {
        set x [$stripe $index]
        if {$index % 2} {
            set low $drain_low
            set high $drain_high
        } else {
            set low $source_low
            set high $source_high
        }
        rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        rect m1 [expr {$x - 0.13}] [expr {$low - 0.08}] [expr {$x + 0.13}] [expr {$high + 0.08}]
    }
}

# drain and source straps
set drain_low [expr {$drv_y + 0.25}]
set drain_high [expr {$drv_y + $drv_half - 0.2}]
set source_low [expr {$drv_y - $drv_half + 0.2}]
set source_high [expr {$drv_y - 0.25}]
stripe_straps drv_stripe $drv_nf $drain_low $drain_high $source_low $source_high
rect m2 [expr {[drv_stripe 1] - 0.3}] [expr {$drain_low - 0.1}] [expr {[drv_stripe [expr {$drv_nf - 1}]] + 0.3}] [expr {$drain_high + 0.1}]
rect m2 [expr {[drv_stripe 0] - 0.3}] [expr {$source_low - 0.1}] [expr {[drv_stripe $drv_nf] + 0.22}] [expr {$source_high + 0.1}]

# sources and ring to the rail
set ring_bottom [expr {$drv_y - $drv_half - 1.0}]
rect m2 [drv_stripe 0] 0 [drv_stripe $drv_nf] $source_high
rect m1 [drv_stripe 1] [expr {$ring_bottom - 0.6}] [drv_stripe [expr {$drv_nf - 1}]] [expr {$ring_bottom + 0.3}]
via via1 [expr {[drv_stripe 1] + 0.1}] [expr {$ring_bottom - 0.5}] [expr {[drv_stripe [expr {$drv_nf - 1}]] - 0.1}] [expr {$ring_bottom - 0.2}] 0.03

# drain up to the coupling capacitors
set drain_x1 [expr {$drv_x - 2.0}]
set drain_x2 [expr {$drv_x + 2.0}]
rect m2 $drain_x1 $drain_low $drain_x2 [expr {$band_top - 0.6}]
stack m2 m4 $drain_x1 [expr {$band_top - 2.0}] $drain_x2 [expr {$band_top - 0.9}]
rect m4 $drain_x1 [expr {$band_top - 2.0}] $drain_x2 [expr {$band_top + 1.6}]

# replica gate to its drain, bias across to the clamp drain
set rep_gate [drv_finger $drv_nf]
set rep_drain [drv_stripe [expr {$drv_nf + 1}]]
set clamp_drain [expr {$clamp_x - 0.22}]
rect m1 [expr {$rep_gate - 0.145}] [expr {$gate_bottom - 0.23}] [expr {$rep_drain + 0.115}] $gate_bottom
rect m1 [expr {$rep_drain - 0.115}] [expr {$gate_bottom - 0.1}] [expr {$rep_drain + 0.115}] $drv_y
rect m1 [expr {$rep_drain - 0.115}] [expr {$drv_y - 0.2}] [expr {$clamp_drain + 0.115}] [expr {$drv_y + 0.2}]

# bias down to its track on metal 3
set bias_low 2.4
set bias_high 3.2
set bias_x [expr {($rep_drain + $clamp_x) / 2.0 - 0.3}]
rect m1 [expr {$bias_x - 0.5}] [expr {$drv_y - 0.4}] [expr {$bias_x + 0.5}] [expr {$drv_y + 0.4}]
stack m1 m3 [expr {$bias_x - 0.3}] [expr {$drv_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$drv_y + 0.3}]
rect m3 [expr {$bias_x - 0.45}] $bias_low [expr {$bias_x + 0.45}] [expr {$drv_y + 0.4}]

# gate to the input capacitor bottom plate and the gate resistor
stack m1 m3 [expr {$gate_bar + 0.1}] [expr {$drv_y - 0.5}] [expr {$gate_bar + 0.4}] [expr {$drv_y + 0.5}]
rect m3 [expr {$cin_edge - 0.5}] [expr {$drv_y - 0.7}] [expr {$gate_bar + 0.5}] [expr {$drv_y + 0.7}]
rect m1 [expr {$gate_res_x - 0.295}] [expr {$band_top - 0.9}] [expr {$gate_bar + 0.5}] [expr {$band_top - 0.4}]

# gate resistor bias end, bias track and ring
stack m1 m3 [expr {$gate_res_x - 0.15}] [expr {$bias_low + 0.1}] [expr {$gate_res_x + 0.15}] [expr {$bias_high - 0.1}]
rect m3 [expr {$gate_res_x - 0.3}] $bias_low [expr {$unit_x + 2.5 * $unit_pitch + 0.7}] $bias_high
rect m1 [expr {$gate_res_x - 0.9}] 0.3 [expr {$gate_res_x + 0.9}] [expr {$gate_res_y - $gate_res_l / 2.0 - 2.6}]
via via1 [expr {$gate_res_x - 0.7}] 0.4 [expr {$gate_res_x + 0.7}] 0.8 0.03

# clamp source to its ring, gate pads out
set clamp_gate_top [expr {$drv_y + $clamp_w / 2.0 + 0.16}]
set clamp_gate_bottom [expr {$drv_y - $clamp_w / 2.0 - 0.16}]
rect m1 [expr {$clamp_x + 0.105}] [expr {$drv_y - 0.8}] [expr {$clamp_x + 0.905}] [expr {$drv_y + 0.8}]
rect m1 [expr {$clamp_x - 0.2}] $clamp_gate_top [expr {$clamp_x + 0.2}] [expr {$clamp_gate_top + 1.3}]
via via1 [expr {$clamp_x - 0.13}] [expr {$clamp_gate_top + 0.85}] [expr {$clamp_x + 0.13}] [expr {$clamp_gate_top + 1.15}]
rect m1 [expr {$clamp_x - 0.145}] [expr {$clamp_gate_bottom - 0.64}] [expr {$clamp_x + 0.145}] $clamp_gate_bottom

# clamp and inverter rings to the rail
rect m1 [expr {$clamp_x + 0.7}] [expr {$drv_y - 1.5}] [expr {$invn_x - 1.0}] [expr {$drv_y + 1.5}]
rect m1 [expr {$clamp_x + 1.1}] 0.3 [expr {$invn_x - 1.6}] [expr {$drv_y - 1.4}]
via via1 [expr {$clamp_x + 1.2}] 0.4 [expr {$invn_x - 1.7}] 0.8 0.03
rect m1 [expr {$invn_x - 1.2}] [expr {$drv_y - 0.8}] [expr {$invn_x - 0.28}] [expr {$drv_y + 0.8}]

# enable inverter, en from the bottom edge
set invn_gate_bottom [expr {$drv_y - $invn_w / 2.0 - 0.16}]
set invp_gate_bottom [expr {$drv_y - $invp_w / 2.0 - 0.205}]
set en_y [expr {$invp_gate_bottom - 1.3}]
set en_x [expr {($invn_x + $invp_x) / 2.0}]
rect m1 [expr {$invn_x + 0.28}] [expr {$drv_y - 0.2}] [expr {$invp_x - 0.28}] [expr {$drv_y + 0.2}]
rect m1 [expr {$invn_x - 0.23}] $en_y [expr {$invn_x + 0.23}] $invn_gate_bottom
rect m1 [expr {$invp_x - 0.23}] $en_y [expr {$invp_x + 0.23}] $invp_gate_bottom
rect m1 [expr {$invn_x - 0.23}] $en_y [expr {$invp_x + 0.23}] [expr {$en_y + 0.5}]
rect m1 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] [expr {$en_y + 0.5}]

# en_b over the inverter to the clamp gate
set clamp_link [expr {$clamp_gate_top + 1.0}]
rect m2 [expr {$clamp_x - 0.2}] [expr {$clamp_link - 0.25}] [expr {$en_x + 1.0}] [expr {$clamp_link + 0.25}]
rect m2 [expr {$en_x + 0.5}] [expr {$drv_y - 0.3}] [expr {$en_x + 1.0}] [expr {$clamp_link + 0.25}]
via via1 [expr {$en_x + 0.62}] [expr {$drv_y - 0.13}] [expr {$en_x + 0.88}] [expr {$drv_y + 0.13}]

# en_b to the feed switch gates, whose fingers each have a top contact
set feed_half [expr {$feed_w / $feed_nf / 2.0}]
set feed_gate_top [expr {$drv_y + $feed_half + 0.205}]
set feed_last_gate [expr {$feed_x + ($feed_nf - 1) / 2.0 * $feed_pitch}]
rect m1 [expr {$invp_x - 1.9}] $feed_gate_top [expr {$feed_last_gate + 0.23}] [expr {$feed_gate_top + 0.23}]
rect m1 [expr {$invp_x - 1.9}] [expr {$drv_y - 0.2}] [expr {$invp_x - 1.65}] [expr {$feed_gate_top + 0.23}]

# feed switch straps, odd stripes feed and even stripes vdd
proc feed_stripe {index} {
    global feed_x feed_pitch feed_nf
    return [expr {$feed_x + ($index - $feed_nf / 2.0) * $feed_pitch}]
}
set feed_drain_low [expr {$drv_y + 0.3}]
set feed_drain_high [expr {$drv_y + $feed_half - 0.4}]
set feed_source_low [expr {$drv_y - $feed_half + 0.4}]
set feed_source_high [expr {$drv_y - 0.3}]
stripe_straps feed_stripe $feed_nf $feed_drain_low $feed_drain_high $feed_source_low $feed_source_high
rect m2 [expr {[feed_stripe 1] - 0.3}] [expr {$feed_drain_low - 0.1}] [expr {[feed_stripe [expr {$feed_nf - 1}]] + 0.3}] [expr {$feed_drain_high + 0.1}]
rect m2 [expr {$invp_x + 0.2}] [expr {$feed_source_low - 0.1}] [expr {[feed_stripe $feed_nf] + 0.3}] [expr {$feed_source_high + 0.1}]

# inverter pull-up source onto the feed switch source strap
set invp_source [expr {$invp_x + 0.395}]
rect via1 [expr {$invp_source - 0.13}] [expr {$drv_y - $invp_w / 2.0 + 0.2}] [expr {$invp_source + 0.13}] $feed_source_high
rect m1 [expr {$invp_source - 0.13}] [expr {$drv_y - $invp_w / 2.0 + 0.12}] [expr {$invp_source + 0.13}] [expr {$feed_source_high + 0.08}]

# feed switch sources and well ring to the vdd strip
set vdd_low 2.6
set vdd_high 4.0
set feed_ring [expr {$drv_y - $feed_half - 1.01}]
rect m2 [feed_stripe 0] $vdd_low [feed_stripe $feed_nf] $feed_source_high
via via1 [expr {[feed_stripe 0] + 0.1}] [expr {$feed_ring - 0.13}] [expr {[feed_stripe $feed_nf] - 0.1}] [expr {$feed_ring + 0.13}] 0.03
rect m2 [feed_stripe 0] $vdd_low $right $vdd_high

# feed switch drain down to the feed track on metal 3
set feed_low 6.0
set feed_high 7.4
stack m2 m3 [expr {[feed_stripe 1] - 0.2}] [expr {$feed_drain_high - 1.0}] [expr {[feed_stripe 3] + 0.2}] [expr {$feed_drain_high - 0.2}]
rect m3 [expr {[feed_stripe 1] - 0.26}] $feed_low [expr {[feed_stripe 3] + 0.26}] [expr {$feed_drain_high - 0.14}]

# resistor units
# Rfeed takes units 0 3 4 7 and the replica chain 1 2 5 6, so both groups
# share one centroid and the same neighbours.
proc unit_x {index} {
    global unit_x unit_pitch
    return [expr {$unit_x + ($index - 3.5) * $unit_pitch}]
}
set unit_pad_low [expr {$unit_l / 2.0 - 0.025}]
set unit_pad_high [expr {$unit_l / 2.0 + 2.02}]
set pad_half [expr {$unit_w / 2.0 - 0.02}]
set top_low [expr {$unit_y + $unit_pad_low}]
set top_high [expr {$unit_y + $unit_pad_high}]
set bottom_low [expr {$unit_y - $unit_pad_high}]
set bottom_high [expr {$unit_y - $unit_pad_low}]

# top ends: rep1 and rep3 jumpers, drv_tank strip over them
rect m1 [unit_x 1] $top_low [unit_x 2] $top_high
rect m1 [unit_x 5] $top_low [unit_x 6] $top_high
rect m2 [expr {[unit_x 0] - $pad_half}] [expr {$top_low + 0.1}] [expr {[unit_x 7] + $pad_half}] [expr {$top_high - 0.1}]
foreach index {0 3 4 7} {
    rect via1 [expr {[unit_x $index] - $pad_half + 0.2}] [expr {$top_low + 0.3}] [expr {[unit_x $index] + $pad_half - 0.2}] [expr {$top_high - 0.3}]
}

# drv_tank up to the tank capacitors
# The metal 3 landing stays 1.34 um clear of the capacitor (capm.11).
rect m2 [unit_x 3] $top_low [unit_x 4] [expr {$band_top - 0.8}]
stack m2 m4 [expr {[unit_x 3] + 0.3}] [expr {$band_top - 1.9}] [expr {[unit_x 4] - 0.3}] [expr {$band_top - 1.0}]
rect m4 [unit_x 3] [expr {$band_top - 2.0}] [unit_x 4] [expr {$band_top + 1.6}]

# bottom ends: vdd stubs, rep2 jumper, feed and bias stacks
foreach index {0 3 4 7} {
    rect m1 [expr {[unit_x $index] - 1.0}] $vdd_low [expr {[unit_x $index] + 1.0}] $bottom_high
    rect via1 [expr {[unit_x $index] - 0.8}] [expr {$vdd_low + 0.15}] [expr {[unit_x $index] + 0.8}] [expr {$vdd_high - 0.15}]
}
rect m2 [expr {[unit_x 2] - 0.8}] [expr {$bottom_low + 0.2}] [expr {[unit_x 5] + 0.8}] [expr {$bottom_high - 0.2}]
foreach index {2 5} {
    rect via1 [expr {[unit_x $index] - 0.6}] [expr {$bottom_low + 0.4}] [expr {[unit_x $index] + 0.6}] [expr {$bottom_high - 0.4}]
}
stack m1 m3 [expr {[unit_x 1] - 0.6}] [expr {$feed_low + 0.2}] [expr {[unit_x 1] + 0.6}] [expr {$feed_high - 0.2}]
rect m3 [expr {[feed_stripe 1] - 0.26}] $feed_low [expr {[unit_x 1] + 0.7}] $feed_high
stack m1 m3 [expr {[unit_x 6] - 0.6}] [expr {$feed_low + 0.2}] [expr {[unit_x 6] + 0.6}] [expr {$feed_high - 0.2}]
rect m3 [expr {[unit_x 6] - 0.7}] $bias_low [expr {[unit_x 6] + 0.7}] $feed_high

# unit ring to the rail
set unit_ring [expr {$unit_x + 4 * $unit_pitch + 0.145}]
rect m1 [expr {$unit_ring - 0.2}] 0.3 [expr {$unit_ring + 0.4}] [expr {$unit_y - 8.0}]
via via1 [expr {$unit_ring - 0.1}] 0.4 [expr {$unit_ring + 0.3}] 0.8 0.03

# tank capacitor bottom plates to the rail
set tank_strip [expr {$tank_x + $tank_w / 2.0 + 0.41}]
rect m4 $tank_strip 0.2 [expr {$tank_strip + 0.52}] $band_top
via via3 [expr {$tank_strip + 0.05}] 0.3 [expr {$tank_strip + 0.47}] 0.9
via via2 [expr {$tank_strip + 0.05}] 0.3 [expr {$tank_strip + 0.47}] 0.9

# drv_drain, drv_out and drv_tank to the top edge
set couple_plate [expr {$couple_y + $couple_w + 0.605}]
set couple_strip [expr {$couple_x + $couple_w / 2.0 + 0.41}]
set tank_plate [expr {$tank_y + $tank_w + 0.605}]
rect m4 $drain_x1 [expr {$couple_plate - 1.0}] $drain_x2 $top
rect m4 $couple_strip [expr {$couple_plate - 1.0}] [expr {$couple_strip + 0.52}] $top
rect m4 [unit_x 3] [expr {$tank_plate - 1.0}] [unit_x 4] $top

# ports
pin rfin m1 0 [expr {$term_y + $term_pad_low}] 0.5 [expr {$term_y + $term_pad_high}] 1
pin drv_out m4 $couple_strip [expr {$top - 0.5}] [expr {$couple_strip + 0.52}] $top 2
pin drv_drain m4 $drain_x1 [expr {$top - 0.5}] $drain_x2 $top 3
pin drv_tank m4 [unit_x 3] [expr {$top - 0.5}] [unit_x 4] $top 4
pin en m1 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] 0.5 5
pin vdd m2 [expr {$right - 0.5}] $vdd_low $right $vdd_high 6
pin vss m2 0 0 1.0 $rail 7

select top cell
gds write pa_driver.gds
quit -noprompt
