foghorn-drive replica bias loop gain by Tian's method at the OTA output
.include spice/coil.spice
.include spice/bench_load.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}
vref refsup 0 {vdd}
* reference sink with a 50 mV compliance knee, so an open pin draws nothing
biref refsup iref i = 20u * tanh(max(v(refsup, iref), 0) / 0.05)
ven en 0 {vdd}

* the core's rf path and bias, with the probe between the OTA output (vg1
* of pa_bias) and everything else on vg1
rsource rfin 0 50
xdriver rfin drv_out drv_drain drv_tank en vdd 0 pa_driver
xtank drv_tank drv_drain coil l=7.5n
xstack drv_out vg1 vg2 drain rfout rep_top sense 0 pa_stack
xchoke vpa drain coil l=8n
xbias iref en rep_top ota_out vg2 ibias_det vpa vdd 0 pa_bias
xdetector drain det ref ibias_det en vdd 0 det_env
xload rfout load 0 bench_load

* wire load estimates as in foghorn_core, on the nets that reach a block
* not yet drawn
cwire_drain drain 0 50f
cwire_sense sense 0 10f
cwire_ibias ibias_det 0 10f

vinject ota_out vg1 dc 0 ac 1
iinject 0 ota_out dc 0 ac 0

.control
ac dec 20 100 10g
let returned = v(ota_out)
let injected = v(vg1)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 100 10g
let forward = i(vinject)
let back = 1 - i(vinject)
let tv = -ac1.returned / ac1.injected
let ti = back / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = db(loop[0])
meas ac unity_hz when loop_mag = 1 fall = 1
meas ac unity_phase find loop_phase when loop_mag = 1 fall = 1
let pm_deg = 180 + unity_phase
echo "pm_deg = $&pm_deg"
echo "loop: dc gain $&dc_gain_db dB, unity gain at $&unity_hz Hz"
.endc
.end
