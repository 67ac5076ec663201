pa_driver transconductance at 2.44 GHz into a held drain

vdd vdd 0 {vdd}

* 50 ohm port and enable
vsource source 0 dc 0 ac 1
rsource source rfin 50
venable enable 0 {vdd}
renable enable en 10k

xdut rfin drv_out drv_drain drv_tank en vdd 0 pa_driver

* drain held at the tank level
* The choke keeps the drain at its running bias, and the capacitor shorts
* it at 2.44 GHz, so the sensing source reads the drain current alone.
vsense drv_drain held 0
lhold held drv_tank 1u
chold held 0 1u
rout drv_out 0 1k

.control
op
let drain_ma = -i(vsense) * 1000
echo "driver drain current: $&drain_ma mA"
ac lin 1 2.44e9 2.44e9
let gm_ms = 1000 * mag(i(vsense)) / mag(v(rfin))
echo "gm_ms = $&gm_ms"
.endc
.end
