foghorn-drive small-signal s-parameters and stability in the package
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

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xdut die_rfin rfout die_vpa die_vdd die_vdd_drv die_vss die_vss_pa die_vss_drv iref en atest sel sel sel foghorn_core
* package as stated; make ground sweeps these three
.param lpa=0.2n coupling=0.2 rsub=300
xpackage rfin die_rfin vpa die_vpa vdd die_vdd die_vdd_drv die_vss die_vss_pa die_vss_drv package lpa={lpa} coupling={coupling} rsub={rsub}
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

* where the least K falls
let points = length(rollett)
let index = 0
while index < points
  if rollett[index] = k_min
    let k_min_hz = real(frequency[index])
    let s11_k_min = mag(s_1_1[index])
    let s22_k_min = mag(s_2_2[index])
    let gain_k_min = db(s_2_1[index])
    echo "at the least K: $&k_min_hz Hz, |s11| $&s11_k_min, |s22| $&s22_k_min, gain $&gain_k_min dB"
  end
  let index = index + 1
end

sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let input_return_db = db(s_1_1)
let output_return_db = db(s_2_2)

echo "gain_db = $&gain_db"
echo "s11 at 2.44 GHz: $&input_return_db dB, s22: $&output_return_db dB"
.endc
.end
