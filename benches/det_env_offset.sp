det_env idle offset of det against ref after enable, then the step for a drain tone
vdd vdd 0 {vdd}
ven enable_source 0 pwl(0 0 50n 0 51n {vdd})
renable enable_source en 100

* bias from a vdd source with a 50 mV compliance knee, 10 uA as from pa_bias
bbias vdd ibias i = 10u * tanh(max(v(vdd, ibias), 0) / 0.05)

* drain at vpa behind 50 ohm, a 1 V tone from 3 us
vdrain drain_source 0 dc {vpa} sin({vpa} 1 2.44g 3u)
rdrain drain_source rf 50

* test mux gates and wiring on the outputs
cdet det 0 20f
cref ref 0 20f

xdut rf det ref ibias en vdd 0 det_env

* The replica's middle node and the tap divider settle with time constants
* near 0.45 us and 0.2 us after enable, and until then det and ref differ by
* up to 0.1 mV, so the idle window starts 2.85 us after en rises.
.control
tran 16p 3.4u 0 16p
meas tran det_idle avg v(det) from=2.9u to=3.0u
meas tran ref_idle avg v(ref) from=2.9u to=3.0u
meas tran det_tone avg v(det) from=3.35u to=3.4u
meas tran ref_tone avg v(ref) from=3.35u to=3.4u
let offset_mv = abs(det_idle - ref_idle) * 1e3
let step_mv = ((det_tone - ref_tone) - (det_idle - ref_idle)) * 1e3
let ref_rise_mv = (ref_tone - ref_idle) * 1e3
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "ref_rise_mv = $&ref_rise_mv"
echo "det idle $&det_idle V, ref idle $&ref_idle V"
.endc
.end
