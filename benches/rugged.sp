foghorn-drive device stress into a 2:1 load mismatch, 3 dB above the compression drive
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice

.param phase = 0
.param angle = {phase}
.param line_delay = {(540 - angle) / (720 * 2.44e9)}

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

* The mismatch is 25 ohm (port 2 and rfar in parallel, reflection -1/3)
* at the end of a 50 ohm line 0.25 to 0.75 wavelengths long, so the
* reflection at the load plane is 1/3 at the angle phase. rfar stays open
* for the gain step, which then sees a matched line.
tline load 0 far 0 z0 = 50 td = {line_delay}
vport2 far 0 dc 0 ac 0 portnum 2 z0 50
rfar far 0 1e12

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let drive_dbm = 14 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
alter rfar = 50
echo "frequency 2.44e9" > rugged.meta
echo "tstop 40e-9" >> rugged.meta
echo "gain_db $&gain_db" >> rugged.meta
echo "drive_dbm $&drive_dbm" >> rugged.meta

tran 2p 40n 30n 4p
shell tclsh $ROOT/meas/peaks.tcl peaks.control
source peaks.control
linearize v(source) v(load) v(far) v(xdut.vg1) v(xdut.vg2) v(xdut.drain) v(xdut.xstack.mid)
write rugged.raw v(source) v(load) v(far) v(xdut.vg1) v(xdut.vg2) v(xdut.drain) v(xdut.xstack.mid)
echo "end of rugged bench"
.endc
.end
