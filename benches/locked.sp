foghorn-drive test pin while locked, after a wrong key and after reset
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

* reset released at 50 ns, a frame with one key bit wrong from 0.2 us, then a
* second reset at 2.1 us and no frame
vreset reset_source 0 pwl(0 0 50n 0 51n {vdd} 2.1u {vdd} 2.101u 0 2.2u 0 2.201u {vdd})
rreset reset_source test_rst_n 100
xframes test_clk test_csn test_din 0 frames_wrong_key

* the tester forces the pin to 0 V and to vdd after each
vforce force 0 pwl(0 0 1.5u 0 1.51u {vdd} 2.0u {vdd} 2.01u 0 2.8u 0 2.81u {vdd})
rforce force atest 10

rsource rfin 0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest test_clk test_csn test_din test_rst_n foghorn_drive
xload rfout load 0 bench_load

.control
set filetype=ascii
echo "tstop 3.3e-6" > locked.meta
echo "window_start_1 1.2e-6" >> locked.meta
echo "window_stop_1 1.5e-6" >> locked.meta
echo "window_start_2 1.7e-6" >> locked.meta
echo "window_stop_2 2.0e-6" >> locked.meta
echo "window_start_3 2.5e-6" >> locked.meta
echo "window_stop_3 2.8e-6" >> locked.meta
echo "window_start_4 3.0e-6" >> locked.meta
echo "window_stop_4 3.3e-6" >> locked.meta
tran 1n 3.3u 0 5n
linearize vforce#branch v(atest)
write locked.raw vforce#branch v(atest)
echo "end of locked bench"
.endc
.end
