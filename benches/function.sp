foghorn-drive whole circuit from power-down at the compression drive
.include spice/coil.spice
.include spice/bench_load.spice
.include spice/foghorn_core.spice
.include spice/foghorn_drive.spice
.include spice/test_ctrl_cosim.spice
.include benches/frames.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven enable_source 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
renable enable_source en 100
vreset reset_source 0 pwl(0 0 50n 0 51n {vdd})
rreset reset_source test_rst_n 100
xframes test_clk test_csn test_din 0 frames_det
ratest atest 0 10meg

* ramped tone from 1.5 us, after the bias has settled and the detector is routed
vamplitude amplitude 0 dc 0
bdrive source 0 v = v(amplitude) * min(max((time - 1.5u) / 3n, 0), 1) * sin(2 * pi * 2.44e9 * time)

* a 30 GHz sine across a lone capacitor holds ngspice's truncation-error
* step near 2.5 ps once the tone starts, with no breakpoints to cut it,
* and leaves it coarse over the power-up before it
vpace pace 0 sin(0 1 30g 1.49u)
cpace pace 0 1p
vport1 rfin source dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest test_clk test_csn test_din test_rst_n foghorn_drive
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let drive_dbm = 11 - gain_db
let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
echo "frequency 2.44e9" > function.meta
echo "tstop 1.54e-6" >> function.meta
echo "gain_db $&gain_db" >> function.meta
echo "drive_dbm $&drive_dbm" >> function.meta

tran 4p 1.54u 1.49u 1n
linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(atest) v(xdut.xcore.vg1) v(xdut.xcore.vg2)
write function.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(atest) v(xdut.xcore.vg1) v(xdut.xcore.vg2)
echo "end of function bench"
.endc
.end
