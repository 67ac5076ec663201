foghorn-drive drain load line against the series match coil
.include spice/coil.spice
.include spice/bench_load.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 {vdd}

* the core's rf path and bias as in foghorn_core, with the drain brought out
* so that the load it sees can be measured
vamplitude amplitude 0 dc 0
bdrive source 0 v = v(amplitude) * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50
xdriver rfin drv_out drv_drain drv_tank en vdd 0 pa_driver
xtank drv_tank drv_drain coil l=7.5n
xstack drv_out vg1 vg2 drain rfout rep_top sense 0 pa_stack
xchoke vpa drain coil l=8n
xbias iref en rep_top vg1 vg2 ibias_det vpa vdd 0 pa_bias
xdetector drain det ref ibias_det en vdd 0 det_env
cpad_rfin rfin 0 0.2p
cpad_rfout rfout 0 0.2p
cwire_drain drain 0 50f
xmatch rfout load 0 bench_match lser={lser}
vport2 load 0 dc 0 ac 0 portnum 2 z0 50
iprobe 0 drain dc 0 ac 0

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
echo "gain_db = $&gain_db"
let drive_dbm = 11 - gain_db

let open_circuit = sqrt(8 * 50 * 1e-3 * 10^(drive_dbm / 10))
alter vamplitude dc = $&open_circuit
echo "frequency 2.44e9" > loadline.meta
echo "tstop 40e-9" >> loadline.meta
echo "gain_db $&gain_db" >> loadline.meta
echo "drive_dbm $&drive_dbm" >> loadline.meta
* drain admittance with a unit test current and both ports quiet
alter vport1 ac = 0
alter iprobe ac = 1
ac lin 1 2.44e9 2.44e9
let admittance = 1 / v(drain)
let rload_ohm = 1 / real(admittance)
let residual_ff = imag(admittance) / (2 * pi * 2.44e9) * 1e15
echo "rload_ohm = $&rload_ohm"
echo "residual_ff = $&residual_ff"
alter iprobe ac = 0

tran 2p 40n 24n 4p
linearize v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(vg1) v(vg2)
write loadline.raw v(source) v(load) v(vdd) vdd#branch v(vpa) vpa#branch v(refsup) vref#branch v(vg1) v(vg2)
echo "end of loadline bench"
.endc
.end
