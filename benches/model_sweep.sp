foghorn-drive drive sweep for the envelope model fit
.include @header
.include @netlist
.include @root/spice/coil.spice
.include @root/spice/bench_load.spice
.include @root/spice/foghorn_core.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 {vdd}
rsel sel 0 1k
ratest atest 0 100meg

* ramped tone behind the 50 ohm of port 1, amplitude set for each point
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
echo "frequency 2.44e9" > model_sweep.meta
echo "tstop 40e-9" >> model_sweep.meta
echo "gain_db $&gain_db" >> model_sweep.meta
echo "drive_dbm $&drive_dbm" >> model_sweep.meta
set compression = "$&drive_dbm"
destroy all

* each point starts from the operating point, as the large bench does;
* the largest step is 8 ps (51 points a period), where the large bench
* takes 4 ps: 0.04 dB lower at tt in half the time
set index = 0
foreach offset @offsets
  let point_dbm = $compression + $offset
  let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(point_dbm / 10))
  alter vamplitude dc = $&open_circuit
  tran 4p 40n 24n 8p
  linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
  write model_point_{$index}.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
  echo "drive_$index $&point_dbm" >> model_sweep.meta
  let next = $index + 1
  set index = "$&next"
  destroy all
end
echo "points $index" >> model_sweep.meta
rusage time
echo "end of model sweep"
.endc
.end
