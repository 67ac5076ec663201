foghorn-drive output power and efficiency at the compression drive in the package
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice
.include spice/package.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 {vdd}
rsel sel die_vss 1k
ratest atest 0 100meg

* ramped tone behind the 50 ohm of port 1, amplitude set after the gain step
vamplitude amplitude 0 dc 0
bdrive source 0 v = v(amplitude) * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50
xdut die_rfin rfout die_vpa die_vdd die_vdd_drv die_vss die_vss_pa die_vss_drv iref en atest sel sel sel foghorn_core
xpackage rfin die_rfin vpa die_vpa vdd die_vdd die_vdd_drv die_vss die_vss_pa die_vss_drv package
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let drive_dbm = 11 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
echo "frequency 2.44e9" > package_large.meta
echo "tstop 40e-9" >> package_large.meta
echo "gain_db $&gain_db" >> package_large.meta
echo "drive_dbm $&drive_dbm" >> package_large.meta

tran 2p 40n 24n 4p
linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
write package_large.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(xdut.vg1) v(xdut.vg2)
echo "end of package_large bench"
.endc
.end
