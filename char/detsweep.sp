foghorn-drive detector law sweep through the test pin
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
ven en 0 {vdd}
vreset reset_source 0 pwl(0 0 50n 0 51n {vdd})
rreset reset_source test_rst_n 100
xframes test_clk test_csn test_din 0 frames_ref_det
ratest atest 0 10meg

* mode ref from 0.86 us, mode det from 1.86 us, then six tone levels of
* 130 ns each from 2 us, as long as the detector bench's; the amplitudes are
* set after the gain step
vlevel1 level1 0 dc 0
vlevel2 level2 0 dc 0
vlevel3 level3 0 dc 0
vlevel4 level4 0 dc 0
vlevel5 level5 0 dc 0
vlevel6 level6 0 dc 0
bdrive source 0 v = (v(level1) * min(max((time - 2.00u) / 2n, 0), 1)
+ + (v(level2) - v(level1)) * min(max((time - 2.13u) / 2n, 0), 1)
+ + (v(level3) - v(level2)) * min(max((time - 2.26u) / 2n, 0), 1)
+ + (v(level4) - v(level3)) * min(max((time - 2.39u) / 2n, 0), 1)
+ + (v(level5) - v(level4)) * min(max((time - 2.52u) / 2n, 0), 1)
+ + (v(level6) - v(level5)) * min(max((time - 2.65u) / 2n, 0), 1)) * sin(2 * pi * 2.44e9 * time)
vport1 rfin source dc 0 ac 1 portnum 1 z0 50

* a 7.7 GHz sine across a lone capacitor holds ngspice's truncation-error
* step near 10 ps once the tone starts, with no breakpoints to cut it
vpace pace 0 sin(0 1 7.7g 1.99u)
cpace pace 0 1p
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest test_clk test_csn test_din test_rst_n foghorn_drive
xmatch rfout load 0 bench_match
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
echo "gain_db = $&gain_db"
echo "frequency 2.44e9" > detsweep.meta
echo "tstop 2.78e-6" >> detsweep.meta
echo "gain_db $&gain_db" >> detsweep.meta
echo "ref_start 0.95e-6" >> detsweep.meta
echo "ref_stop 1.15e-6" >> detsweep.meta
let drive1 = -3 - gain_db
let amplitude1 = sqrt(8 * 50 * 1e-3 * 10^(drive1 / 10))
alter vlevel1 dc = $&amplitude1
echo "drive_dbm_1 $&drive1" >> detsweep.meta
echo "level_end_1 2.13e-6" >> detsweep.meta
let drive2 = 0 - gain_db
let amplitude2 = sqrt(8 * 50 * 1e-3 * 10^(drive2 / 10))
alter vlevel2 dc = $&amplitude2
echo "drive_dbm_2 $&drive2" >> detsweep.meta
echo "level_end_2 2.26e-6" >> detsweep.meta
let drive3 = 3 - gain_db
let amplitude3 = sqrt(8 * 50 * 1e-3 * 10^(drive3 / 10))
alter vlevel3 dc = $&amplitude3
echo "drive_dbm_3 $&drive3" >> detsweep.meta
echo "level_end_3 2.39e-6" >> detsweep.meta
let drive4 = 6 - gain_db
let amplitude4 = sqrt(8 * 50 * 1e-3 * 10^(drive4 / 10))
alter vlevel4 dc = $&amplitude4
echo "drive_dbm_4 $&drive4" >> detsweep.meta
echo "level_end_4 2.52e-6" >> detsweep.meta
let drive5 = 9 - gain_db
let amplitude5 = sqrt(8 * 50 * 1e-3 * 10^(drive5 / 10))
alter vlevel5 dc = $&amplitude5
echo "drive_dbm_5 $&drive5" >> detsweep.meta
echo "level_end_5 2.65e-6" >> detsweep.meta
let drive6 = 12 - gain_db
let amplitude6 = sqrt(8 * 50 * 1e-3 * 10^(drive6 / 10))
alter vlevel6 dc = $&amplitude6
echo "drive_dbm_6 $&drive6" >> detsweep.meta
echo "level_end_6 2.78e-6" >> detsweep.meta

tran 4p 2.78u 0.9u 1n
linearize v(source) v(load) v(atest)
write detsweep.raw v(source) v(load) v(atest)
echo "end of detsweep bench"
.endc
.end
