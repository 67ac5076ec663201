* foghorn-drive macro: the analog core under its test controller

.subckt foghorn_drive rfin rfout vpa vdd vdd_drv vss vss_pa vss_drv iref en atest test_clk test_csn test_din test_rst_n
xcore rfin rfout vpa vdd vdd_drv vss vss_pa vss_drv iref en atest sel_det sel_ref sel_iq foghorn_core
xcontroller test_clk test_csn test_din test_rst_n en sel_det sel_ref sel_iq vdd vss test_ctrl_cosim

* test_rst_n pull-down, about 110 kohm, so a floating pin keeps the mux locked
xpulldown test_rst_n vss vss sky130_fd_pr__res_high_po w=0.35 l=120
.ends
