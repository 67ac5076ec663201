* foghorn-drive analog core: the leaf cells, the tank coil and choke, and
* the kit buffers that drive the test mux selects

.subckt foghorn_core rfin rfout vpa vdd vdd_drv vss vss_pa vss_drv iref en atest sel_det sel_ref sel_iq

* rf path
xdriver rfin drv_out drv_drain drv_tank en vdd_drv vss_drv pa_driver
xtank drv_tank drv_drain coil l=7.5n
xstack stack_gate vg1 vg2 drain rfout rep_top sense vss_pa pa_stack
xchoke vpa drain coil l=8n

* stack gate series resistance, 26 ohm, which damps the loop that the
* stack's ground wire closes through its gate near 2 GHz
xgate_series1 drv_out stack_gate vss_pa sky130_fd_pr__res_high_po w=5.73 l=1
xgate_series2 drv_out stack_gate vss_pa sky130_fd_pr__res_high_po w=5.73 l=1
xgate_series3 drv_out stack_gate vss_pa sky130_fd_pr__res_high_po w=5.73 l=1
xgate_series4 drv_out stack_gate vss_pa sky130_fd_pr__res_high_po w=5.73 l=1
xgate_series5 drv_out stack_gate vss_pa sky130_fd_pr__res_high_po w=5.73 l=1

* vg1 reservoir beside the stack, which holds the gate bias while the
* stack's gate capacitance rectifies at the start of a burst
xvg1_reservoir1 vg1 vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvg1_reservoir2 vg1 vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvg1_reservoir3 vg1 vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvg1_reservoir4 vg1 vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvg1_reservoir5 vg1 vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* choke cold end decoupled on chip to the stack's ground, so its rf current
* stays off vpa's bond wire; most of the capacitance sits behind 6.3 ohm,
* which damps its resonance with that wire near 1.9 GHz
xdecouple_pa1 vpa vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_pa2 vpa vss_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap1 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap2 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap3 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap4 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap5 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap6 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap7 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_cap8 vpa damp_pa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_res1 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res2 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res3 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res4 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res5 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res6 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res7 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res8 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res9 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res10 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res11 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res12 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res13 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res14 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res15 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5
xdamp_res16 damp_pa vss_pa vss_pa sky130_fd_pr__res_high_po w=5.73 l=0.5

* bias
xbias iref en rep_top vg1 vg2 ibias_det vpa vdd vss pa_bias

* test path
xdetector drain det ref ibias_det en vdd vss det_env
xmux atest det ref sense mux_det mux_ref mux_iq vpa vdd vss test_mux
xbuffer_det sel_det vss vss vdd vdd mux_det sky130_fd_sc_hd__buf_2
xbuffer_ref sel_ref vss vss vdd vdd mux_ref sky130_fd_sc_hd__buf_2
xbuffer_iq sel_iq vss vss vdd vdd mux_iq sky130_fd_sc_hd__buf_2

* pad capacitance estimates, each to the ground whose taps ring its pad
cpad_rfin rfin vss_drv 0.2p
cpad_rfout rfout vss_pa 0.2p

.ends
