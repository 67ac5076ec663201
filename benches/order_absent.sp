foghorn-drive supply order, vpa rising while vdd is absent
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

* Both supplies follow a bench control node, so that the operating point
* after the transient can be taken with vdd absent. With vdd_open set the
* absent rail is left floating behind 1 Gohm instead of held at 0 V.
.param vdd_open = 0
.param rail_open = {vdd_open}
.param rail_source = {rail_open > 0.5 ? 1e9 : 1e-3}
bvdd vdd_source 0 v = {vdd} * v(vdd_on)
rvdd vdd_source vdd {rail_source}
vvdd_on vdd_on 0 dc 0
bvpa vpa 0 v = {vpa} * v(vpa_on)
vvpa_on vpa_on 0 dc 1 pwl(0 0 1u 1)
rrefsup vdd refsup 10
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ren vdd en 100
rsel sel 0 1k
ratest atest 0 100meg

rsource rfin 0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xload rfout load 0 bench_load

.control
set filetype=ascii
echo "tstop 3e-6" > order_absent.meta
tran 2n 3u 0 5n
write order_absent.raw
op
write order_absent_op.raw
echo "end of order_absent bench"
.endc
.end
