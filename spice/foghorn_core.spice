* foghorn-drive analog core: the leaf cells, the tank coil and choke, and
* the kit buffers that drive the test mux selects

.subckt foghorn_core rfin rfout vpa vdd vss iref en atest sel_det sel_ref sel_iq

* rf path
xdriver rfin drv_out drv_drain drv_tank en vdd vss pa_driver
xtank drv_tank drv_drain coil l=7.5n
xstack drv_out vg1 vg2 drain rfout rep_top sense vss pa_stack
xchoke vpa drain coil l=8n

* bias
xbias iref en rep_top vg1 vg2 ibias_det vpa vdd vss pa_bias

* test path
xdetector drain det ref ibias_det en vdd vss det_env
xmux atest det ref sense mux_det mux_ref mux_iq vpa vdd vss test_mux
xbuffer_det sel_det vss vss vdd vdd mux_det sky130_fd_sc_hd__buf_2
xbuffer_ref sel_ref vss vss vdd vdd mux_ref sky130_fd_sc_hd__buf_2
xbuffer_iq sel_iq vss vss vdd vdd mux_iq sky130_fd_sc_hd__buf_2

* pad capacitance estimates
cpad_rfin rfin vss 0.2p
cpad_rfout rfout vss 0.2p

* wire load estimates on the nets that reach a block not yet drawn; the
* drawn blocks bring their own wiring from extraction
cwire_drain drain vss 50f
cwire_sense sense vss 10f
cwire_ibias ibias_det vss 10f
cwire_det det vss 5f
cwire_ref ref vss 5f
cwire_atest atest vss 20f

.ends
