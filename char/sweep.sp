foghorn-drive power sweep at the typical corner
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 {vdd}
rsel sel 0 1k
ratest atest 0 100meg

* fourteen 2 dB steps of 25 ns, from 20 dB under the compression drive
vstart start 0 dc 0
bdrive source 0 v = v(start) * pow(10, min(floor(time / 25n), 13) * 0.1)
+ * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
echo "gain_db = $&gain_db"
let drive_dbm = -9 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vstart dc = $&open_circuit
echo "frequency 2.44e9" > sweep.meta
echo "tstop 350e-9" >> sweep.meta
echo "gain_db $&gain_db" >> sweep.meta
echo "drive_dbm $&drive_dbm" >> sweep.meta
echo "steps 14" >> sweep.meta
echo "step_time 25e-9" >> sweep.meta
echo "step_db 2" >> sweep.meta

tran 4p 350n 0 4p
linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch
write sweep.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch
echo "end of sweep bench"
.endc
.end
