pa_bias vg2 divider and follower against vpa

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
iref refsup iref 20u
ven en_drive 0 pwl(0 0 100n 0 110n {vdd})
ren en_drive en 10k

* replica stand-in, sized for 70 uA at 0.47 vpa
rrep rep_top 0 {0.47 * vpa / 70u}
cvg1 vg1 0 4p
cvg2 vg2 0 60p
xdetload ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4

xdut iref en rep_top vg1 vg2 ibias_det vpa vdd 0 pa_bias

.control
tran 1n 5u 0 1n
let ratio = v(vg2) / v(vpa)
let vg2_ratio = ratio[length(ratio) - 1]
let vg2_final = v(vg2)[length(ratio) - 1]
echo "vg2_ratio = $&vg2_ratio"
echo "vg2 at end $&vg2_final V"
.endc
.end
