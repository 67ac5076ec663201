Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases through it by hand. A second review of the plan added cases S1 and S2. A review of the first circuit, which read the landed schematics, benches and measurement code and simulated some cases, added cases C1 to C7. A review of the extracted core, which read the drawn metal and simulated some cases, added cases E1 to E8, and a review of the package plan that followed it, by hand calculation only, added cases P1 to P5. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. Figures named as extracted come from make test on a clean clone of commit a487bec. A case marked open has no fix or no test yet and stands in the pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no DC block in the output network, vpa reached the 50 ohm load through the choke and the series coils, for 150 to 170 mW of quiescent power.
     - serious
     - A 10 pF cap_mim_m3_1 DC block between the drain and rfout, its reactance absorbed in the series coil.
     - quiescent bench, rows quiescent_power and load_dc_current (DC current into the load); planted fault share_to_rfout
   * - R2
     - The lossless 160 ohm load line gave about 9.2 dBm once the Q 10 network loss and the choke's DC drop were counted.
     - serious
     - Load recomputed at the 3.0 V slow corners and set by the load-line sweep on the extracted core: a 3.2 nH series coil and the 0.49 pF drain shunt present about 109 ohm in parallel at the drain.
     - output_power row at ss_cold and ss_hot; make loadline sweeps the series coil at tt, ss_cold and ss_hot and writes doc/loadline.txt
   * - R3
     - With vg2 at 0.65 vpa, body effect on M2 left M1's drain at 1.0 V and M2 at 5.4 V at the drain peak at 3.6 V.
     - serious
     - vg2 at 0.72 vpa.
     - rows thin_vds and thick_vds at every corner; the stress bench prints M1's drain at the drain peak (1.85 V at ff_hot on the extracted core, make test of commit d900fe4)
   * - R4
     - A fixed driver current through a res_high_po feed moved the driver drain from 0.54 to 1.22 V over the resistor corners, and a clipped tank then peaked at 2.4 V.
     - serious
     - Driver current set by vdd across a resistor built from the same unit as Rfeed, drain near one replica Vgs.
     - row thin_vds at the ff corners; the stress bench prints the driver drain peak (1.33 V at tt, 1.42 V at ff_hot, extracted core)
   * - R5
     - A divider fast enough for vg2 drew 5 to 6 mW and took PAE under 20% at ff_hot.
     - serious
     - vg2 from a g5v0d10v5 source follower of 0.3 mA into 10 pF (a pfet follower, see the design notes).
     - large and stress benches refuse a window where vg1 or vg2 drift by more than 10 mV; pae row at the ff corners
   * - R6
     - A one-finger sense copy has a Vth sigma of 11 to 16 mV, so Idq/100 is only good to 10 to 14% at one sigma.
     - serious
     - 16-finger sense copy and a 16:1 mirror powered only in mode iq.
     - iqcopy bench, rows quiescent_copy at every corner and quiescent_copy_mismatch (30 fixed-seed samples at tt, -9.0% to 5.7% at three sigma, extracted core)
   * - R7
     - The frame closed on the first test_clk after test_csn rose, which an ordinary SPI master never sends.
     - serious
     - The mode register loads on the rising edge of test_csn.
     - controller bench with a clock that stops while test_csn is high; detector, function and iqcopy benches send frames whose clock stops before test_csn rises
   * - R8
     - With test_rst_n high at power-up, the mode register could start in any mode and connect the pin with no key.
     - serious
     - Register held off while test_rst_n or en is low, and an on-chip pull-down on test_rst_n.
     - controller bench runs from random register contents with no reset pulse (eight seeds)
   * - R9
     - On en falling with drive present, vg2 clamped while M1 was still driven, and M2 saw 5.8 V.
     - serious
     - Driver bias and vg1 clamp first, vg2 after an RC delay, and vg2 first on the way up.
     - edge_fall and edge_rise benches at every corner, rows edge_fall_thin_vds to edge_rise_thick_vds (see C7)
   * - R10
     - A failed S-parameter step left the transient at a default drive, and a transient aborted at two thirds still passed a settled-window check.
     - serious
     - No usable default drive, and the measurement refuses a short run, a wrong plot, a garbled number and a drive off by more than 0.1 dB.
     - measurement tests raw-2 to raw-6, log-1 to log-3, meta-1 and power-3
   * - R11
     - A set point of 1.5 to 1.9 V left the OTA tail 0.05 to 0.2 V at ss_cold and 3.0 V.
     - minor
     - Set point at 0.47 vpa, buffered by a pfet follower.
     - loop and quiescent benches at ss_cold
   * - R12
     - A series-source break at the OTA output reads the wrong loop gain.
     - minor
     - Tian's method at the OTA output, with the formula checked on a loop of known gain.
     - loop bench; the start-up overshoot (0.1%) agrees with the margin
   * - R13
     - PAE is worst at 3.6 V, because the drive that compresses at 3.0 V leaves swing unused and bias power grows with vpa.
     - minor
     - PAE budgeted at the ff corners.
     - pae row at ff_cold and ff_hot (23.1% at ff_cold, extracted core)
   * - S1
     - The drain shunt capacitor sees over 6 V at 3.6 V with 3 dB of overdrive, above the 5 V rating of cap_mim_m3_1, and no row checked it.
     - serious
     - The drain shunt and the detector tap are each two equal MIMs in series, with res_high_po resistors sharing the DC.
     - row mim_voltage, the peak across every cap_mim_m3_1 in the stress bench (3.53 V at worst, extracted core)
   * - S2
     - A PMOS sense mirror from vdd left the sense copy near 0.6 V, out of saturation, so the tester would read a low Idq.
     - serious
     - A pfet_g5v0d10v5 mirror on vpa, its output limited to vdd by a g5v0d10v5 cascode.
     - iqcopy bench, row quiescent_copy at every corner (4.0% at worst, extracted core)
   * - C1
     - With vdd absent and vpa at 3.6 V, every vpa-side clamp was off, the level shifter had no state, and leakage through MPFOL lifted vg2 to 3.45 V, which put M1's drain at 2.73 V at tt (operating point).
     - serious
     - A vdd sense on vpa of g5v0d10v5 devices (MNSENSE, MPSENSE) clamps vg2 and vg1 and sets the level shifter off while vdd is absent. The vg2 divider switch takes its gate from the vpa latch, so a sagging vdd cannot lift vg2.
     - order_absent and order_collapse benches at every corner and 3.6 V, each a transient and an operating point refused if it did not converge; rows supply_order_thin, supply_order_thick, supply_collapse_thin and supply_collapse_thick
   * - C2
     - Output power sat less than 0.3 dB above its limit at a fast, hot, low-supply crossing, before extraction. The stack's gain compressed from small drive at the fast corners, because the replica's current density biased it too far toward class A.
     - serious
     - Replica feed cut from nine to seven fingers (about 3.9 mA in the stack), which moved the fast low-supply crossings from 10.06 and 10.17 dBm to 10.61 and 10.76 dBm on the schematic.
     - crossings configuration in CI (six crossings and tt, extracted), rows output_power, pae and the others of the chain
   * - C3
     - The detector reading approached its settled value with an 18 ns time constant at ss_hot, so each 45 ns level ended 0.25 to 0.31 dB low, and the drift check could not see it.
     - minor
     - Levels of 130 ns, and a drift check between one-period means 30 ns apart; the law was measured again with the longer levels.
     - measurement tests detector-settled-1 (a 16 ns approach over 45 ns, refused) and detector-settled-2 (the same over 130 ns, passed); detector rows
   * - C4
     - The tone measurement skipped its vg1 and vg2 drift check when the raw file lacked those vectors, and the function bench did not write them.
     - minor
     - A missing bias vector fails the measurement, and the function bench writes vg1 and vg2.
     - measurement test tone-bias-1; function rows
   * - C5
     - The power-down figure left out the 20 uA that the reference input still sank through MNREF.
     - minor
     - The reference diode's source is switched off with the enable (MNREFEN), and the power-down figure counts the reference supply. The benches feed iref from a sink with a 50 mV compliance knee, so an open pin draws nothing.
     - powerdown bench, row powerdown_current
   * - C6
     - Nothing showed at transistor level that the test pin is high impedance while locked.
     - minor
     - None needed in the circuit.
     - locked bench at every corner (a frame with one key bit wrong, then a reset and no frame, the pin forced to 0 V and to vdd), row locked_pin_current
   * - C7
     - Across the edges of en at 3.6 V, M1 was held off while vg2 stood at 0.72 vpa, so its drain floated up toward vg2 less a subthreshold Vgs: 2.06 V at ff_hot on the falling edge and 1.96 V on the rising edge, where the driver's turn-on step also pulled the stack gate negative.
     - serious
     - While vg2 is up and vg1 is held, vg1 is clamped to an idle diode (MNIDLE, MPIDLE) that M1 mirrors at about 0.5 mA, so the stack conducts and its middle node stays near vg2 less a Vgs.
     - edge_fall and edge_rise benches at every corner, which print the peaks of every device from inside ngspice; rows edge_fall_thick_vds and edge_rise_thick_vds are met (4.74 V at worst). M1's drain is mended, but other thin-oxide devices (the enable logic, the driver and the vg1 clamp) exceed 1.98 V at the fast corners, so rows edge_fall_thin_vds, edge_fall_thin_vgs, edge_rise_thin_vds and edge_rise_thin_vgs are open after three attempts on the schematic (see the design notes).

   * - E1
     - With the macro's one ground returned to the board through 50 pH, K falls to 0.06 at tt, and through 0.1 to 0.25 nH the amplifier is potentially unstable near 2.1 GHz, with negative resistance at both ports. The shared ground carries the stack's RF current back under the driver's input, and 22 dB of gain closes the loop (sparam bench with a ground inductance, extracted core).
     - serious
     - Three ground pins joined off chip (vss_pa for the stack, vss_drv for the driver, vss for the rest) and a vdd_drv branch for the driver. In the package model the stack's loop through its own ground wire still closed near 2 GHz (K -0.03 at tt), so the choke's on-chip decoupling is damped by 6.3 ohm, the stack gate takes 26 ohm in series, and the driver current and the gate's bias restore were raised so that the large-signal benches settle at the lower gain (design notes, package section).
     - package_sparam and package_large benches with the package model, rows package_rollett_k, package_rollett_delta, package_gain, package_output_power and package_pae at every corner; make ground (doc/ground.txt) for the largest vss_pa inductance with K above 1; make resistance runs both package benches with the stack and driver extracted with wire resistance (doc/resistance.txt)
   * - E2
     - M1's source current (about 15 mA average, 39 mA peak at the compression drive) left the array through one metal 2 tie 1 um wide, six times the metal's 2.8 mA/um, with about 4 ohm in M1's source that capacitance-only extraction left out. With 4.2 ohm added there, K fell from 38.9 to -25.8 at tt. The DC block reached rfout over 115 um of metal 2 1 um wide (about 14 ohm), and the driver's source ran 35 um along a 1.2 um rail (3.6 ohm). Extracted with wire resistance, the earlier drawing gave 14.5 dB of chip gain at tt and 12.2 dB at ff_hot, against 22.2 and 19.3 dB capacitance-only (sparam bench of make resistance at commit 9577961, extracted core).
     - serious
     - M1's source return, the output path and the driver's source and drain on stacked metal up to metal 5, sized by the kit's technology LEF with via counts to match, and pins on metal 5 along the block edges. The design notes give each path's width, length, resistance and current.
     - pa_stack and pa_driver configurations, extracted with wire resistance: rows on_resistance and driver_gm at every corner; planted fault source_via3_half; make resistance (doc/resistance.txt)
   * - E3
     - The grounded drain-shunt capacitor Cshunt2 reached ground only through the cascode ring's local interconnect and p+ diffusion (about 3.8 kohm), because the ring's metal 1 covered two of its sides, so the shunt arm of the match was open at RF in silicon.
     - serious
     - Cshunt2's bottom plate strapped on metal 4 and metal 5 to M1's source plane, and every guard ring of the three drawn blocks closed in metal 1 on all four sides.
     - layout of pa_stack, checked by LVS and by the resistance extraction of the pa_stack configuration; make resistance
   * - E4
     - The driver's tank feed ties its drain to vdd with no switch, so with en low the drain sits at vdd while the tone adds to its gate-to-drain voltage (2.14 V at ff_hot). As en rises the drain steps down 1.13 V through the interstage coupling and pulls vg1 to -0.35 V, and the vg1 clamp then sees 2.34 V at ff_cold (signoff run, extracted core).
     - serious
     - The driver's tank feed and replica hang from one g5v0d10v5 switch whose gate ramps over about 200 ns, so the drain follows the replica's gate voltage at every current and sits well below vdd while off, and the gate clamp is gone. With the driver mended, logic nodes kicked past the rail by their neighbours' edges still overstressed thin devices at 1.98 V, so pa_bias's enable logic and every switch that it drives, det_env's enable switches, and test_mux's select logic and pass gates are g5v0d10v5 devices. The reference and iq pass gates take their gates from the vpa latches (design notes, bias and driver sections).
     - edge_fall and edge_rise rows at every corner, met (make test of commit d900fe4)
   * - E5
     - Under a 2:1 load mismatch at 3.6 V and 3 dB over the compression drive, M1's drain reaches 2.015 V at ff_hot and 90 degrees, against 1.91 V into the nominal load.
     - serious
     - vg2 follows M2's threshold through a g5v0d10v5 diode in the tap's own string, so M1's drain reads 1.848 V at ff_hot into 50 ohm and 1.966 V at 2:1 and 90 degrees, its worst angle (extracted core).
     - rugged bench at 0, 90, 180 and 270 degrees at every corner, rows rugged_thin_vds, rugged_thin_vgs, rugged_thick_vds and rugged_mim_voltage, met (make test of commit d900fe4); make rugged at eight angles (doc/rugged.txt)
   * - E6
     - The driver's bias replica was the outer finger of the driver array with no dummy beyond it, so edge and diffusion-length mismatch entered the 16:1 bias.
     - minor
     - A dummy finger on each end of the driver array, the one beside the replica with its gate on the replica's gate, so the replica has the neighbours of an inner finger.
     - layout of pa_driver (LVS match; the replica now extracts with the junction area of an inner finger)
   * - E7
     - The supply-order benches hold an absent vdd at a hard 0 V, where an unpowered rail floats, and test_mux's vpa level shifter has no state of its own with vdd absent.
     - minor
     - order_absent also runs with vdd floating behind 1 Gohm. A vdd-loss sense on vpa in test_mux (M37 to M40) forces the level shifter to its off side, and the cascode is held off outside mode iq.
     - rows supply_order_thin and supply_order_thick with vdd held at 0 V and floating (make test of commit d900fe4); rows absent_switch_grounded and absent_switch_floating on test_mux alone
   * - E8
     - The output-power row sets its drive from each corner's gain, so a loss of gain never lowers the figure, and a user reads the absolute 1 dB compression point.
     - minor
     - The model bench computes the input and output 1 dB compression points of its fitted Rapp law, and the datasheet gives both at every corner (model, fitted to the extracted core).
     - reported rows p1db_input and p1db_output of the model bench at every corner; datasheet table
   * - P1
     - Separate ground pins still meet on chip through the p-substrate, and a vdd decoupled to two grounds joins them at RF.
     - serious
     - One ground a cell with its own tap ring (the three drawn blocks have one closed ring each around their devices, and each cell's vss goes to its own pin at the top level), the driver fed from vdd_drv so that no capacitor joins two grounds, and 300 ohm of substrate between each pair of grounds in the package model, swept from 100 ohm to 1 kohm.
     - package rows at every corner; make ground (doc/ground.txt)
   * - P2
     - The package model had no mutual inductance and gave ground wires Q 10.
     - serious
     - k = 0.2 between the vss_pa and vss_drv wires, swept from 0 to 0.3, and Q 30 on ground and supply wires. The uncoupled case is the worst one.
     - package rows at every corner; make ground (doc/ground.txt)
   * - P3
     - With the choke and tank coil outside the core, neither had a pad or a decoupled cold end.
     - serious
     - Both coils are on-chip spirals with no pads. The tank's cold end is decoupled to vss_drv inside pa_driver, and the choke's cold end (vpa) to vss_pa by ten 30 um MIMs at the top level, eight of them behind 6.3 ohm of res_high_po that damps their resonance with the vpa wire. vss_pa's 0.2 nH counts the on-chip route, and the datasheet gives the pin order.
     - package rows at every corner
   * - P4
     - A 1.92 V target for M1's drain into 50 ohm becomes 2.025 V under a 2:1 mismatch at ff_hot.
     - serious
     - vg2 follows M2's threshold (E5). M1's drain reads 1.848 V at ff_hot into 50 ohm, under the 1.86 V aim (stress bench, extracted core).
     - stress bench at ff_hot, m1_drain_at_peak_v (make test of commit d900fe4); rugged rows
   * - P5
     - Sign-off was blind to the strap resistance that broke stability (E2) and to a return through diffusion (E3): a dropped via array would fail nothing.
     - serious
     - pa_stack's and pa_driver's own configurations extract with wire resistance and each carries a row that the straps move: the stack's drain-to-vss resistance with both devices fully on, and the driver's transconductance into a short at 2.44 GHz. A planted fault leaves out the via3 arrays of M1's source return over half the array. The chip configurations keep capacitance-only netlists with merged fingers.
     - rows on_resistance (pa_stack) and driver_gm (pa_driver) at every corner; fault source_via3_half caught by on_resistance; make resistance
   * - W1
     - Extracted with wire resistance, ss_hot misses output power and PAE, PAE misses at ff_cold and most crossings, and M1's stress-bench Vds exceeds 1.98 V at ff_hot. The resistance run covers only tt and ff_hot.
     - serious
     - open
     - pending list
