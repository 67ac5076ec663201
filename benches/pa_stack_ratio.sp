pa_stack current ratio of the output stack against its replica and sense copy
* the divider puts vg1 at 0.74 V at tt, where M1 carries about 5 mA
vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
rbias_top vdd vg1 20k
rbias_bot vg1 0 {20k * 0.74 / ({vdd} - 0.74)}
ecasc casc_src 0 vpa 0 0.72
rcasc casc_src vg2 1k

* drain, replica and sense held at 0.47 vpa, series resistors scaled for equal drops
ehold hold 0 vpa 0 0.47
vmain hold main_meter 0
rmain main_meter drain 1
vrep hold rep_meter 0
rrep rep_meter rep_top 50
vsense hold sense_meter 0
rsense sense_meter sense 6.25
rload rfout 0 50

xdut gate vg1 vg2 drain rfout rep_top sense 0 pa_stack

.control
op
let main_ma = i(vmain) * 1e3
let rep_ua = i(vrep) * 1e6
let ratio = i(vmain) / i(vrep)
let sense_ratio = i(vmain) / i(vsense)
print main_ma rep_ua ratio sense_ratio
.endc
.end
