test_mux supply order, vpa rising to 3.6 V while vdd is absent
vpa_grounded vpa_g 0 pwl(0 0 1u 3.6)
vpa_floating vpa_f 0 pwl(0 0 1u 3.6)
vpa_collapse vpa_c 0 pwl(0 0 1u 3.6)

* vdd held at 0 V through 1 Gohm, and vdd left floating
rtie vdd_g 0 1g
rfloat vdd_f 0 1t
xgrounded atest_g det_g ref_g sense_g sel_g sel_g sel_g vpa_g vdd_g 0 test_mux
xfloating atest_f det_f ref_f sense_f sel_f sel_f sel_f vpa_f vdd_f 0 test_mux

* mode iq with both supplies up, then vdd collapses at 6 us
vcollapse vdd_c 0 pwl(0 0 1u {vdd} 6u {vdd} 6.2u 0)
rsel_iq sel_iq_c vdd_c 1k
xcollapse atest_c det_c ref_c sense_c sel_c sel_c sel_iq_c vpa_c vdd_c 0 test_mux

* pins, each instance its own
rsel_g sel_g 0 1k
rsel_f sel_f 0 1k
rsel_c sel_c 0 1k
ratest_g atest_g 0 1meg
ratest_f atest_f 0 1meg
ratest_c atest_c 0 1meg
rdet_g det_g 0 1meg
rdet_f det_f 0 1meg
rdet_c det_c 0 1meg
rref_g ref_g 0 1meg
rref_f ref_f 0 1meg
rref_c ref_c 0 1meg
rsense_g sense_g 0 1meg
rsense_f sense_f 0 1meg
rsense_c sense_c 0 10k

.control
tran 5n 12u 0 5n

* current from vpa over the last microsecond, the supply switch's gate drive at the end
meas tran grounded_a avg i(vpa_grounded) from=11u to=12u
meas tran floating_a avg i(vpa_floating) from=11u to=12u
meas tran collapse_a avg i(vpa_collapse) from=11u to=12u
let grounded_na = -grounded_a * 1e9
let floating_na = -floating_a * 1e9
let collapse_na = -collapse_a * 1e9
let vsg_grounded_t = v(vpa_g) - v(xgrounded.mirror_on_b)
let vsg_floating_t = v(vpa_f) - v(xfloating.mirror_on_b)
let vsg_collapse_t = v(vpa_c) - v(xcollapse.mirror_on_b)
meas tran switch_vsg_grounded find vsg_grounded_t at=12u
meas tran switch_vsg_floating find vsg_floating_t at=12u
meas tran switch_vsg_collapse find vsg_collapse_t at=12u
meas tran switch_vsg_iq find vsg_collapse_t at=5.9u

* sense state and the floating rail
meas tran lost_grounded find v(xgrounded.vdd_lost) at=12u
meas tran lost_floating find v(xfloating.vdd_lost) at=12u
meas tran vdd_floating_max max v(vdd_f)
meas tran switch_off when v(xcollapse.mirror_on_b)=3.0 rise=1
let off_after_ns = (switch_off - 6e-6) * 1e9

print grounded_na floating_na collapse_na switch_vsg_grounded switch_vsg_floating switch_vsg_collapse switch_vsg_iq lost_grounded lost_floating vdd_floating_max off_after_ns
.endc
.end
