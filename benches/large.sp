foghorn-drive output power and efficiency at the compression drive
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

* ramped tone behind the 50 ohm of port 1, amplitude set after the gain step
vamplitude amplitude 0 dc 0
bdrive source 0 v = v(amplitude) * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let drive_dbm = 11 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
echo "frequency 2.44e9" > large.meta
echo "tstop 40e-9" >> large.meta
echo "gain_db $&gain_db" >> large.meta
echo "drive_dbm $&drive_dbm" >> large.meta

tran 2p 40n 24n 4p
linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
write large.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
echo "end of large bench"
.endc
.end
