foghorn-drive small-signal s-parameters and stability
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

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest sel sel sel foghorn_core
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 40 0.1e9 10e9
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"

sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let input_return_db = db(s_1_1)
let output_return_db = db(s_2_2)

echo "gain_db = $&gain_db"
echo "s11 at 2.44 GHz: $&input_return_db dB, s22: $&output_return_db dB"
.endc
.end
