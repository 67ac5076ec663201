foghorn-drive supply order, vdd collapsing while vpa stays up
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

* vdd falls to nothing from the running state, with en, the reference and
* the select lines on it; the operating point after the transient is taken
* with vdd gone
bvdd vdd 0 v = {vdd} * v(vdd_on)
vvdd_on vdd_on 0 dc 0 pwl(0 1 2u 1 3u 0)
vpa vpa 0 {vpa}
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
echo "tstop 5e-6" > order_collapse.meta
tran 2n 5u 0 5n
write order_collapse.raw
op
write order_collapse_op.raw
echo "end of order_collapse bench"
.endc
.end
