test_mux sense mirror ratio in mode iq
vdd vdd 0 {vdd}
vpa vpa 0 {vpa}

* sense copy at Idq 5 mA, a sink with a 50 mV knee so that an unpowered mirror draws nothing
vsense sense sense_meter 0
bsense sense_meter 0 i = 800u * tanh(max(v(sense_meter), 0) / 0.05)

* mode iq selected 100 ns in, through a driver's output resistance
vselect select 0 pwl(0 0 100n 0 101n {vdd})
rselect select sel_iq 300
rsel_det sel_det 0 300
rsel_ref sel_ref 0 300

* the tester holds the pin at 0.9 V
vtester meter 0 0.9
rmeter atest meter 10
rdet det 0 100k
rref ref 0 100k

xdut atest det ref sense sel_det sel_ref sel_iq vpa vdd 0 test_mux

.control
tran 2n 3u 0 5n
meas tran sense_a avg i(vsense) from=2.5u to=3u
meas tran pin_a avg i(vtester) from=2.5u to=3u
let copy_error_pct = (16 * pin_a / sense_a - 1) * 100
let sense_ua = sense_a * 1e6
let pin_ua = pin_a * 1e6
print sense_ua pin_ua copy_error_pct
.endc
.end
