foghorn-drive device stress while en rises, 3 dB above the compression drive
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
* en rises with the tone on, and the run lasts past the vg1 release
ven enable_source 0 dc {vdd} pwl(0 0 30n 0 31n {vdd})
renable enable_source en 100
rsel sel 0 1k
ratest atest 0 100meg

* ramped tone behind the 50 ohm of port 1, amplitude set after the gain step
vamplitude amplitude 0 dc 0
bdrive source 0 v = v(amplitude) * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50

xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

* the tone runs throughout, so the largest step of 16 ps (25 a period)
* holds over the whole transient
.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let drive_dbm = 14 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
echo "frequency 2.44e9" > edge_rise.meta
echo "tstop 0.8e-6" >> edge_rise.meta
echo "tone_stop 25e-9" >> edge_rise.meta
echo "gain_db $&gain_db" >> edge_rise.meta
echo "drive_dbm $&drive_dbm" >> edge_rise.meta

tran 16p 0.8u 0 16p
shell tclsh $ROOT/meas/peaks.tcl peaks.control
source peaks.control
write edge_rise.raw v(source) v(xdut.vg1) v(xdut.vg2)
echo "end of edge_rise bench"
.endc
.end
