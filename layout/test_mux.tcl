# Devices sit in five bands. Each terminal rises on an m3 stub to its net's
# m4 track over the band, and m3 spines on the left join a net's tracks.

# transistors: total width, length, fingers (um)
set nlogic   {2 0.5 1}
set ninv     {1 0.5 1}
set plogic   {2 0.5 1}
set npass    {4 0.5 1}
set ppass    {8 0.5 2}
set npass_iq {20 0.5 4}
set ppass_iq {40 0.5 8}
set nshift   {4 0.5 1}
set pshift   {0.5 1 1}
set nsense   {1 1 1}
set nlost    {4 0.5 1}
set ncasoff  {1 0.5 1}
set pdrop    {1 1 1}
set psense   {0.5 20 1}
set pswitch  {100 0.5 10}
set pbleed   {0.5 4 1}
set ncasbias {160 0.5 16}
set ncascode {20 0.5 2}

# mirror: each half of M32 is eight units of 20/2, M33 one unit between them
set mirror_half {160 2 8}
set mirror_unit {20 2 1}

# resistors: segment length, segments; delay capacitors: w, l
set rdelay {10 10}
set rbleed {20 100}
set cdelay {10 10}

drc off
load test_mux -silent

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here bands.tcl]

# Delay capacitor at the right end of a band. Its top plate meets the
# net's track, and the bottom plate reaches the vss track on an m3 ear at
# its left edge, because m3 must keep 1.34 um from the plate (capm.11).
proc delay_cap {name net} {
    global cursor band band_bottom cdelay caps block_right
    set left [expr {$cursor + 2.5}]
    place $left $band_bottom
    lassign $cdelay width length
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
    set caps($band) [list $net $left]
    set block_right [expr {max($block_right, $left + $width + 2.0)}]
}

proc cap_ties {name} {
    global caps track_y track_span
    lassign $caps($name) net left
    lappend track_span($name,$net) [expr {$left + 1.5}]
    set ear_y $track_y($name,vss)
    set ear_x [expr {$left - 0.6}]
    rect m3 [expr {$ear_x - 0.21}] [expr {$ear_y - 0.16}] [expr {$left + 0.2}] [expr {$ear_y + 0.16}]
    contact via3 $ear_x $ear_y
    lappend track_span($name,vss) $ear_x
}

# bands from the bottom up
set spine_left 0.5
set device_left 12.0
set band_gap 0.6
set margin 1.5
set block_right 0

# one band for each select: delay resistor first, so that its vss and
# delay tracks run low enough to meet the capacitor
set level 0.0
foreach {channel input r c nand_a nand_b inv_n pass_n nand_pa nand_pb inv_p pass_p} {
    det det R1 C1 M1 M2 M6 M7 M3 M4 M5 M8
    ref ref R2 C2 M9 M10 M14 M15 M11 M12 M13 M16
} {
    begin_band $channel [expr {$level + $margin}]
    group 0 [list [list res $r - $rdelay [list ring vss b0 delay_$channel b9 sel_$channel]]]
    group $ring_gap [list \
        [list mos $nand_a nfet_g5v0d10v5 $nlogic [list S nand_$channel G sel_$channel D on_b_$channel]] \
        [list mos $nand_b nfet_g5v0d10v5 $nlogic [list S vss G delay_$channel D nand_$channel]] \
        [list mos $inv_n nfet_g5v0d10v5 $ninv [list S vss G on_b_$channel D on_$channel]] \
        [list mos $pass_n nfet_g5v0d10v5 $npass [list S $input G on_$channel D atest B vss]] ]
    group $well_gap [list \
        [list mos $nand_pa pfet_g5v0d10v5 $plogic [list S vdd G sel_$channel D on_b_$channel]] \
        [list mos $nand_pb pfet_g5v0d10v5 $plogic [list S vdd G delay_$channel D on_b_$channel]] \
        [list mos $inv_p pfet_g5v0d10v5 $plogic [list S vdd G on_b_$channel D on_$channel]] \
        [list mos $pass_p pfet_g5v0d10v5 $ppass [list S $input G on_b_$channel D atest B vdd]] ]
    delay_cap $c delay_$channel
    set band_top($channel) [tracks $channel $level [expr {max($band_peak + $margin, $band_bottom + [lindex $cdelay 1] + 1.8)}]]
    stubs $channel
    cap_ties $channel
    set level [expr {$band_top($channel) + $band_gap}]
}

# iq select and its pass gate, which the vpa latch drives
begin_band iq [expr {$level + $margin}]
group 0 [list [list res R3 - $rdelay {ring vss b0 delay_iq b9 sel_iq}]]
group $ring_gap [list \
    [list mos M17 nfet_g5v0d10v5 $nlogic {S nand_iq G sel_iq D on_b_iq}] \
    [list mos M18 nfet_g5v0d10v5 $nlogic {S vss G delay_iq D nand_iq}] \
    [list mos M22 nfet_g5v0d10v5 $ninv {S vss G on_b_iq D on_iq}] \
    [list mos M23 nfet_g5v0d10v5 $npass_iq {S iq_out G mirror_on D atest B vss}] ]
group $well_gap [list \
    [list mos M19 pfet_g5v0d10v5 $plogic {S vdd G sel_iq D on_b_iq}] \
    [list mos M20 pfet_g5v0d10v5 $plogic {S vdd G delay_iq D on_b_iq}] \
    [list mos M21 pfet_g5v0d10v5 $plogic {S vdd G on_b_iq D on_iq}] \
    [list mos M24 pfet_g5v0d10v5 $ppass_iq {S iq_out G mirror_on_b D atest B vdd}] ]
delay_cap C3 delay_iq
set band_top(iq) [tracks iq $level [expr {max($band_peak + $margin, $band_bottom + [lindex $cdelay 1] + 1.8)}]]
stubs iq
cap_ties iq
set level [expr {$band_top(iq) + $band_gap}]

# level shifter, vdd-loss sense, supply switch and cascode
begin_band shift [expr {$level + $margin}]
group 0 [list \
    [list mos M27 nfet_g5v0d10v5 $nshift {S vss G on_iq D mirror_on_b}] \
    [list mos M28 nfet_g5v0d10v5 $nshift {S vss G on_b_iq D mirror_on}] \
    [list mos M40 nfet_g5v0d10v5 $nlost {S vss G vdd_lost D mirror_on}] \
    [list mos M39 nfet_g5v0d10v5 $nsense {S vss G vdd D vdd_lost B vss}] \
    [list mos M36 nfet_g5v0d10v5 $ncascode {S iq_out G cascode_gate D iq_high}] \
    [list mos M35 nfet_g5v0d10v5 $ncasbias {S vdd G cascode_gate D cascode_gate}] \
    [list mos M41 nfet_g5v0d10v5 $ncasoff {S vss G mirror_on_b D cascode_gate}] ]
group $well_gap [list \
    [list mos M29 pfet_g5v0d10v5 $pshift {S vpa G mirror_on D mirror_on_b}] \
    [list mos M30 pfet_g5v0d10v5 $pshift {S vpa G mirror_on_b D mirror_on}] \
    [list mos M37 pfet_g5v0d10v5 $pdrop {S vpa G sense_drop D sense_drop}] \
    [list mos M38 pfet_g5v0d10v5 $psense {S sense_drop G vdd D vdd_lost}] \
    [list mos M34 pfet_g5v0d10v5 $pbleed {S mirror_top G sense D cascode_gate}] \
    [list mos M31 pfet_g5v0d10v5 $pswitch {S vpa G mirror_on_b D mirror_top B vpa}] ]
set band_top(shift) [tracks shift $level [expr {$band_peak + $margin}]]
stubs shift
set level [expr {$band_top(shift) + $band_gap}]

# Sense mirror, common-centroid: eight units of M32 on each side of M33,
# and a unit dummy at each end, shorted off to vpa.
begin_band mirror [expr {$level + $margin}]
group 0 [list [list res R4 - $rbleed {ring vss b0 iq_out b99 vss}]]
group $well_gap [list \
    [list mos MDUMMY_1 pfet_g5v0d10v5 $mirror_unit {S vpa G vpa D vpa}] \
    [list mos M32_1 pfet_g5v0d10v5 $mirror_half {S mirror_top G sense D sense}] \
    [list mos M33 pfet_g5v0d10v5 $mirror_unit {S mirror_top G sense D iq_high B vpa}] \
    [list mos M32_2 pfet_g5v0d10v5 $mirror_half {S mirror_top G sense D sense}] \
    [list mos MDUMMY_2 pfet_g5v0d10v5 $mirror_unit {S vpa G vpa D vpa}] ]
set band_top(mirror) [tracks mirror $level [expr {$band_peak + $margin}]]
stubs mirror

# spines
set bands {det ref iq shift mirror}
set spine_x [spines $bands [band_order $bands]]
if {$spine_x + 1.0 > $device_left} {
    puts "spines reach $spine_x um, past the devices at $device_left um"
}

# substrate ring, tied to the vss spine
lassign [substrate_ring [expr {$block_right + 2.0}] [expr {$band_top(mirror) + 0.8}] det] \
    outer_left outer_bottom outer_right outer_top

# tracks and port labels
track_pins $bands {atest det ref sense sel_det sel_ref sel_iq vpa vdd vss}

puts [format "test_mux %.2f um by %.2f um" \
    [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}]]
gds write test_mux.gds
quit -noprompt
