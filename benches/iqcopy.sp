foghorn-drive quiescent-current copy at the test pin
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
xframes test_clk test_csn test_din 0 frames_iq

* the tester holds the pin at 0.9 V and reads the current into it
vtester meter 0 0.9
rmeter atest meter 10

rsource rfin 0 50
xdut rfin rfout vpa vdd vdd 0 0 0 iref en atest test_clk test_csn test_din test_rst_n foghorn_drive
xload rfout load 0 bench_load

.control
set filetype=ascii
echo "tstop 2.5e-6" > iqcopy.meta
echo "window_start 2.0e-6" >> iqcopy.meta
tran 1n 2.5u 0 5n
linearize vtester#branch l.xdut.xcore.xchoke.l1#branch
write iqcopy.raw vtester#branch l.xdut.xcore.xchoke.l1#branch
echo "end of iqcopy bench"
.endc
.end
