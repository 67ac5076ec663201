pa_driver voltage gain into the output stack gate at 2.44 GHz
.include spice/coil.spice
.include build/xschem/pa_stack.spice

vdd vdd 0 {vdd}
vpa vpa 0 {vpa}

* 50 ohm port and enable
vsource source 0 dc 0 ac 1
rsource source rfin 50
venable enable 0 {vdd}
renable enable en 10k

xdut rfin drv_out drv_drain drv_tank en vdd 0 pa_driver
xtank drv_tank drv_drain coil l=7.5n

* output stack as the load
* The bias loop is not in this bench. A fixed 0.743 V on vg1 gives 5.0 mA in
* M1 at tt, and the current then moves with the corner.
.param vg1_bias = 0.743
vbias1 bias1 0 {vg1_bias}
rbias1 bias1 vg1 10k
vbias2 bias2 0 {0.72 * vpa}
rbias2 bias2 vg2 10k
xstack drv_out vg1 vg2 drain rfout rep_top sense 0 pa_stack
vchoke vpa choke 0
xchoke choke drain coil l=8n
rload rfout 0 50
rreplica vpa rep_top 10k
rsense vpa sense 1k

.control
op
let stack_ma = i(vchoke) * 1000
echo "output stack current: $&stack_ma mA"
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(drv_out) / v(rfin))
echo "gain_db = $&gain_db"
.endc
.end
