foghorn-drive supply current in power-down
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 0
rsel sel 0 1k
ratest atest 0 100meg

rsource rfin 0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xload rfout load 0 bench_load

.control
set filetype=ascii
echo "tstop 400e-9" > powerdown.meta
tran 1n 400n
linearize v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(load)
write powerdown.raw v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(load)
echo "end of powerdown bench"
.endc
.end
