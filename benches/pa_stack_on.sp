pa_stack drain-to-ground resistance with both devices fully on
* both gates and vg1 at their supplies, a fixed current forced into the drain
vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vgate gate 0 {vdd}
vbias vg1 0 {vdd}
vcasc vg2 0 {vpa}
idrain 0 drain 20m
rload rfout 0 50
rrep vpa rep_top 10k
rsense vpa sense 1k

xdut gate vg1 vg2 drain rfout rep_top sense 0 pa_stack

.control
op
let on_ohm = v(drain) / 20m
print on_ohm
.endc
.end
