foghorn-drive start-up from power-down
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source en 100
rsel sel 0 1k
ratest atest 0 100meg

rsource rfin 0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xload rfout load 0 bench_load

.control
set filetype=ascii
echo "tstop 11e-6" > startup.meta
echo "edge 1e-6" >> startup.meta
tran 2n 11u 0 5n
linearize vpa#branch v(xdut.vg1) v(xdut.vg2)
write startup.raw vpa#branch v(xdut.vg1) v(xdut.vg2)
echo "end of startup bench"
.endc
.end
