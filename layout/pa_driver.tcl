source [file join [file dirname [file normalize [info script]]] draw.tcl]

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
set unit_w 2.85
set unit_l 7
set feed_w 672
set feed_l 0.5
set feed_nf 48
set invp_w 0.42
set invp_l 0.5
set invn_w 0.42
set invn_l 3
set ramp_w 16
set tank_w 30
set couple_w 30

# contacts on every side of the generator guard rings
set closed {viagl 90 viagr 90 viagt 90 viagb 90}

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

cellname rename (UNNAMED) pa_driver
load pa_driver
units internal
snap internal

# floorplan
set rail 1.2
set band_top 24.4
set drv_y 15.0
# resistor units stand on their ring's floor, so their bottom ends meet the
# feed and bias bands whatever their length
set unit_half_y [expr {$unit_l / 2.0 + 2.76}]
set unit_y [expr {4.94 + $unit_half_y}]
set drv_pitch [expr {$drv_l + 0.33}]
set feed_pitch [expr {$feed_l + 0.29}]
set unit_pitch [expr {$unit_w + 0.48}]
set term_pitch [expr {$term_w + 0.48}]
set cin_half [expr {$cin_w / 2.0 + 0.93}]
set couple_half [expr {$couple_w / 2.0 + 0.93}]
set tank_half [expr {$tank_w / 2.0 + 0.93}]

# one dummy at each end of the array, then 16 driver fingers and the replica
set array_nf [expr {$drv_nf + 3}]
set rep_finger [expr {$drv_nf + 1}]

set cin_x [expr {2.5 + $cin_half}]
set cin_y [expr {2.5 + $cin_w / 2.0 + 0.2}]
set cin_edge [expr {$cin_x + $cin_half}]
set term_x $cin_x
set term_y [expr {$cin_y + $cin_w / 2.0 + 1.7 + $term_l / 2.0 + 2.855}]
set gate_res_x [expr {$cin_edge + 1.69}]
set gate_res_y 13.5
set drv_x [expr {$cin_edge + 9.57}]
set invn_half_x [expr {$invn_l / 2.0 + 0.93}]
set invn_half_y [expr {$invn_w / 2.0 + 1.08}]
set invp_half_x [expr {$invp_l / 2.0 + 0.93}]
set invp_half_y [expr {$invp_w / 2.0 + 1.125}]
set invn_x [expr {$drv_x + 9.82 + $invn_half_x}]
set invp_x [expr {$invn_x + $invn_half_x + 2.64 + $invp_half_x}]
set feed_half [expr {$feed_w / $feed_nf / 2.0}]
set feed_half_x [expr {0.395 * $feed_nf + 0.785}]
set feed_half_y [expr {$feed_half + 1.125}]
set couple_x [expr {$cin_edge + 1.64 + $couple_half}]
set couple_y [expr {$band_top + $couple_w + 1.6}]
set tank_x [expr {$couple_x + $couple_half + 2.0 + $tank_half}]
set tank_y [expr {$band_top + $tank_w + 1.6}]
set unit_x $tank_x
# the switch's well stands 2.5 um off the unit ring
set feed_x [expr {$unit_x + 13.76 + 2.5 + $feed_half_x + 0.36}]
set right [expr {$feed_x + $feed_half_x + 1.56}]
set ramp_half [expr {$ramp_w / 2.0 + 0.2}]
set ramp_x $feed_x
set ramp_y [expr {$band_top + $ramp_half + 1.0}]
set top [expr {$band_top + 2 * max($couple_w, $tank_w) + 3.6}]

# devices
device sky130_fd_pr__res_high_po_5p73 Rterm w $term_w l $term_l nx $term_count {*}$closed
place Rterm $term_x $term_y
device sky130_fd_pr__cap_mim_m3_1 Cin w $cin_w l $cin_w
place Cin $cin_x $cin_y
device sky130_fd_pr__res_high_po_0p69 Rgate w $gate_res_w l $gate_res_l {*}$closed
place Rgate $gate_res_x $gate_res_y
device sky130_fd_pr__nfet_01v8 Mdrv w $drv_w l $drv_l nf $array_nf guard 0
place Mdrv $drv_x $drv_y
device sky130_fd_pr__nfet_g5v0d10v5 Minvn w $invn_w l $invn_l {*}$closed
place Minvn $invn_x $drv_y
device sky130_fd_pr__pfet_g5v0d10v5 Minvp w $invp_w l $invp_l {*}$closed
place Minvp $invp_x $drv_y
device sky130_fd_pr__pfet_g5v0d10v5 Mfeed w [expr {$feed_w / $feed_nf}] l $feed_l nf $feed_nf {*}$closed
place Mfeed $feed_x $drv_y
device sky130_fd_pr__res_high_po_2p85 Runit w $unit_w l $unit_l nx 8 {*}$closed
place Runit $unit_x $unit_y
device sky130_fd_pr__cap_mim_m3_1 Ccouple w $couple_w l $couple_w ny 2
place Ccouple $couple_x $couple_y
device sky130_fd_pr__cap_mim_m3_1 Ctank w $tank_w l $tank_w ny 2
place Ctank $tank_x $tank_y
device sky130_fd_pr__cap_mim_m3_1 Cramp w $ramp_w l $ramp_w
place Cramp $ramp_x $ramp_y

# At 90% via coverage the generator rings keep their corner contacts apart
# but leave metal 1 open at the corners, so the outlines are closed here.
foreach {x y half_x half_y} [list \
        $term_x $term_y 12.86 3.88 $gate_res_x $gate_res_y 1.025 12.76 \
        $invn_x $drv_y $invn_half_x $invn_half_y $invp_x $drv_y $invp_half_x $invp_half_y \
        $feed_x $drv_y $feed_half_x $feed_half_y $unit_x $unit_y 13.76 $unit_half_y] {
    set x1 [expr {$x - $half_x}]
    set x2 [expr {$x + $half_x}]
    set y1 [expr {$y - $half_y}]
    set y2 [expr {$y + $half_y}]
    rect m1 $x1 $y1 [expr {$x1 + 0.23}] $y2
    rect m1 [expr {$x2 - 0.23}] $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.23}]
    rect m1 $x1 [expr {$y2 - 0.23}] $x2 $y2
}

# vss bus along the bottom edge
rect m2 0 0 $right $rail
rect m3 0 0 $right $rail
rect m4 0 0 $right 2.2

# bus cuts, clear of the ring ties' via1
foreach {low high} [list 0.3 29.9 32.2 47.2 49.1 [expr {$unit_x + 4 * $unit_pitch - 0.4}] \
        [expr {$unit_x + 4 * $unit_pitch + 0.9}] [expr {$right - 0.3}]] {
    stack m2 m4 $low 0.15 $high 1.05
}
stack m4 m5 0.3 0.25 [expr {$right - 0.3}] 2.0
rect m5 0 0 $right 2.4
rect m5 [expr {$cin_edge + 0.1}] 0 $right 10.5

# terminations: vss heads below, rfin heads above
set term_pad_low [expr {$term_l / 2.0 - 0.025}]
set term_pad_high [expr {$term_l / 2.0 + 2.02}]
set term_span [expr {$term_count * $term_pitch / 2.0}]
set term_head [expr {$term_span - 0.26}]
rect m1 [expr {$term_x - $term_head}] [expr {$term_y - $term_pad_high}] [expr {$term_x + $term_head}] [expr {$term_y - $term_pad_low}]
rect m1 [expr {$term_x - $term_span}] [expr {$term_y - 3.88}] [expr {$term_x + $term_span}] [expr {$term_y - $term_pad_high}]
rect m1 [expr {$term_x - $term_head}] [expr {$term_y + $term_pad_low}] [expr {$term_x + $term_head}] [expr {$term_y + $term_pad_high}]

# rfin down to the input capacitor top plate and out to the left edge
set rfin_x [expr {$cin_x - 7.0}]
set rfin_low [expr {$term_y + $term_pad_low}]
set rfin_high [expr {$term_y + $term_pad_high}]
rect m4 [expr {$rfin_x - 1.0}] [expr {$cin_y + $cin_w / 2.0 - 1.0}] [expr {$rfin_x + 1.0}] [expr {$rfin_high - 0.2}]
stack m1 m4 [expr {$term_x - $term_head + 0.3}] [expr {$rfin_low + 0.2}] [expr {$term_x + $term_head - 0.3}] [expr {$rfin_high - 0.2}] 0.12
rect m4 0 [expr {$rfin_low + 0.1}] [expr {$rfin_x + 1.0}] [expr {$rfin_high - 0.1}]

# termination return on metal 5
set return_low [expr {$term_y - $term_pad_high + 0.2}]
set return_high [expr {$term_y - $term_pad_low - 0.2}]
stack m1 m5 [expr {$term_x - $term_head + 0.3}] $return_low [expr {$rfin_x - 1.5}] $return_high 0.12
stack m1 m5 [expr {$rfin_x + 1.7}] $return_low [expr {$term_x + $term_head - 0.3}] $return_high 0.12

# The return runs down both sides of the input capacitor, because metal 5
# over its top plate would load rfin with about 50 fF.
rect m5 0 [expr {$return_low - 0.3}] [expr {$cin_edge + 1.7}] [expr {$return_high + 0.3}]
rect m5 0 0 2.3 [expr {$return_high + 0.3}]
rect m5 [expr {$cin_edge + 0.1}] 0 [expr {$cin_edge + 1.7}] [expr {$return_high + 0.3}]
rect m4 0 0 2.2 [expr {$cin_y + $cin_w / 2.0 + 1.6}]
stack m4 m5 0.25 2.4 1.95 [expr {$cin_y + $cin_w / 2.0 + 1.3}]

# driver array
# Fingers 1 to 16 are the driver and 17 the replica, with a dummy at each
# end. Odd stripes from 1 to 17 are sources, even ones from 2 to 16 drains,
# and stripes 18 and 19 hold bias. Fingers alternate their gate contact,
# even ones at the bottom.
proc drv_stripe {index} {
    global drv_x drv_pitch array_nf
    return [expr {$drv_x + ($index - $array_nf / 2.0) * $drv_pitch}]
}
proc drv_finger {index} {
    global drv_x drv_pitch array_nf
    return [expr {$drv_x + ($index - ($array_nf - 1) / 2.0) * $drv_pitch}]
}
set drv_half [expr {$drv_w / 2.0}]
set pad_top_low [expr {$drv_y + $drv_half + 0.16}]
set pad_top_high [expr {$pad_top_low + 0.23}]
set pad_bottom_high [expr {$drv_y - $drv_half - 0.16}]
set pad_bottom_low [expr {$pad_bottom_high - 0.23}]
set spine_x [expr {[drv_stripe 0] - 0.92}]
set ring_left [expr {$spine_x - 0.95}]
set ring_right [expr {$drv_x + 8.57}]
set ring_bottom [expr {$pad_bottom_low - 0.91}]
set ring_top [expr {$pad_top_high + 0.71}]
ring p $ring_left $ring_bottom $ring_right $ring_top

# gate: odd fingers on the top bar, even ones on the bottom bar, which
# passes under the left dummy's pad
set bar_high [expr {$pad_bottom_low - 0.15}]
set bar_low [expr {$bar_high - 0.23}]
rect m1 [expr {$spine_x - 0.2}] $pad_top_low [expr {[drv_finger 15] + 0.145}] $pad_top_high
rect m1 [expr {$spine_x - 0.2}] $bar_low [expr {[drv_finger 16] + 0.145}] $bar_high
for {set finger 2} {$finger <= $drv_nf} {incr finger 2} {
    rect m1 [expr {[drv_finger $finger] - 0.145}] $bar_low [expr {[drv_finger $finger] + 0.145}] $pad_bottom_high
}
rect m1 [expr {$spine_x - 0.2}] $bar_low [expr {$spine_x + 0.2}] $pad_top_high

# left dummy: gate and outer stripe to the first source stripe
rect m1 [expr {[drv_stripe 0] - 0.115}] $pad_bottom_low [expr {[drv_stripe 1] + 0.115}] $pad_bottom_high
rect m1 [expr {[drv_stripe 0] - 0.115}] $pad_bottom_low [expr {[drv_stripe 0] + 0.115}] [expr {$drv_y - $drv_half}]
rect m1 [expr {[drv_stripe 1] - 0.115}] $pad_bottom_low [expr {[drv_stripe 1] + 0.115}] [expr {$drv_y - $drv_half}]

# replica gate and right dummy to the bias stripes
set rep_drain [drv_stripe 18]
set outer [drv_stripe 19]
rect m1 [expr {[drv_finger $rep_finger] - 0.145}] $pad_top_low [expr {$rep_drain + 0.115}] $pad_top_high
rect m1 [expr {$rep_drain - 0.115}] [expr {$drv_y + $drv_half}] [expr {$rep_drain + 0.115}] $pad_top_high
rect m1 [expr {$rep_drain - 0.115}] $pad_bottom_low [expr {$outer + 0.115}] $pad_bottom_high
rect m1 [expr {$rep_drain - 0.115}] $pad_bottom_low [expr {$rep_drain + 0.115}] [expr {$drv_y - $drv_half}]
rect m1 [expr {$outer - 0.115}] $pad_bottom_low [expr {$outer + 0.115}] [expr {$drv_y - $drv_half}]

# via1 columns on the stripes
proc stripe_straps {stripe indices low high} {
    foreach index $indices {
        strip_via [$stripe $index] $low $high 0.08
    }
}

# sources on the lower half, drains on the upper half
set drain_low [expr {$drv_y + 0.25}]
set drain_high [expr {$drv_y + $drv_half - 0.2}]
set source_low [expr {$drv_y - $drv_half + 0.2}]
set source_high [expr {$drv_y - 0.25}]
set sources {}
set drains {}
for {set index 1} {$index <= $rep_finger} {incr index 2} {
    lappend sources $index
}
for {set index 2} {$index <= $drv_nf} {incr index 2} {
    lappend drains $index
}
stripe_straps drv_stripe $sources $source_low $source_high
stripe_straps drv_stripe $drains $drain_low $drain_high
set source_x1 [expr {[drv_stripe 1] - 0.3}]
set source_x2 [expr {[drv_stripe $rep_finger] + 0.3}]
set drain_x1 [expr {[drv_stripe 2] - 0.3}]
set drain_x2 [expr {[drv_stripe $drv_nf] + 0.3}]
rect m2 $source_x1 [expr {$source_low - 0.1}] $source_x2 [expr {$source_high + 0.1}]
rect m2 $drain_x1 [expr {$drain_low - 0.1}] $drain_x2 [expr {$drain_high + 0.1}]

# source down to the vss bus on metal 2, 4 and 5
stack m2 m4 [expr {$source_x1 + 0.1}] $source_low [expr {$source_x2 - 0.1}] $source_high
rect m2 $source_x1 0 $source_x2 $source_high
rect m4 $source_x1 0 $source_x2 $source_high
rect m4 [expr {$ring_left - 0.6}] 0 [expr {$ring_right - 1.4}] [expr {$ring_bottom - 0.5}]
stack m4 m5 [expr {$ring_left - 0.3}] 2.4 [expr {$ring_right - 1.7}] [expr {$ring_bottom - 0.82}]
via via1 $source_x1 [expr {$ring_bottom - 0.13}] $source_x2 [expr {$ring_bottom + 0.13}] 0.03

# drain up to the coupling capacitors on metal 4
stack m2 m4 [expr {$drain_x1 + 0.1}] [expr {$drain_low + 0.05}] [expr {$drain_x2 - 0.1}] $drain_high
rect m4 $drain_x1 [expr {$drain_low - 0.01}] $drain_x2 [expr {$band_top + 1.6}]

# bias across and down to its track on metal 3
set bias_low 2.4
set bias_high 3.2
set bias_x [expr {$drv_x + 6.03}]
rect m1 [expr {$outer - 0.115}] [expr {$drv_y - 0.2}] [expr {$bias_x + 0.5}] [expr {$drv_y + 0.2}]
rect m1 [expr {$bias_x - 0.5}] [expr {$drv_y - 0.4}] [expr {$bias_x + 0.5}] [expr {$drv_y + 0.4}]
stack m1 m3 [expr {$bias_x - 0.3}] [expr {$drv_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$drv_y + 0.3}]
rect m3 [expr {$bias_x - 0.45}] $bias_low [expr {$bias_x + 0.45}] [expr {$drv_y + 0.4}]

# gate to the input capacitor bottom plate and the gate resistor
stack m1 m3 [expr {$spine_x - 0.2}] [expr {$drv_y - 0.4}] [expr {$spine_x + 0.2}] [expr {$drv_y + 0.4}]
rect m3 [expr {$cin_edge - 0.5}] [expr {$drv_y - 0.7}] [expr {$spine_x + 0.26}] [expr {$drv_y + 0.7}]
set gate_head [expr {$gate_res_y + $gate_res_l / 2.0}]
stack m1 m2 [expr {$gate_res_x - 0.2}] [expr {$gate_head + 0.15}] [expr {$gate_res_x + 0.2}] [expr {$gate_head + 1.15}]
rect m2 [expr {$gate_res_x - 0.26}] [expr {$drv_y - 0.46}] [expr {$gate_res_x + 0.26}] [expr {$gate_head + 1.21}]
stack m2 m3 [expr {$gate_res_x - 0.2}] [expr {$drv_y - 0.4}] [expr {$gate_res_x + 0.2}] [expr {$drv_y + 0.4}]

# gate resistor bias end, bias track and ring
stack m1 m3 [expr {$gate_res_x - 0.15}] [expr {$bias_low + 0.1}] [expr {$gate_res_x + 0.15}] [expr {$bias_high - 0.1}]
rect m3 [expr {$gate_res_x - 0.3}] $bias_low [expr {$unit_x + 2.5 * $unit_pitch + 0.7}] $bias_high
rect m1 [expr {$gate_res_x - 0.9}] 0.3 [expr {$gate_res_x + 0.9}] [expr {$gate_res_y - $gate_res_l / 2.0 - 2.6}]
via via1 [expr {$gate_res_x - 0.7}] 0.4 [expr {$gate_res_x + 0.7}] 0.8 0.03

# driver and inverter rings to the rail
rect m1 [expr {$ring_right - 0.2}] [expr {$drv_y - 1.5}] [expr {$invn_x - $invn_half_x + 0.2}] [expr {$drv_y + 1.5}]
rect m1 [expr {$ring_right + 0.03}] 0.3 [expr {$ring_right + 1.2}] [expr {$ring_bottom + 0.2}]
via via1 [expr {$ring_right + 0.13}] 0.4 [expr {$ring_right + 1.1}] 0.8 0.03
set invn_source [expr {$invn_x - $invn_l / 2.0 - 0.145}]
rect m1 [expr {$invn_x - $invn_half_x - 0.02}] [expr {$drv_y - 0.21}] [expr {$invn_source + 0.115}] [expr {$drv_y + 0.21}]

# en from the bottom edge to both inverter gates on metal 2
set invn_pad [expr {$drv_y - $invn_w / 2.0 - 0.275}]
set invp_pad [expr {$drv_y - $invp_w / 2.0 - 0.32}]
set en_y 11.38
set en_x [expr {($invn_x + $invp_x) / 2.0}]
contact via1 $invn_x $invn_pad
contact via1 $invp_x $invp_pad
contact via1 $en_x $en_y
rect m2 [expr {$invn_x - 0.18}] [expr {$en_y - 0.18}] [expr {$invn_x + 0.18}] [expr {$invn_pad + 0.18}]
rect m2 [expr {$invn_x - 0.18}] [expr {$en_y - 0.18}] [expr {$invp_x + 0.13}] [expr {$en_y + 0.18}]
rect m2 [expr {$invp_x - 0.13}] [expr {$en_y - 0.18}] [expr {$invp_x + 0.13}] [expr {$invp_pad + 0.18}]
rect m1 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] [expr {$en_y + 0.13}]

# pull-up source and well ring down to the vdd strip
set vdd_low 2.6
set vdd_high 3.4
set invp_source [expr {$invp_x + $invp_l / 2.0 + 0.145}]
set vdd_drop [expr {$invp_x + 0.73}]
rect m1 [expr {$invp_source - 0.115}] [expr {$drv_y - 0.21}] [expr {$invp_x + $invp_half_x}] [expr {$drv_y + 0.21}]
contact via1 $vdd_drop $drv_y
rect m2 [expr {$vdd_drop - 0.13}] $vdd_low [expr {$vdd_drop + 0.47}] [expr {$drv_y + 0.18}]

# en_b from the inverter drains up to its track on metal 3
set invn_drain [expr {$invn_x + $invn_l / 2.0 + 0.145}]
set invp_drain [expr {$invp_x - $invp_l / 2.0 - 0.145}]
set en_b_low 19.6
set en_b_high 20.4
contact via1 $invn_drain $drv_y
contact via1 $invp_drain $drv_y
rect m2 [expr {$invn_drain - 0.13}] [expr {$drv_y - 0.18}] [expr {$invp_drain + 0.13}] [expr {$drv_y + 0.18}]
rect m2 [expr {$invp_drain - 0.2}] [expr {$drv_y - 0.18}] [expr {$invp_drain + 0.2}] $en_b_high
stack m2 m3 [expr {$invp_drain - 0.14}] [expr {$en_b_low + 0.1}] [expr {$invp_drain + 0.14}] [expr {$en_b_high - 0.1}]

# feed switch straps, odd stripes feed and even stripes vdd
proc feed_stripe {index} {
    global feed_x feed_pitch feed_nf
    return [expr {$feed_x + ($index - $feed_nf / 2.0) * $feed_pitch}]
}
set feed_drain_low [expr {$drv_y + 0.3}]
set feed_drain_high [expr {$drv_y + $feed_half - 0.4}]
set feed_source_low [expr {$drv_y - $feed_half + 0.4}]
set feed_source_high [expr {$drv_y - 0.3}]
set drains {}
set sources {}
for {set index 0} {$index <= $feed_nf} {incr index} {
    if {$index % 2} {
        lappend drains $index
    } else {
        lappend sources $index
    }
}
stripe_straps feed_stripe $drains $feed_drain_low $feed_drain_high
stripe_straps feed_stripe $sources $feed_source_low $feed_source_high

# switch sources and well ring down to the vdd strip, which widens to the pin
set feed_ring [expr {$drv_y - $feed_half - 1.01}]
rect m2 [feed_stripe 0] $vdd_low [feed_stripe $feed_nf] [expr {$feed_source_high + 0.1}]
via via1 [expr {[feed_stripe 0] + 0.1}] [expr {$feed_ring - 0.13}] [expr {[feed_stripe $feed_nf] - 0.1}] [expr {$feed_ring + 0.13}] 0.03
rect m2 $vdd_drop $vdd_low [feed_stripe 0] $vdd_high
rect m2 [feed_stripe 0] $vdd_low $right 4.6

# The feed leaves the drain plate down a 2 um column and runs back under
# the units on a 1.8 um bar, which carry the whole 4.8 mA at ff_hot.
set feed_low 3.8
set feed_high 5.6
set column [expr {$feed_x - $feed_half_x - 2.155}]
rect m2 $column [expr {$feed_drain_low - 0.1}] [expr {[feed_stripe [expr {$feed_nf - 1}]] + 0.3}] [expr {$feed_drain_high + 0.1}]
rect m2 $column $feed_low [expr {$column + 2.0}] [expr {$feed_drain_high + 0.1}]

# switch gates: bar along the top, en_b from its track at the left end
set feed_gate_top [expr {$drv_y + $feed_half + 0.205}]
set feed_first_gate [expr {$feed_x - ($feed_nf - 1) / 2.0 * $feed_pitch}]
set feed_last_gate [expr {$feed_x + ($feed_nf - 1) / 2.0 * $feed_pitch}]
set feed_link [expr {$feed_gate_top + 0.115}]
rect m1 [expr {$feed_first_gate - 0.23}] $feed_gate_top [expr {$feed_last_gate + 0.23}] [expr {$feed_gate_top + 0.23}]
contact via1 $feed_first_gate $feed_link
set en_b_x [expr {$column + 0.6}]
rect m2 [expr {$en_b_x - 0.4}] [expr {$feed_link - 0.18}] [expr {$feed_first_gate + 0.13}] [expr {$feed_link + 0.18}]
stack m2 m3 [expr {$en_b_x - 0.2}] [expr {$feed_link - 0.14}] [expr {$en_b_x + 0.2}] [expr {$feed_link + 0.14}]
rect m3 [expr {$invp_drain - 0.26}] $en_b_low [expr {$en_b_x + 0.26}] $en_b_high
rect m3 [expr {$en_b_x - 0.26}] $en_b_low [expr {$en_b_x + 0.26}] [expr {$feed_link + 0.2}]

# ramp capacitor: en_b up to the top plate on metal 4, clear of the tank
# return, and feed to the bottom plate through a metal 3 tab from the
# drain plate
set plate_link [expr {$feed_first_gate + 1.0}]
rect m2 $feed_first_gate [expr {$feed_link - 0.18}] [expr {$plate_link + 0.21}] [expr {$feed_link + 0.18}]
stack m2 m4 [expr {$plate_link - 0.25}] [expr {$feed_link - 0.25}] [expr {$plate_link + 0.25}] [expr {$feed_link + 0.25}]
rect m4 [expr {$plate_link - 0.5}] [expr {$feed_link - 0.31}] [expr {$plate_link + 0.5}] [expr {$ramp_y + 1.0}]
rect m4 [expr {$plate_link - 0.5}] [expr {$ramp_y - 1.0}] [expr {$ramp_x - 7.5}] [expr {$ramp_y + 1.0}]
set tab_low [expr {$feed_drain_high - 1.3}]
stack m2 m3 [expr {$ramp_x - 4.0}] $tab_low [expr {$ramp_x + 4.0}] [expr {$feed_drain_high - 0.1}]
rect m3 [expr {$ramp_x - 4.2}] [expr {$tab_low - 0.1}] [expr {$ramp_x + 4.2}] [expr {$ramp_y - $ramp_half + 0.3}]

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

# bottom ends: feed stubs down to the feed bar on metal 2, rep2 jumper on
# metal 3, bias stack
foreach index {0 1 3 4 7} {
    stack m1 m2 [expr {[unit_x $index] - 0.8}] [expr {$bottom_low + 0.2}] [expr {[unit_x $index] + 0.8}] [expr {$bottom_high - 0.2}]
    rect m2 [expr {[unit_x $index] - 1.0}] $feed_low [expr {[unit_x $index] + 1.0}] [expr {$bottom_high - 0.14}]
}
rect m2 [expr {[unit_x 0] - 1.0}] $feed_low [expr {$column + 2.0}] $feed_high
foreach index {2 5} {
    stack m1 m3 [expr {[unit_x $index] - 0.6}] [expr {$bottom_low + 0.4}] [expr {[unit_x $index] + 0.6}] [expr {$bottom_high - 0.4}]
}
rect m3 [expr {[unit_x 2] - 0.8}] [expr {$bottom_low + 0.2}] [expr {[unit_x 5] + 0.8}] [expr {$bottom_high - 0.2}]
stack m1 m3 [expr {[unit_x 6] - 0.6}] 6.2 [expr {[unit_x 6] + 0.6}] 7.2
rect m3 [expr {[unit_x 6] - 0.7}] $bias_low [expr {[unit_x 6] + 0.7}] 7.4

# unit ring to the rail
set unit_ring [expr {$unit_x + 4 * $unit_pitch + 0.145}]
rect m1 [expr {$unit_ring - 0.2}] 0.3 [expr {$unit_ring + 0.4}] [expr {$unit_y - $unit_half_y + 1.06}]
via via1 [expr {$unit_ring - 0.1}] 0.4 [expr {$unit_ring + 0.3}] 0.8 0.03

# tank return: bottom plate strip widened to carry via4 up to a metal 5
# plane over the tank capacitors
set tank_strip [expr {$tank_x + $tank_w / 2.0 + 0.41}]
set tank_plane_top [expr {$tank_y + $tank_w + 0.6}]
rect m4 $tank_strip 0 [expr {$tank_strip + 1.5}] [expr {$tank_y + $tank_w + 1.6}]
stack m4 m5 [expr {$tank_strip + 0.1}] 0.3 [expr {$tank_strip + 1.4}] [expr {$tank_plane_top - 0.2}]
rect m5 [expr {$tank_x - $tank_half + 0.2}] 0 [expr {$tank_strip + 1.52}] $tank_plane_top

# capacitor top plates bridged across the gap between units
set couple_plate [expr {$couple_y + $couple_w + 0.605}]
set couple_strip [expr {$couple_x + $couple_w / 2.0 + 0.41}]
set tank_plate [expr {$tank_y + $tank_w + 0.605}]
rect m4 [expr {$couple_x - 14.0}] [expr {$couple_y - 1.1}] [expr {$couple_x + 12.0}] [expr {$couple_y + 1.1}]
rect m4 [expr {$tank_x - 14.0}] [expr {$tank_y - 1.1}] [expr {$tank_x + 12.0}] [expr {$tank_y + 1.1}]

# drv_drain, drv_out and drv_tank to the top edge
rect m4 $drain_x1 [expr {$couple_plate - 1.0}] $drain_x2 $top
rect m4 $couple_strip [expr {$band_top + 1.0}] [expr {$couple_strip + 1.9}] $top
rect m4 [unit_x 3] [expr {$tank_plate - 1.0}] [unit_x 4] $top

# ports
pin rfin m4 0 [expr {$rfin_low + 0.1}] 1.0 [expr {$rfin_high - 0.1}] 1
pin drv_out m4 $couple_strip [expr {$top - 0.5}] [expr {$couple_strip + 1.9}] $top 2
pin drv_drain m4 $drain_x1 [expr {$top - 0.5}] $drain_x2 $top 3
pin drv_tank m4 [unit_x 3] [expr {$top - 0.5}] [unit_x 4] $top 4
pin en m1 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] 0.5 5
pin vdd m2 [expr {$right - 0.5}] $vdd_low $right 4.6 6
pin vss m5 0 0 $right 2.4 7

select top cell
gds write pa_driver.gds
quit -noprompt
