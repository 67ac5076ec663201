# Devices sit in five bands. Each terminal rises on an m3 stub to its net's
# m4 track over the band, and m3 spines on the left join a net's tracks.

# transistors: total width, length, fingers (um)
set pfol_part {150 1 15}
set pref     {20 1 2}
set prep     {70 1 7}
set pidle    {60 1 6}
set ptail    {20 1 2}
set psetload {20 1 2}
set pboff    {1 0.5 1}
set pls      {0.5 1 1}
set pinput   {20 0.5 4}
set nload    {8 1 2}
set nref     {16 1 4}
set nrefen   {40 0.5 4}
set nidle_part {5 0.15 1}
set nidle_parts 12
set nfeed    {16 1 4}
set ndet     {8 1 2}
set nshift   {4 1 1}
set ndiv     {4 0.5 1}
set ntrack   {40 0.5 4}
set nvg2off  {4 0.5 1}
set nls      {4 0.5 1}
set ninv5    {1 0.5 1}
set nsense   {2 0.5 1}
set nvg2lost {4 0.5 1}
set nvg1lost {2 0.5 1}
set nlslost  {4 0.5 1}
set pvg2_part {40 0.5 20}
set pshift   {2 0.5 1}
set psetshift {8 0.5 4}
set pset     {32 0.5 16}
set pinv5    {2 0.5 1}
set psense   {0.5 8 1}
set ppass    {2 0.5 1}
set pdet_mirror {4 1 1}
set pdoff    {1 0.5 1}
set pinv     {3 0.5 1}
set pinv3    {2 1 1}
set pnor     {6 0.5 1}
set pnand    {3 0.5 1}
set npass    {1 0.5 1}
set nvg1off  {4 0.5 1}
set nidleoff {1 0.5 1}
set ninv     {1 0.5 1}
set ninv3    {1 1 1}
set nnand    {2 0.5 1}

# resistors: segment length, segments; capacitor: w, l
set rdelay {22.6 10}
set rsense {2.2 1}
set rtop   {15.9 1}
set rlow   {18 2}
set rset   {31.15 2}
set rbot   {34.4 2}
set rbypass {30.5 10}
set cdelay {30 30}

# area for the supply sense, under the level shifter and the vg2 clamp
set spare_width 30.0

drc off
load pa_bias -silent

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here bands.tcl]

# bands from the bottom up
set spine_left 0.5
set device_left 21.0
set band_gap 0.6
set margin 1.5
set block_right 0

# band E: delay line, sense resistor, divider, capacitor
begin_band E $margin
group 0 [list \
    [list res RDELAY - $rdelay {b0 en_buf b9 delay_rc ring vss}] \
    [list res RSENSE - $rsense {b0 rep_top t0+ setpoint}] ]
group 1.0 [list \
    [list res RTOP - $rtop {b0 vpa t0+ tap}] \
    [list res RLOW - $rlow {b0 tap b1 track}] \
    [list res RBYPASS - $rbypass {b0 tap b9 divider_off}] \
    [list res RSET - $rset {b0 vpa b1 setref}] \
    [list res RBOT - $rbot {b0 setref b1 divider_off}] ]

# supply sense and its clamps
set spare_left [expr {$cursor + 1.0}]
set spare_bottom $band_bottom
set cursor $spare_left
group 0 [list \
    [list mos MNSENSE nfet_g5v0d10v5 $nsense {S vss G vdd D vdd_lost B vss}] \
    [list mos MNVG2LOST nfet_g5v0d10v5 $nvg2lost {S vss G vdd_lost D vg2}] \
    [list mos MNVG1LOST nfet_g5v0d10v5 $nvg1lost {S vss G vdd_lost D vg1}] \
    [list mos MNLSLOST nfet_g5v0d10v5 $nlslost {S vss G vdd_lost D run_hv}] ]
group $hvi_gap [list [list mos MPSENSE pfet_g5v0d10v5 $psense {S vpa G vdd D vdd_lost B vpa}]]
set spare_used [expr {$cursor - $spare_left}]
if {$spare_used > $spare_width} {
    puts "supply sense takes $spare_used um, past its $spare_width um"
}

# The bottom plate keeps 1.34 um from unrelated m3 (capm.11). Its vss track
# ends on an m3 ear at the left edge, and only delay_rc runs onto the top plate.
set cap_left [expr {$spare_left + $spare_width + 2.5}]
place $cap_left $band_bottom
lassign $cdelay cap_width cap_length
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CDELAY w $cap_width l $cap_length
set cap_right [expr {$cap_left + $cap_width + 2.0}]
set band_top(E) [tracks E 0.5 [expr {max($band_peak + $margin, $band_bottom + $cap_length + 1.8)}]]
stubs E
lappend track_span(E,delay_rc) [expr {$cap_left + 1.5}]
set ear_y $track_y(E,vss)
set ear_x [expr {$cap_left - 0.6}]
rect m3 [expr {$ear_x - 0.21}] [expr {$ear_y - 0.16}] [expr {$cap_left + 0.2}] [expr {$ear_y + 0.16}]
contact via3 $ear_x $ear_y
lappend track_span(E,vss) $ear_x

# band D: thin-oxide logic, level shifter and vg2 clamp
set level [expr {$band_top(E) + $band_gap}]
begin_band D [expr {$level + $margin}]
group 0 [list \
    [list mos MPDREF pfet_g5v0d10v5 $pdet_mirror {S vdd G dbias D dbias}] \
    [list mos MPDOUT pfet_g5v0d10v5 $pdet_mirror {S vdd G dbias D ibias_det}] \
    [list mos MPPASS pfet_g5v0d10v5 $ppass {S iref G run_hv_b D nbias}] \
    [list mos MPDOFF pfet_g5v0d10v5 $pdoff {S vdd G early D dbias}] \
    [list mos MPINV1 pfet_g5v0d10v5 $pinv {S vdd G en D en_b}] \
    [list mos MPINV2 pfet_g5v0d10v5 $pinv {S vdd G en_b D en_buf}] \
    [list mos MPINV3 pfet_g5v0d10v5 $pinv3 {S vdd G delay_rc D delay_b}] \
    [list mos MPINV4 pfet_g5v0d10v5 $pinv {S vdd G delay_b D delay}] \
    [list mos MPNOR1 pfet_g5v0d10v5 $pnor {S vdd G en_buf D nor_mid}] \
    [list mos MPNOR2 pfet_g5v0d10v5 $pnor {S nor_mid G delay D early_b}] \
    [list mos MPNAND1 pfet_g5v0d10v5 $pnand {S vdd G en_buf D late_b}] \
    [list mos MPNAND2 pfet_g5v0d10v5 $pnand {S vdd G delay D late_b B vdd}] ]
set cursor [expr {max($cursor + $well_gap, $spare_left + 2.0)}]
group 0 [list \
    [list mos MNVG2OFF nfet_g5v0d10v5 $nvg2off {S vss G early_b D vg2}] \
    [list mos MNLS1 nfet_g5v0d10v5 $nls {S vss G early D run_hv_b}] \
    [list mos MNLS2 nfet_g5v0d10v5 $nls {S vss G early_b D run_hv B vss}] ]
group $hvi_gap [list \
    [list mos MPLS1 pfet_g5v0d10v5 $pls {S vpa G run_hv D run_hv_b}] \
    [list mos MPLS2 pfet_g5v0d10v5 $pls {S vpa G run_hv_b D run_hv B vpa}] ]
group $well_gap [list \
    [list mos MNINV5 nfet_g5v0d10v5 $ninv5 {S vss G early_b D early B vss}] \
    [list mos MNPASS nfet_g5v0d10v5 $npass {S nbias G run_hv D iref}] \
    [list mos MNBOFF nfet_g5v0d10v5 $npass {S vss G early_b D nbias}] \
    [list mos MNVG1OFF nfet_g5v0d10v5 $nvg1off {S vg1_idle G late_b D vg1}] \
    [list mos MNIDLEOFF nfet_g5v0d10v5 $nidleoff {S vss G early_b D vg1_idle}] \
    [list mos MNINV1 nfet_g5v0d10v5 $ninv {S vss G en D en_b}] \
    [list mos MNINV2 nfet_g5v0d10v5 $ninv {S vss G en_b D en_buf}] \
    [list mos MNINV3 nfet_g5v0d10v5 $ninv3 {S vss G delay_rc D delay_b}] \
    [list mos MNINV4 nfet_g5v0d10v5 $ninv {S vss G delay_b D delay}] \
    [list mos MNNOR1 nfet_g5v0d10v5 $ninv {S vss G en_buf D early_b}] \
    [list mos MNNOR2 nfet_g5v0d10v5 $ninv {S vss G delay D early_b}] \
    [list mos MNNAND1 nfet_g5v0d10v5 $nnand {S nand_mid G en_buf D late_b}] \
    [list mos MNNAND2 nfet_g5v0d10v5 $nnand {S vss G delay D nand_mid B vss}] ]
set band_top(D) [tracks D $level [expr {$band_peak + $margin}]]
stubs D

# band C: pfets in wells of their own sources
set level [expr {$band_top(D) + $band_gap}]
begin_band C [expr {$level + $margin}]
group 0 [list \
    [list mos MPVG2_1 pfet_g5v0d10v5 $pvg2_part {S vg2 G shift D vss}] \
    [list mos MPVG2_2 pfet_g5v0d10v5 $pvg2_part {S vg2 G shift D vss B vg2}] \
    [list mos MPVG2_3 pfet_g5v0d10v5 $pvg2_part {S vg2 G shift D vss}] ]
group $well_gap [list [list mos MPSHIFT pfet_g5v0d10v5 $pshift {S tap G shift D shift B tap}]]
group $well_gap [list [list mos MPSETSHIFT pfet_g5v0d10v5 $psetshift \
    {S setref G setshift D setshift B setref}]]
group $well_gap [list [list mos MPSET pfet_g5v0d10v5 $pset {S setpoint G setshift D vss B setpoint}]]
group $well_gap [list [list mos MPINV5 pfet_g5v0d10v5 $pinv5 {S vdd G early_b D early B vdd}]]
set band_top(C) [tracks C $level [expr {$band_peak + $margin}]]
stubs C

# band B: OTA, nbias mirror and idle diode
# The idle diode is drawn as single-finger parts, because the generator
# alternates gate contacts top and bottom on 0.15 um gates with more than
# one finger.
set level [expr {$band_top(C) + $band_gap}]
begin_band B [expr {$level + $margin}]
set idle_diode {}
for {set part 1} {$part <= $nidle_parts} {incr part} {
    lappend idle_diode [list mos MNIDLE_$part nfet_01v8 $nidle_part \
        {S vss G vg1_idle D vg1_idle}]
}
group 0 [list \
    [list mos MPINP pfet_g5v0d10v5 $pinput {S tail G rep_top D ota_m B tail}] \
    [list mos MPINN pfet_g5v0d10v5 $pinput {S tail G setpoint D vg1}] ]
group $hvi_gap [list \
    [list mos MNLOAD nfet_g5v0d10v5 $nload {S vss G ota_m D ota_m B vss}] \
    [list mos MNOUT nfet_g5v0d10v5 $nload {S vss G ota_m D vg1}] \
    [list mos MNSHIFT nfet_g5v0d10v5 $nshift {S vss G nbias D shift}] \
    [list mos MNFEED nfet_g5v0d10v5 $nfeed {S vss G nbias D pbias}] \
    [list mos MNREF nfet_g5v0d10v5 $nref {D iref G iref S ref_low}] \
    [list mos MNREFEN nfet_g5v0d10v5 $nrefen {D ref_low G early S vss}] \
    {*}$idle_diode \
    [list mos MNDET nfet_g5v0d10v5 $ndet {S vss G nbias D dbias}] \
    [list mos MNSETSHIFT nfet_g5v0d10v5 $nshift {S vss G nbias D setshift}] \
    [list mos MNDIV nfet_g5v0d10v5 $ndiv {S vss G run_hv D divider_off}] \
    [list mos MNTRACK nfet_g5v0d10v5 $ntrack {S divider_off G track D track}] ]
set band_top(B) [tracks B $level [expr {$band_peak + $margin}]]
stubs B

# band A: pbias mirror in one vpa well
set level [expr {$band_top(B) + $band_gap}]
begin_band A [expr {$level + $margin}]
group 0 [list \
    [list mos MPFOL_1 pfet_g5v0d10v5 $pfol_part {S vpa G pbias D vg2 B vpa}] \
    [list mos MPSETLOAD pfet_g5v0d10v5 $psetload {S vpa G pbias D setpoint}] \
    [list mos MPREF pfet_g5v0d10v5 $pref {S vpa G pbias D pbias}] \
    [list mos MPREP pfet_g5v0d10v5 $prep {S vpa G pbias D rep_top}] \
    [list mos MPIDLE pfet_g5v0d10v5 $pidle {S vpa G pbias D vg1_idle}] \
    [list mos MPTAIL pfet_g5v0d10v5 $ptail {S vpa G pbias D tail}] \
    [list mos MPFOL_2 pfet_g5v0d10v5 $pfol_part {S vpa G pbias D vg2}] \
    [list mos MPBOFF pfet_g5v0d10v5 $pboff {S vpa G run_hv D pbias}] ]
set band_top(A) [tracks A $level [expr {$band_peak + $margin}]]
stubs A

# spines
set bands {E D C B A}
set spine_x [spines $bands [band_order $bands]]
if {$spine_x + 1.0 > $device_left} {
    puts "spines reach $spine_x um, past the devices at $device_left um"
}

# substrate ring, tied to the vss spine
set block_right [expr {max($block_right, $cap_right)}]
lassign [substrate_ring [expr {$block_right + 1.0}] [expr {$band_top(A) + 0.8}] E] \
    outer_left outer_bottom outer_right outer_top

# tracks and port labels
track_pins $bands {iref en rep_top vg1 vg2 ibias_det vpa vdd vss}

puts [format "pa_bias %.2f um by %.2f um, supply sense %.1f um of %.1f um at (%.2f, %.2f)" \
    [expr {$outer_right - $outer_left}] [expr {$outer_top - $outer_bottom}] $spare_used \
    $spare_width $spare_left $spare_bottom]
gds write pa_bias.gds
quit -noprompt
