# Design notes

Each note records a failure met while designing, its cause and the fix. Figures are from the schematic unless a note says otherwise.

## Driver

### Replica feed switch starved the driver bias
The first driver put an nfet_01v8 enable switch in series between the replica feed resistor and the diode-connected replica. Its source sat at the replica Vgs (0.84 V), so with body effect it had almost no overdrive and dropped 0.54 V, and the driver ran at 1.2 mA instead of its 2.5 mA of that time. The switch moved to the vdd end of the feed as a p-channel device driven by the inverted enable.

### Driver current set by unequal resistor pieces
The replica feed was first one long narrow res_high_po and Rfeed one short wide one. The head resistance does not scale with length, so the ratio and the driver current came out wrong, at about half of the target. Both are now built from one unit (W 2.85 um, L 7 um since the package work below, 12.6 um before). Four in series feed the replica and four in parallel form Rfeed, which with a 16-finger driver puts the drain near one replica Vgs (0.85 V) at every corner.

### Driver tank tuned too high
A 4 nH tank put the interstage resonance at 3.2 GHz and left 8 dB of gain at 2.44 GHz. The stack gate, the coupling capacitors and the driver drain add up to about 0.55 pF at the drain, so the tank needs 7.5 nH.

### Enable logic across the full core rail
The driver's enable inverter and replica feed switch were thin-oxide devices across vdd. At 1.98 V their Vds read 1.98002 V in the stress run because of microvolt ripple on the inverter output. These devices are now g5v0d10v5. Thin devices elsewhere that sit across the rail (kit buffers, mux drivers, bias logic) read the same ripple, so the stress measurement reports peaks to 1 mV, which is below what the simulator resolves at its tolerances.

### Series match coil shortened after extraction
The plan took the load from 120 to 160 ohm. The load-line sweep (make loadline, doc/loadline.txt, extracted core) puts the 3.7 nH series coil at 121 to 123 ohm in parallel at the drain at tt, ss_cold and ss_hot, 10 ohm above the schematic's 112 ohm, because the extracted drain wiring adds capacitance on the shunt side of the network. Over the whole sweep, output power and PAE at the compression drive rise as the load falls: from 158 ohm to 104 ohm the output at tt gains 1.2 dB and PAE 5.8 points, and near 167 ohm the output misses 10 dBm at ss_cold (9.93 dBm). With 3.7 nH the crossing at ff, -40 C, 3.6 V with high resistors and capacitors read 20.2% PAE, and the one at ss, -40 C and 3.6 V read 20.9% (crossings configuration). The series coil is now 3.2 nH, about 109 ohm, which raised those two to 21.3% and 22.1% and ff_cold to 23.1% (scratch runs of the large bench). The lowest swept load was kept off, because the stack's current swing and the stress at 3.6 V grow as the load falls.

## Bias

### NMOS follower for vg2 could not reach 0.72 vpa
An nfet_g5v0d10v5 follower with its body at vss passed 0.15 uA with its gate at vpa (3.3 V) and its source at 2.4 V. Body effect lifts its threshold above 1.3 V there, so its gate would have to sit above vpa. The vg2 buffer is therefore a pfet_g5v0d10v5 follower with its n-well tied to its source, and a matched pfet diode at the same current density shifts the divider tap down by one Vsg.

### Miller capacitor from rep_top to vg1 gave an unreadable loop gain
With 1.8 pF from rep_top to vg1 inside pa_bias, Tian's method at the vg1 port gave a phase that rose from 0 to 260 degrees. The capacitor closes a local positive loop around the OTA, because rep_top is its non-inverting input, so the broken loop has a right-half-plane pole and no margin can be read from it. The capacitor was removed.

### Shunt RC on rep_top could not compensate the loop
With 100 kohm and 1.8 pF from rep_top to vss, the loop crossed over at 106 MHz with 29 degrees of margin. The replica stage has a transconductance of about 1.3 mS into a node of several hundred kohm, so a lead-lag network on rep_top would need nanofarads. The loop now senses the replica error current across a 3 kohm resistor from rep_top to a set-point pfet follower, and the OTA compares both ends of it. rep_top becomes a low-impedance node, and the 4 pF on vg1 is the only dominant pole.

### A resistive divider set point would lock the loop off at start
This case was found by hand analysis and was not simulated. With the sense resistor returned to the divider's set-point tap (about 40 kohm Thevenin), the current that flows into rep_top while vg1 is clamped would lift the tap and rep_top near vpa. This cuts off the PMOS input pair, so after the clamp opens nothing would drive vg1 up. The set point is therefore buffered by a pfet follower, which sinks that current easily.

### Idq 11% high with 100 uA into the replica
With 5 x 20 uA into rep_top, Idq was 5.5 to 5.8 mA. The main M2 drain sits near vpa while M2r's sits at 0.47 vpa, so M1's drain is about 80 mV higher than M1r's and DIBL raises its current. The replica mirror now has 9 fingers (90 uA), which gives an Idq of 4.97 to 5.26 mA over the corners.

### vg1 released before vg2 had settled
With a 140 kohm and 1.8 pF delay, vg1 started to rise 60 ns after vg2 crossed 1 V at tt. The delay resistor is now 250 kohm, and vg2 is within 0.2% of its final value at release at every corner.

### Set-point level shift short of drain room at ss_cold
The 5 uA sink under the set-point level-shift diode had only 0.18 V across it at ss_cold (vpa 3.0 V). The shift diode and the set-point follower were widened four times at the same density, which gives 0.28 V.

### Leakage set vg2 while vdd was absent
With vdd absent and vpa at 3.6 V, every clamp on the vpa side was off because its gate came from vdd logic, and the level shifter had no defined state. Leakage through MPFOL lifted vg2 to 3.45 V, and the operating point at tt put M1's drain at 2.73 V with its gate near 0 V. A vdd sense of g5v0d10v5 devices now sits on vpa. MNSENSE holds vdd_lost low once vdd passes about 0.9 V, against a long weak pull-up (MPSENSE, about 1 uA from vpa while vdd is up), and vdd_lost drives three nfet_g5v0d10v5 clamps on vg2, vg1 and run_hv. The supply-order benches then read M1's drain at 0.12 V with vdd absent at tt.

### Divider switch weakened as vdd sagged
With vdd collapsing while vpa stayed up, the vg2 divider switch MNDIV lost gate drive with vdd, so the tap rose and vg2 reached 2.9 V before the sense tripped, lifting M1's drain to 1.7 V. MNDIV now takes its gate from run_hv, the output of the vpa latch, which holds it on until the enable sequence or the sense turns it off.

### Reference sank current in power-down
The reference diode MNREF stayed across the iref pin in power-down and sank the full 20 uA. Its source now returns to vss through MNREFEN (W 10 um), which early switches off. The switch sits under the diode, so its 1 mV drop is common to the diode's gate and the mirrors. The benches feed iref from a sink with a 50 mV compliance knee, because an ideal current source into an open pin would drive it through a junction.

### Fast corners compressed early at low supply
At the fast low-supply crossings (ff, 1.62 V and 3.0 V) the output power at the compression drive was 10.06 dBm cold and 10.17 dBm hot, because the stack's gain fell by 0.4 dB already at 6.6 dBm out. The stack was not in triode at those levels (M2 kept 0.6 V or more), so the loss came from the bias point, which the replica holds at one current density. A 20% higher replica current made it worse (9.81 dBm), and a 22% lower one better. The replica feed now has seven fingers (70 uA, about 3.9 mA in the stack), which gave 10.61 and 10.76 dBm at the two crossings and raised PAE at ff_hot from 22.7% to 25.2% on the schematic. A wider cascode (W 1200 um) gained a further 0.2 dB there but cost 1.6 points of PAE at tt, and was not taken. Figures from scratch runs of the large bench on the schematic.

### M1's drain floated up across the enable edges
While en fell or rose, vg1 was clamped to ground for the whole RC delay while vg2 stood at 0.72 vpa, so M1 was off and its drain floated up to vg2 less a subthreshold Vgs of M2. At ff_hot and 3.6 V it reached 2.06 V on the falling edge and 1.96 V on the rising edge, where the driver's turn-on step also pulls the stack gate 0.3 V below ground through the interstage capacitors. The vg1 clamp now goes to an idle diode (MNIDLE, 60 um) fed 60 uA by MPIDLE from the pbias mirror, which M1 mirrors at about 0.5 mA while vg2 is up, so the stack conducts and its middle node stays near vg2 less a Vgs. A 1 uA diode helped the falling edge only, because it could not pull vg1 back up from the turn-on step. With 60 uA the peaks at ff_hot read 1.84 V and 1.85 V on the schematic (scratch runs of the edge benches with a 20 ps step). MNIDLEOFF grounds the idle node in power-down.

### Thin devices over their rating across the enable edges
The edge benches print the peak of every device, and on the extracted core they found thin-oxide devices over 1.98 V at the fast corners once M1's drain was mended (make test on a clean clone of commit a487bec). While en falls, the NAND nfet of the enable logic reaches 2.10 V, because its series node is left floating and is pulled 0.12 V below ground when the delayed input falls, and the driver Mdrv reaches 2.14 V between gate and drain while it is off with the tone on its gate (the extractor names that diffusion the source, so the row counts it as gate to source). While en rises, Mdrv reaches 2.18 V drain to source as it turns on into the tone, and the vg1 clamp MNVG1OFF reaches 2.34 V gate to source when the driver's turn-on step (its drain falls about 1.2 V in a few nanoseconds) pulls vg1 and vg1_idle 0.35 V below ground through the interstage capacitors.

Three variants were tried on the schematic, each adding to the one before, with signoff sim of the two edge benches at ff_hot and ff_cold from commit 2e63bc9:
1. A soft start for the driver (100 kohm and 1 pF on its enable line, a ramp of about 150 ns), with the NAND's inputs swapped so that the early input sits next to ground. MNVG1OFF fell from 2.275 V to 2.006 V (rise, ff_hot). The series node no longer went below ground, but the delayed line that now drives the upper device was kicked to 2.096 V by the NAND output (fall, ff_cold, 2.120 V before). The driver drain was unchanged (2.038 V on the rise at ff_hot) and stood at 1.996 V with the driver off and the tone on.
2. The enable logic of pa_bias and every switch it drives (NAND, NOR, inverters, reference pass gate, clamps) as g5v0d10v5 devices of 0.5 um length. No logic node took its thin devices over the limit any more. The worst were then the driver drain (1.997 V falling, 2.037 V rising, ff_hot) and an output device of det_env (2.051 V rising, ff_cold). The PA no longer turned on at ss_cold (function read -66.6 dBm), because the thick logic does not switch cleanly from a 1.62 V supply as sized.
3. The driver Mdrv and its replica as g5v0d10v5 devices of 0.5 um length. The schematic kept 18.2 dB of small-signal gain, 11.39 dBm and 27.7% PAE at tt and 11.03 dBm at ss_cold. At ff_hot the worst thin devices read 1.982 V falling (det_env) and 1.998 V rising (the detector bias mirror MPDOUT in pa_bias).

At the fast corners the core supply is 1.98 V, equal to the thin-oxide limit, so every thin device that holds one terminal at a rail and takes a coupled edge or rf ripple on another exceeds it by millivolts. Meeting the four rows needs every thin device that switches, or sits at a rail while en moves with the tone on, in pa_driver, pa_bias and det_env to be g5v0d10v5, with the logic resized to switch from 1.62 V and the two drawn blocks redrawn. That is larger than the three attempts, and the rows stay open with the extracted figures of the a487bec run as their best.

With pa_driver's source and drain on stacked metal, the driver's drain peak as it turns on into the tone rose from 2.181 V to 2.235 V at ff_hot (edge_rise, make test of commit 9b021ce). The other three rows moved by 5 mV or less. The rise was not traced further, because its cause, the driver's off state at vdd, is the open design review case E4.

### M1's drain under a load mismatch
Into a 2:1 mismatch at 3.6 V, 3 dB over the compression drive, M1's drain reached 2.026 V at ff_hot with the reflection at 90 degrees (rugged bench, signoff sim on the extracted core of commit 27e335f), where the thin-oxide limit is 1.98 V. Into 50 ohm it read 1.913 V. At the output peak M1 is off and its drain floats to vg2 less M2's threshold, which is lowest at ff_hot. vg2 was a fixed 0.72 of vpa, and a lower ratio had no room, since ss_hot already read 0.704 against the 0.70 floor of the vg2 row.

The tap that sets vg2 now has a string of its own, RTOP and RLOW into a g5v0d10v5 diode MNTRACK at about M2's current density, with RBYPASS from the tap to the divider's foot, and the set point keeps its own string (RSET and RBOT), so the OTA's set point does not move. The tap is then about 0.67 vpa plus 0.3 of the diode's Vgs less a fixed drop, so vg2 falls where M2's threshold falls and rises at 3.0 V and at ss. The steps, on pa_bias alone (vg2 bench):
1. A 4 um diode at 10 uA/um tracked too little. Its Vgs moved -30 mV at ff_hot and +48 mV at ss_cold, and ss_cold read 0.742, over the 0.74 ceiling (schematic).
2. A 40 um diode at about 1 uA/um moved -79 mV at ff_hot and +94 mV at ss_cold, but with only RTOP and RLOW the tap's share of the diode also fixed its share of vpa, and every corner read 0.689 to 0.725 (schematic).
3. RBYPASS (305 um) sets the two shares apart. RTOP was trimmed on the extracted block to 15.9 um, for 0.717 (tt), 0.735 (ss_cold), 0.719 (ss_hot), 0.717 (ff_cold) and 0.705 (ff_hot) (signoff run of pa_bias on the layout of commit 115a54c).

At ff_hot and 3.6 V vg2 fell from 2.604 V to 2.539 V. M1's drain then read 1.848 V into 50 ohm (stress) and 1.966 V at 2:1 and 90 degrees (rugged) on the extracted core of commit 451ee44, with every block drawn, and the function bench read 10.93 dBm at ss_cold on that of commit 115a54c. The eight-phase record at every corner is doc/rugged.txt (make rugged).

### Logic nodes kicked past the rails
Apart from the driver's own peaks (section Driver off state and enable ramp), the edge benches found thin-oxide peaks in pa_bias's enable logic. Each logic node is kicked beyond its rail by the gate-drain overlap of the stage that it drives or is driven by, for a few tens of picoseconds while its holding device turns off. At ff_cold with the extracted pa_bias (signoff sim of edge_fall with the pa_bias of commit 7a8be48, whose NAND series pair was already thick) en_buf reached 2.043 V, delay 2.049 V and late_b -0.058 V, so the inverters and the NAND's pfets read 2.04 V to 2.05 V. At the fast corners the core supply equals the thin-oxide limit, so any kick at all is an overstress.

Channels of 1 um on the thin logic made it worse, because the weaker holding devices let the input edges kick their outputs further: en_b swung 0.19 V past both rails (2.172 V falling, 2.224 V rising at ff_cold). The enable logic and every switch that it drives (inverters, NOR, NAND, reference pass gate, nbias, dbias and idle clamps, the vg1 clamp MNVG1OFF and the detector bias mirror MPDREF and MPDOUT) are now g5v0d10v5 devices, with pfets three times their nfets so the edges stay even from 1.62 V. The only thin device left in pa_bias is the idle diode MNIDLE. The reference pass gate MNPASS passes about 1 V, which a 1.62 V gate on thick oxide cannot do at ss_cold: with it on early, nbias stopped at 0.82 V, vg2 never rose and the function bench read -33.8 dBm at ss_cold. Its gates now come from the vpa latch (run_hv and run_hv_b), and function reads 10.93 dBm at ss_cold with startup settling in 0.708 us (signoff sim on the extracted core of commit 115a54c).


## Test path

### Frame marker fooled by two empty frames
The first frame detector toggled a marker on each falling edge of test_csn and compared it with a copy taken at the first clock. Two frames with no clock in a row brought the marker back to the copy, so the next real frame was taken as a continuation and refused. The marker now loads the inverse of the copy on the falling edge, so every new frame differs from it.

### Sense cascode with its gate at vdd could not conduct
A g5v0d10v5 cascode with its gate at vdd could not carry 50 uA with atest at 0.9 V. Its threshold with the source raised near 0.9 V is close to 1 V, and it passed 2 uA at tt and under 1 nA at ss_cold. Its gate now sits one weak-inversion Vgs above vdd, from a wide nfet_g5v0d10v5 diode on vdd fed by a small leg of the sense mirror.

### Open pin lifted the sense output above the rail
A cascode bias diode at the cascode's own current density left iq_out at 2.1 V with the pin open, because the open cascode carries almost no current and its source rises to the gate less a subthreshold Vgs. A 2 Mohm res_high_po bleed from iq_out to vss keeps the cascode at about 1 uA, and the bias diode runs at a much lower density, which holds iq_out at 1.97 V at worst (ff_cold) in the turn-off transient.

### Sense mirror out of saturation at ss_cold
At ss_cold the mirror output left saturation and the copy read 12% low. The iq pass gate dropped about 0.5 V at 50 uA and the narrow cascode needed more Vgs. The iq pass gate is now five times wider and the cascode W=20, and the error is within 1.7% at every corner with a stand-in sense copy.

### Decoupling on the cascode gate raised the overshoot
A MIM on the cascode gate, tried against the turn-off overshoot, raised the peak instead, because the gate could no longer follow. It was removed.

### Detector levels too short to settle
With a 1 pF hold capacitor the detector reading still moved by 3 mV in the last periods of a 30 ns tone level. The hold capacitors are now 0.5 pF and each level lasts 45 ns.
A later review found that 45 ns was still short at ss_hot, where the reading approaches its final value with a time constant of 16 to 18 ns, so each level ended 0.25 to 0.31 dB low. The drift check compared one-period means only 2.9 ns apart and could not see it. The check now compares one-period means 30 ns apart within 2 mV. Levels of 100 ns passed it on the schematic, where the largest step between levels (about 0.09 V) settles to within 1.5 mV of the check, but on the extracted core the ss_hot reading still moved by 3.0 mV over the last 30 ns of a level (signoff run of the whole circuit). The levels are now 130 ns in both the detector bench and the calibration sweep.

## Benches

### Icarus controller ran only once per deck
A deck with the controller in Icarus (ivlng) ran its S-parameter analysis and then stopped the transient with "This VVP simulation has already run and can not be reused", leaving the co-simulator with no ports. The controller is now built by ngspice's vlnggen with Verilator, which starts again in each analysis. vlnggen maps the d_cosim vectors msb first, so the wrapper test_ctrl_pins puts test_clk on the top bit.

### Whole-circuit run took eight minutes
The function bench asked for a 4 ps step over the 3 us power-up, because ngspice takes the print step as the largest step when none is given. The benches now give a 1 ns largest step and a pulse source with breakpoints every 4 ps from the start of the tone, which holds the step only while the tone runs. The run takes 40 s.

### Linearized waveform at the print step
With a 1 ns print step, linearize wrote 51 points for a 50 ns window, and the fundamental read 1 dB off between window halves. The print step is 4 ps, with the largest step given apart from it.

### S-parameter vectors lost after the second analysis
The stability figures were printed after a second sp analysis at 2.44 GHz, whose plot no longer holds them. They are now printed before it.

### Power-down current through the drain shunt
The power-down bench reads 21.5 uA at ff_hot, nearly all from vpa. The drain shunt's two 100 kohm share resistors (18 uA at 3.6 V) and the detector tap's 1.5 Mohm divider (2.4 uA) stay across the drain, which the choke holds at vpa. Both are now opened in power-down, the share resistors by a switch on vg2 and the divider by a switch on en (sections Share resistors in power-down and Detector).

### Bias enable inverter over the rail at the fast corners
With the whole circuit in the stress run, the pfet of the inverter that drives early in pa_bias read a peak |Vgs| of 1.981 V at ff_cold and ff_hot. Its input early_b also drives the gate of the vg2 clamp, whose gate-drain capacitance couples the ripple on vg2 into early_b and pulls it about half a millivolt below ground. That inverter is now g5v0d10v5, and the thin-oxide peaks read 1.980 V at both fast corners.

### Extracted blocks simulated ten times slower
The extracted netlists hold one device for each drawn finger, about 400 transistors against 100 in the schematics, and the large bench took 90 s in place of 17 s. The chip-level configurations simulate the sign-off tool's own extraction of each block with its parallel fingers merged by pex/merge.tcl into one device of the summed width, finger count, junction areas and perimeters. Every extracted capacitor is kept, and the tool matches the merged netlist against the schematic before it simulates it. The large bench then takes 13 s at tt, where it read 11.18 dBm, against 11.21 dBm from the unmerged driver and stack with the bias still on its schematic.

### Breakpoints cost four steps each
A pace source with a corner every 8 ps made ngspice cut its step after every breakpoint, about four accepted points for each one, so a detector run on the extracted core took 10 minutes. With no pacing the tone's own steps were too coarse, and level 1 read 0.4 dB under the 8 ps run. The detector and calibration decks pace at 16 ps (0.1 dB from the 8 ps run, the same in both, so the law absorbs it), and the enable-edge decks, whose tone runs throughout, give the transient a largest step of 16 ps and no breakpoints.

### Breakpoint pacing held most of the sign-off time
After each breakpoint ngspice also falls back to a first-order step, so the 16 ps pace cost four steps for each corner and read level 1 about 0.1 dB under a converged run; with 20 detector runs, the whole sign-off took 36 to 46 minutes. The pace is now a sine across a lone 1 pF capacitor, whose charge sets the truncation-error step without a breakpoint. Detector runs at tt, side by side on the eight cores: a 30 GHz pace (steps near 2.5 ps) read level 1 at 0.11 dBm output and 0.0264 V, as the 8 ps breakpoint pace did (0.11 dBm, 0.0265 V), so both are taken as converged; the 16 ps breakpoint pace read 0.02 dBm and 0.0257 V in 291 s; a 7.7 GHz pace reads 0.00 dBm and 0.0255 V in 179 s, and 6 GHz and 4.5 GHz paces read 0.16 dB and 0.29 dB under the converged output power. The detector and calibration decks use the 7.7 GHz pace, the law was measured again with it (make calibrate), and the function bench, which paced at 4 ps, uses a 30 GHz pace: 61 s against 146 s, 11.51 dBm against 11.54 dBm at tt. The model sweep's largest step went from 4 ps to 8 ps (51 points a period): 111 s against 216 s at tt, transistor output power at the compression drive 11.46 dBm against 11.50 dBm, and the model's error 0.176 dB against 0.178 dB. The whole `.ci/run` on a clean clone of commit d214f21, with an empty HOME, then took 1,219 s, with the same verdict for every row and fault.

### Stress across the enable edges too slow for sign-off
The stress run with the tone on while en falls and rises needed 1.2 us of tone at an 8 ps step and took 7 minutes at tt, over the 3 minutes allowed for one run, and writing every node for the peak of every device would have taken gigabytes. The run is now two benches, one for each edge, of 0.8 us with a largest step of 16 ps (25 points a period). The deck has meas/peaks.tcl write a control file from its own netlist after the transient, and ngspice prints the peak terminal voltages of every device itself, so the raw file holds only the drive and the bias nodes.

### Infinite values passed the raw-file reader
Tcl reads "inf" as a number, so a raw file holding an infinite value passed the reader, and only the ACPR code looked for it. The number check that every raw and meta file goes through now refuses infinite and undefined values (test number-1).

### Resistance-extracted transients too slow and unsettled
With the stack and driver extracted with wire resistance and every finger apart (26,000 resistors in the stack alone, most of them in the substrate taps), the large bench took about 25 minutes a corner with ngspice's default solver, and the currents run passed the 30-minute limit. The resistance run (make resistance) selects KLU, which took the large bench at tt to 4 minutes 45 seconds with the same result, and none of its analyses is a noise analysis. Its fundamental then still moved by 0.052 dB across the large bench's window at ff_hot, over the 0.05 dB that the measurement allows, so that run's large deck takes the same 16 ns window 40 ns later. The branch currents are read by zero-volt meters in a copy of the core within that same transient, in place of a second one.

### Load mismatch as a bench
The rugged bench is the stress bench with its load moved to the end of a 50 ohm line: port 2 and a 50 ohm resistor in parallel give 25 ohm (reflection -1/3), and the line's length, 0.25 to 0.75 wavelengths at 2.44 GHz, turns the reflection at the load plane to the angle phase. The resistor is open for the S-parameter step, which then sees a matched line, so the drive is set into 50 ohm as the specification asks. The simulator prints the peak of every device over the last 10 ns of the 40 ns run, as in the edge benches, so the raw file holds only a few nodes. CI runs four angles at every corner (20 runs), and make rugged runs eight.

## Model

### Transistor gain 1.3 dB low in the model sweep
The first model sweep read 20.89 dB of small-signal gain at tt against 22.18 dB from the sparam bench, and ngspice ran on several threads. The header that signoff gives a command bench carries the kit's models but not the kit's ngspice settings (ngbehavior=hsa), so nf was read against W differently. The bench now writes its own .spiceinit with those settings and one thread, and runs ngspice with OMP_NUM_THREADS=1.

### Kit buffer missing from the sweep netlist
A command bench's netlist holds only the cells listed in its cell key, so the kit buffers that drive the mux selects were undefined. sky130_fd_sc_hd__buf_2 is listed beside the five blocks.

### Sweep over its time budget
Nine drive points took 3 min 22 s at tt on the extracted core. Eight points (-20, -8, -5, -3, -1.5, 0, +2 and +4 dB about the compression drive) take 2.5 to 3 minutes at each corner, and move the difference at the compression drive by at most 0.04 dB from the nine-point fit.

### Rapp residual set by the gain expansion
The stack's gain rises by about 0.7 dB before it compresses, which no Rapp law follows, so the AM-AM fit leaves up to 0.25 dB rms. A fit is refused above 0.5 dB rms, the agreement that the model must reach, and above 3 degrees rms for AM-PM.

### ACPR run time grew with the square of the record
One ngspice run of the whole 32768-sample record spent 12.4 s in ngspice alone, because a PWL source's point list is scanned at every step. The record runs as eight pieces of 4096 samples from time zero, which is exact because the model has no memory.

### Solver tolerance showed as distortion
ngspice's default tolerances left about 0.1% error on the model's output, which moved the ACPR by 0.05 dB. The ACPR deck sets reltol=1e-7 and vntol=1e-12, and the output then agrees with the law to about 1e-7.

## Controller flow

### Delay buffers broke placement after the clock tree
The tree builder took the 25 data loads of test_csn as macro sinks and padded the register branch with about 150 delay buffers, and placement after the tree failed (DPL-0036). The controller has no macro, so the tree is built with -no_insertion_delay.

### False hold misses from tester skew on test_csn
Tester skew was first given as early and late source latency on the test_csn clock, which counted twice on paths inside that clock and gave hold misses of -2.3 and -3.4 ns. The skew is now a 2 ns uncertainty between test_clk and test_csn only.

### Global placement on every core
With all eight cores, global placement spun at about 590% CPU for 22 s. The flow runs on one thread (NUM_CORES = 1), with the same result.

### Tools writing outside the work folder
KLayout and the image writer wrote into HOME, and Qt into /tmp. The flow script sets HOME and XDG_RUNTIME_DIR under build/flow and clears the calling make's MAKEFLAGS.

## Layout

### Generator coordinates doubled
The kit's device generators rescale Magic's internal grid partway through a script, so boxes given in internal units after the first device landed at twice their coordinates. Every box in the layout scripts is given in um.

### Multi-finger thin devices lost gate contacts
On 0.15 um nfet_01v8 gates with more than one finger the generator alternates the gate contacts between top and bottom, which a strap along one side does not reach. LVS of pa_bias showed the enable net shorted to vss through MNREFEN. Such devices are drawn as single-finger parts (MNREFEN in two, MNIDLE in twelve), which netgen merges back.

### Sense resistor shorted its own ends
Both ends of the single-segment RSENSE in pa_bias had their metal 3 straps at the same x, so LVS found setpoint shorted to rep_top. The upper end's strap moves one pitch along on a metal 2 jog.

### Guard rings too close
Neighbouring guard rings in pa_bias stood 0.27 to 0.4 um apart (diff/tap.3, licon.2, li.3), because devices of different heights shared a ring side and their tap contacts did not line up. Rings now either coincide, for devices of one height, or stand 0.6 um apart and are joined in local interconnect. Abutted nfet_g5v0d10v5 rings put their n-tip implants 0.68 um apart (hvntm.2), so those devices never share a ring.

### Wells and thick-oxide marker short of the tallest device
The n-well fill over a group of mixed heights covered only the lowest device (nwell.2a, hvi.5), and the OTA tail pair's well stood 1.5 um from the OTA nfets (hvi.2a). The fill now reaches the tallest device, and the well stands 2.5 um off.

### Metal 3 near the MIM bottom plates
Metal 3 bridges between MIM bottom plates in pa_stack, and straps of the row above the delay capacitor in pa_bias, came within 1.34 um of a MIM (capm.11, capm.2b, 1,208 errors in pa_stack). Bottom plates are now joined on metal 2 through via2 in the strip beside each top plate, 1.3 um apart, and rows start 1.4 um above a plate. A via2 under the middle of a plate (capm.8) moved to the side strip. The driver's drain and tank stacks land 1.5 um clear of the MIM arrays.

### Minimum metal areas
Short straps, lone via pads and an unused gate pad broke the minimum areas of metal 1 and metal 3 (met1.6, met3.6, m4.4a) in all three blocks. Straps are at least 0.6 um long and pads at least 0.52 um square.

### Generator cells that shared a guard ring edge
Minvp and Mfeed in pa_driver first shared one guard-ring edge, and Magic refuses contacts of two generator cells that partly overlap. The cells moved apart so their n-wells abut and each keeps its own ring.

### Split divider moved vg2
A first pa_bias drew RTOP, RMID and RBOT in 2, 2 and 4 segments. Each segment adds an end resistance, which lowered vg2/vpa by 0.0018 at ss_hot. RTOP, RMID and RSENSE are single segments and RBOT is two, which leaves the ratio 0.001 above the schematic's.

### Stack source return on one narrow tie
M1's source strips met a metal 2 bar along the thin row, which reached the vss pin (3 um by 1 um) through the ring ends and one metal 2 tie 1 um wide, six times over the metal's 2.8 mA/um at the stack's 15 mA average. Extracted with wire resistance, the stack read 10.57 ohm from drain to vss with both devices fully on, against 4.25 ohm capacitance-only (tt). The source bar now rises through via2, via3 and via4 arrays along the whole row to a metal 5 plane, whose vss pin runs 27.6 um along the bottom edge, and the same reading is 5.69 ohm. Most of what remains is the 185 ohm that Magic gives each diffusion contact, which no strap reaches.

### Output path and shunt return through thin metal
The DC block reached rfout over 115 um of metal 2 1 um wide (about 14 ohm), and Cshunt2 returned to vss only through the cascode ring's local interconnect and p+ diffusion, because the ring's metal 1 covered two of its four sides. The DC-block bottom plates now join a metal 5 plane whose rfout pin is 31.9 um by 60.1 um on the right edge (0.042 ohm extracted), Cshunt2's bottom plate is strapped on metal 4 and metal 5 to the source plane, and every ring is closed in metal 1.

### Driver gain lost to strap resistance
Extracted with wire resistance, the first pa_driver read 6.37 dB of driver gain at ff_hot (10.34 dB capacitance-only), and three corners were under the 8.6 dB row. The source reached its pin along a 1.2 um metal 2 rail (3.7 ohm extracted), and the tank decoupling returned through a 0.52 um metal 4 strip (8.8 ohm to its plates). The driver's source, drain and ground returns are now stacked metal to a metal 5 vss pin along the whole bottom edge, and the gain reads 9.42 dB at ff_hot.

### Generator guard rings with contacts on every side
With the generators' ring contacts at 100% on all four sides, contacts of adjacent sides came within 0.19 um at the corners (ct.2, mcon.2), and metal 1 steps at the inner corners were under 0.14 um wide (m1.1), worst where rshare1 and rshare2 share a ring side. The rings are drawn at 90% coverage on the long sides (60% on the short sides of the pa_stack resistors), and metal 1 rectangles over each ring outline close its corners. The right ends of rshare1 and rshare2 are joined on metal 2, because the shared ring side now runs between them.

### Metal 1 spacing at the vg2 ties
A one-area via stack from metal 1 to metal 3 at the via2 minimum grew the metal 1 pad to 0.40 um, which came closer than 0.14 um to the cascode row's own metal 1 (m1.2). The tie is drawn as a 0.26 um via1 under a 0.28 um via2.

### Metal 4 and metal 5 spacing in pa_driver
The source and drain metal 4 stacks over the driver array stood 0.38 um apart, under the 0.4 um needed beside metal 4 wider than 3 um (m4.5ab), so the drain stack starts 0.05 um higher. The via4 array under the driver left its metal 5 20 nm above the bus, a notch 1.0 um from the termination return (m5.2), so the array stops flush with the bus. Metal 5 needs 0.12 um around via4, twice the lower cuts' overlap, which the via primitive now takes by default.

### Input loaded by the return plane
A metal 5 vss plane over the input capacitor's top plate raised the capacitance from rfin to vss from 10 fF to 62 fF and the chip's greatest |delta| from 0.451 to 0.509 at tt. The termination return runs down two metal 5 columns beside the capacitor instead (21 fF, |delta| 0.468).

## Package

The macro's grounds are three pins joined off chip: vss_pa for the stack, vss_drv for the driver with its termination and tank decoupling, and vss for the rest, with the driver fed from a vdd branch of its own (vdd_drv). The package benches put spice/package.spice between the bench and the pins: vss_pa through 0.2 nH, vss_drv and vss through 0.5 nH each, coupled vss_pa and vss_drv wires (k 0.2), 300 ohm of substrate between each pair of grounds, and 1 nH on rfin and on every supply. Figures in this section are from scratch runs of the package_sparam and large benches on the extracted core, one corner or five at a time, unless a note names another run.

### Stack unstable on its own ground wire
With the grounds split and nothing else changed, least K in the package was -0.03 at tt, at 1.88 GHz with \|S22\| 1.01. Without the wire coupling it was -5.6, and with 0.01 nH on vss_pa 4.6, so the loop closes in the stack: the load current returns through vss_pa's wire, whose voltage appears between M1's source and a gate that the driver holds against its own ground. The coupling helps because it moves the driver's ground with the stack's. A lower wire inductance on vss_drv made it worse (-4.7 at 0.05 nH), which rules out a loop through the driver's ground. The fixes are the three notes below.

### Choke decoupling resonated with the vpa wire
The choke's cold end needs decoupling to vss_pa on chip, so that its RF current stays off vpa's wire. Four bare 30 um MIMs (7.2 pF) resonated with the 1 nH vpa wire at 1.88 GHz, exactly where K was least, and the resonant current crossed vss_pa's wire. Without them K was -0.66 at 2.24 GHz. Eight of the ten capacitors now sit behind sixteen res_high_po in parallel (6.3 ohm, about the wire's characteristic impedance against 14 pF), which took K at tt to 0.58, with the least K back near 2.1 GHz.

### Gain taken out at the stack gate
A series resistance between the interstage coupling and the stack gate damps that loop near 2 GHz. It was compared with a resistor across the tank coil and an RC from the stack gate to vss_pa, and for the same least K it cost the least gain (32 ohm: K 2.4 at tt for 16.6 dB, against 1.6 for 15.9 dB with 300 ohm across the tank). The stack gate now takes five res_high_po in parallel (W 5.73 um, L 1 um, 26 ohm). A reference of the interstage decoupling to vss_pa was also tried (10 pF from the tank's cold end), which gave K 0.76 to 0.93 with the new least at 3.3 to 3.8 GHz, and was dropped because it would join two grounds with a capacitor.

### Bias drift under drive after the gate resistance
With 32 ohm in the stack gate the large bench at tt, ss_cold and ss_hot refused its window: the fundamental still moved by 0.087, 0.197 and 0.114 dB across it (0.05 dB allowed). The lower gain raised the drive, the class-A driver rectified more (its drain fell 75 mV under drive at ss_cold), and that step, with the stack's own gate capacitance swinging on and off, displaced the stack gate's dc by 48 to 59 mV. The gate then came back through 5 kohm and the vg1 node with a time constant of about 33 ns, and vg1 itself rose 8 to 12 mV as the OTA settled. Three changes fixed it together, and none alone did:
- The driver runs at about one and a half times its former current (resistor units of L 7 um, with the drain still at one replica Vgs), so it stays more linear at the higher drive. The driver draws 3.75 mA at tt of the 3.82 mA from vdd (quiescent bench, with its tank node read at the end of the run).
- Rb is now about 1.4 kohm (L 2 um), so the gate's dc follows vg1 within a few nanoseconds.
- Five 30 um MIMs (9 pF) at the top level hold vg1, so the charge that the gate returns moves vg1 by a few millivolts.
With the driver change alone the drift at ss_cold was 0.055 dB, and with Rb and the vg1 capacitance alone 0.077 dB. The bias loop's phase margin rose to 94 to 100 degrees and enable settling stayed under 0.6 us.

### Lower quiescent current tried
A replica fed 40 uA in place of 70 uA (on the schematic) raised least K at tt from 0.82 to 1.77 with no gate resistance, and raised output power at the compression drive to 13.6 dBm and PAE to 36%, because the lower small-signal gain raises the drive at which the large bench measures. K at ss_cold was 0.84, the settling at ss_cold and ss_hot failed in the same way as above, and the bias point would have moved away from the one that the detector law, the model fit and the stress rows were set on, so it was not taken.

### Result in the package
At the stated package the least K is 1.70 (ff_cold) to 3.48 (ff_hot) and the gain 15.9 to 21.3 dB, and into the package the output power at the compression drive is 10.81 to 11.69 dBm with 21.4 to 23.5% PAE (package rows, `make test` on a clean clone of commit 72a537c). On the ideal ground the chip's gain is now 16.3 to 21.3 dB over the five corners, against 19.1 dB at worst before (run of commit 9b021ce). doc/ground.txt (commit e17ef01) gives the least K against vss_pa's inductance: K stays above 1 to 0.35 nH at ss_cold and past the sweep's 0.5 nH at tt and ff_hot, and with uncoupled wires and 100 ohm of substrate to 0.25 nH at ss_cold. The decoupling, the gate resistance and the vg1 capacitors are top-level devices beside the spirals, simulated from their SPICE lines like the coils, and are not drawn yet.

## RF paths

The RF paths of pa_stack and pa_driver are stacked metal sized by the kit's technology LEF at 90 C (metal 1 and 2: 2.8 mA/um average and 6.1 mA/um rms; metal 3 and 4: 6.8 and 14.9 mA/um; metal 5: 10.17 and 22.34 mA/um; per cut 0.29 mA for via1, 0.48 mA for via2 and via3, 2.49 mA for via4). Currents are at the compression drive at ff_hot on the extracted core with capacitance only, from the branch meters of make resistance (doc/resistance.txt); the shunt and input currents were not metered and are hand estimates. Hand resistances use the LEF's sheet resistances and Magic's per-cut values, and the extracted figures solve the network of the block's own resistance extraction from the pin to the metal beside the device terminals. Cut counts were read from the GDS.

| Path | Layers | Width | Length | Squares | Resistance, hand and extracted | Cuts | Average and rms current | Allowed average |
|---|---|---|---|---|---|---|---|---|
| M1 source, strips to the vss pin | metal 2 bar, metal 3 and 4 spans, metal 5 plane | 1.96 um bar, 60.4 um plane | 60.4 um along the row, 3.9 um to the pin | 0.1 on metal 5 | 0.03 ohm, 0.033 ohm | via1 384, via2 504, via3 480, via4 35 | 14.9 mA, 23.0 mA (39.2 mA peak) | 87 mA (via4) |
| vss pin and foot | metal 5 | 5 um | 27.6 um pin, 100 um foot | | | | as above | 51 mA |
| M2 drains to the drain pin | metal 2 bars, metal 4 plates, metal 4 band | 40 um plates, 4.2 um band | 6.3 um riser, 144 um band | | 0.1 ohm, 0.087 ohm | via1 591, via2 about 1,570, via3 about 1,524 | 14.8 mA, 17.2 mA | 28.6 mA (band) |
| Drain band to Cblock5, Cblock6 and Cshunt1 | metal 4 band and 6 um stubs | 4.2 um | up to 48 um | up to 11 | up to 0.5 ohm, not solved | | within the drain's 17.2 mA rms | 28.6 mA |
| DC-block bottom plates to the rfout pin | metal 4 strips, metal 5 plane | 1.77 um strips, 29.4 um plane | up to 128 um | up to 4.4 a plate | 0.05 ohm for the six plates in parallel, 0.042 ohm | via3 438, via4 108 | 0 mA, 14.1 mA (20.8 mA peak) | 210 mA (via3), 657 mA rms (plane) |
| Cshunt2 bottom plate to the source plane | metal 4 strip, metal 5 strap and foot | 2 um, then 5 um | 23 um, then 73 um | 5.5 and 14.6 | 0.6 ohm (3.8 kohm before), not solved | via3 55, via4 13 | about 13 mA rms, hand estimate | 20 mA (strap), 26 mA (via3) |
| Driver source to the vss pin | metal 2 strap, metal 4, metal 5 bus | 8.3 um | 3.2 um to via4, 14 um to the bus | 0.4 on metal 4 | 0.09 ohm, 0.096 ohm | via1 54, via2 100, via3 100, via4 51 | 5.0 mA, 7.0 mA (whole driver ground) | 15.7 mA (via1) |
| Driver drain to the drv_drain pin | metal 2 strap, metal 4 riser, MIM top plates, metal 4 bridge and link | 7.3 um | 9 um riser, 62 um of plates | 1.2 and about 2.4 | 0.26 ohm, 0.254 ohm | via1 48, via2 90, via3 90 | 4.7 mA, 5.8 mA | 13.9 mA (via1) |
| Termination return to the vss pin | metal 1 heads, metal 1 to 5 stacks, metal 5 strip and columns | 2.2 um strip, 2.3 and 1.6 um columns | 28 um strip, 30 and 22 um columns | about 13 a column | 0.3 ohm, 1.07 ohm with the resistor head | via1 315, via2 204, via3 204, via4 28 | about 2 mA rms, hand estimate | 30 mA (via4) |
| Tank decoupling return to the vss pin | metal 3 plates, metal 4 strip, metal 5 plane | 1.5 um strip, 32.7 um plane | 38 and 70 um | 1.2 and 2.1 | 0.07 ohm, 0.134 ohm | via3 150, via4 52 | within the driver ground's 7.0 mA rms | 10 mA (metal 4 strip) |
| rfin pin to the termination heads | metal 4 strip, metal 1 to 4 stack | 1.8 um | 10 um, then 24 um across the heads | 5.5 | 0.3 ohm, 0.38 ohm | via1 370, via2 236, via3 236 | about 2 mA rms, hand estimate | 107 mA (via1) |

Every path is under its average rule, the drain band by the least margin (14.8 mA against 28.6 mA), and the metal of each is under its rms rule. Extracted to the device terminals themselves, M1's source reads 0.43 ohm and the driver's source 2.05 ohm, most of it the 185 ohm that Magic gives each diffusion contact, which no strap reaches.

### Resistance run

make resistance runs the sparam and large benches, bare and in the package, at tt and ff_hot with the stack and driver extracted with wire resistance and every finger apart, beside the same benches on the capacitance-only netlists with merged fingers (doc/resistance.txt, run on commit 786b915 with every block drawn, 41 minutes on four cores beside other runs):

| Figure | tt, capacitance | tt, resistance | ff_hot, capacitance | ff_hot, resistance |
|---|---|---|---|---|
| Gain | 19.00 dB | 16.33 dB | 16.26 dB | 13.92 dB |
| Least K, 0.1 to 10 GHz | 129 | 90.3 | 191 | 144 |
| Output power at the compression drive | 11.52 dBm | 10.71 dBm | 11.70 dBm | 10.82 dBm |
| PAE at the compression drive | 24.5% | 20.9% | 22.7% | 19.0% |
| In the package: gain | 18.71 dB | 15.77 dB | 15.84 dB | 13.34 dB |
| In the package: least K | 2.38 | 3.50 | 3.52 | 5.30 |
| In the package: greatest \|delta\| | 0.430 | 0.402 | 0.452 | 0.427 |
| In the package: output power | 11.54 dBm | 10.69 dBm | 11.65 dBm | 10.75 dBm |
| In the package: PAE | 23.7% | 20.1% | 21.9% | 18.1% |

The resistance of the devices' terminals damps the package loop, so K in the package is higher with resistance than without, and at these two corners every stability, gain and output-power figure is met with resistance. PAE is not at ff_hot: 19.0% on the ideal ground and 18.1% in the package, under the specification's 20%, while tt reads 20.9% and 20.1%. The earlier run on commit ec121d8, before the driver's feed switch and the bias changes, read 18.7% and 17.9% at ff_hot and 19.9% in the package at tt. The sign-off rows are judged on the capacitance-only netlists, so these figures stand in signoff/pending. The strap resistance is not their cause, since the metal paths read a few tens of milliohms. The loss is in the devices' own terminals (diffusion contacts and gate poly), which the stack's and driver's finger geometry sets, and the package work cost about 1.1 points of PAE at ff_hot, most of it in the driver's higher current (22.2% against 23.3% before, capacitance-only, and 18.7% against 19.0% with resistance).

The package_large deck of this run ends 80 ns later than the bench, and the KLU solver pivots at a tenth of the column's largest entry, because the resistance-extracted package transient settled slowly and at KLU's default threshold stopped at its first time point. Before the RF-path redraw the same run gave 14.5 dB of gain at tt and 12.2 dB at ff_hot with resistance (commit 9577961).

## Test mux

### Level shifter without a state of its own with vdd absent
The vpa level shifter (M27 to M30) that drives the supply switch M31 takes both pull-down gates from vdd logic, so with vdd absent neither pull-down conducts and the cross-coupled pair keeps whatever state it had. With M40 left out of the block netlist, the supply-order testbench (benches/test_mux_absent.sp, schematic) selected mode iq with both supplies up and then let vdd fall to 0 V. M31 stayed fully on (|Vgs| 3.61 V) and vpa fed 230 uA at tt and 241 uA at ff_hot into the testbench's 10 kohm load on sense. The vpa ramps with vdd absent came up off at tt, ss_cold and ff_hot, but only by the latch's own imbalance.

A vdd-loss sense now sits on vpa. M39 holds vdd_lost low while vdd is up, M38 (0.5/20 um) pulls it up once vdd is gone, and M40 then pulls mirror_on low, which sets the latch to its off side. M38's source sits one diode drop (M37) below vpa, so with vdd up M38 is near threshold and the sense draws little from vpa. In a DC operating point of the block's schematic with vdd up and vpa at 3.6 V the whole block drew 4.0 nA at ff_hot (vdd 1.98 V), 27.8 nA at ff_hot with vdd at 1.62 V and 10.3 nA at ss_hot. These operating points were run from a scratch deck that is not kept.

### Two drop diodes left the sense too slow at ss_cold
The first sense stacked two diodes (0.5/4 um, later 2/0.5 um) above a 0.5/4 um sense pfet, which held the vpa current with vdd up under 1 nA at ff_hot. At ss_cold with vpa at 3.0 V the stack has barely three thresholds to share, so the sense current was a few picoamperes. vdd_lost stood at 0.78 to 1.08 V 26 us after vdd collapsed, against 2.30 V in the DC operating point, and the latch did not flip. One diode of 1/1 um and a 0.5/20 um sense pfet turn M31 off 0.29 us after the collapse at ss_cold. All figures are from the schematic.

### Shared pins in the first supply-order testbench
The first version of the supply-order testbench tied atest, det and ref of its three instances together. The instance in mode iq drove atest toward vdd, which forward-biased the pass pfets' drains into the n-well of the instances without vdd and lifted their vdd to 1.2 V. Every instance now has its own pins.

### Results with vdd absent
The supply-order testbench on the extracted block (commit 17d809a) ramps vpa to 3.6 V in 1 us with vdd held at 0 V through 1 Gohm and with vdd floating (1 Tohm to ground), and reads the state after 12 us. A third instance runs in mode iq with both supplies up until vdd falls at 6 us. The testbench is listed in the block's configuration for `signoff sim`, but no row reads it, so `signoff run` does not run it.

| Corner | vpa current, vdd through 1 Gohm (nA) | vpa current, vdd floating (nA) | vdd_lost (V) | Floating vdd peak (V) | M31 off after vdd falls (ns) |
|---|---|---|---|---|---|
| tt | 1.27 | 1.26 | 2.92 | 0.39 | 235 |
| ss_cold | 0.83 | 0.79 | 2.72 | 0.38 | 265 |
| ss_hot | 2.24 | 2.28 | 3.00 | 0.37 | 239 |
| ff_cold | 0.85 | 0.81 | 2.80 | 0.40 | 231 |
| ff_hot | 2.24 | 2.26 | 3.08 | 0.38 | 221 |

M31's gate stands within 14 uV of vpa in every case, so the switch is off and the mirror is unpowered. The thin-oxide nets of the floating instance stay between -2.2 mV and 0.40 V. The thick-oxide devices are not measured in this testbench, because no node of the block is driven above vpa, and the whole-circuit run below reads them.

In the whole circuit, with test_mux still simulated from its schematic and its wire-load estimates (signoff sim of the chip configuration, commit 17d809a), the supply-order testbench at ff_hot read 0.445 V on the worst thin-oxide device and 3.6 V on the worst thick one. In its operating point with vdd absent, M31's gate stood at 3.59999 V and vdd_lost at 3.30 V. The power-down current at ff_hot read 22.12 uA, the quiescent power at tt 22.36 mW, and the test-pin copy in mode iq 1.80% at tt and 4.03% at ss_cold from Idq/100, so mode iq still works at the low supplies.

### Narrow inverter nfets broke metal spacing
The gate-drive and select inverter nfets (M6, M14, M22, M26) were 0.5 um wide. On a 0.15 um gate the layout puts the source and drain via1 pads at opposite ends of the strips, and at 0.5 um they landed at one height 0.44 um apart (met1.2 and met2.2, 64 Magic and 8 KLayout errors). These nfets are now 1 um wide in the schematic and the layout, which only speeds the turn-off of the pass gates.

### Switch well too close to the substrate ring
The n-tap ring of M31, the last device of its band, stood 0.9 um from the outer substrate ring (diff/tap.20, 139 errors). The outer ring now stands 2 um beyond the widest band.

### Layout
The block is drawn in five bands by the same band, track and spine scheme as pa_bias: one band for each select (delay resistor, NAND, gate-drive inverter, pass gate and delay capacitor), one for the level shifter, vdd-loss sense, supply switch and cascode, and one for the bleed resistor and the sense mirror. The mirror row holds a unit dummy, eight units of M32, M33, eight units of M32 and a unit dummy, so M33 sits at the centroid of M32. The dummies are shorted off to vpa, and every pfet well is tied to its own supply (vdd for the thin pfets, vpa for the thick ones). The delay and bleed resistors are res_high_po_0p35 in the schematic as in the layout. The block measures 150.9 um by 101.1 um, and the bleed resistor (100 segments of 20 um) takes most of the top band.

The block's own configuration holds the mirror ratio with 800 uA forced into sense and atest held at 0.9 V. On the extracted block the test-pin current lies between -1.32% (ss_cold) and 2.02% (ff_cold) of a sixteenth of the sense current (signoff run of commit 17d809a), against the 10% that the plan's budget allows for the sense copy. Mismatch of the block alone was not simulated.

### Mirror output and logic nodes past the rails across the enable edges
With test_mux extracted in the chip (signoff sim of edge_rise at ff_cold, test_mux of commit b5d0e34), the iq pass pfet M24 read 2.219 V from gate to source. While the PA turns on, the sense node falls fast and kicks iq_high below ground through M33's gate, and the cascode M36, whose gate sat one Vgs above vdd, carried the kick to iq_out, so iq_out went below ground under M24's gate at vdd. M41 now grounds the cascode gate outside mode iq, but iq_out still dipped to -43 mV through the cascode's own capacitance (2.023 V on M24, same bench on the core of commit 115a54c), and the static select logic, whose nodes moved 0.3 to 0.8 mV past the rails, read up to 1.981 V. At the fast corners vdd equals the thin-oxide limit, so the select logic, the gate drives and the three pass gates are now g5v0d10v5 devices, and test_mux holds no thin device. A 1.62 V gate cannot pass 0.9 V on thick oxide, so the iq pass gate takes its gates from the vpa latch (mirror_on and mirror_on_b), and the latch is driven from the delayed selects (on_iq and on_b_iq) so that the iq path still breaks before it makes, which made the select inverter M25 and M26 unnecessary. On the extracted core of commit 451ee44 the edge benches then read 1.980 V at worst at ff_cold and ff_hot, across the kit's select buffers, the copy error in mode iq was 0.60% at ss_cold and the locked pin drew 1.6 nA at tt (signoff sim).

## Driver off state and enable ramp

The driver's tank feed (Rfeed1 to Rfeed4) and its replica chain now hang from one node, feed, which Mfeed (pfet_g5v0d10v5, W 672 um, L 0.5 um, 48 fingers) switches from vdd. Because the replica and the tank share the switch, the drain sits at the replica's gate voltage at every current, so it follows the bias up and down while the switch opens and closes. Mfeed's gate is en_b, driven by a weak enable inverter (Minvn W 0.42 um, L 3 um, Minvp W 0.42 um, L 0.5 um), and Cramp (cap_mim_m3_1, 16 um by 16 um, 0.5 pF) from en_b to feed acts as a gate-to-drain capacitor, so the feed slews at the inverter current divided by Cramp while the switch conducts. The gate clamp Mclamp is removed. With the feed off, the replica diode pulls the driver gate to the level where its current meets the switch's leakage (0.05 to 0.2 V), and the drain and feed settle near the same level.

| Figure | Corner | Value | Run |
|---|---|---|---|
| Feed rise, 10% to 90% | ff_hot | 200 ns, starting 105 ns after en | scratch copy of the edge_rise deck, extracted core, commit 8abb3de |
| Feed fall, 90% to 30% | ff_cold, ff_hot | 50 ns, 80 ns, over by 140 ns after en | scratch driver bench, schematic |
| Drain in the off state | tt, ff_hot, ss_cold | 0.06 V, 0.08 V, 0.20 V | scratch driver bench, schematic |
| Enable settling | tt, ss_cold | 0.462 us, 0.712 us | startup, extracted core, commit 8abb3de |

### Driver drain at vdd while off
With the tank feed straight from vdd, the drain sat at vdd with en low and stepped down about 1.1 V as en rose, which pulled vg1 below ground through the interstage capacitors (design review, case E4). On the extracted core of commit 27e335f the edge_rise bench at ff_hot read 2.294 V drain to source and 2.199 V gate to drain on Mdrv, and 2.148 V on the vg1 clamp MNVG1OFF. A soft start on the driver's enable alone had not helped, because the off state was still at vdd. Feeding the tank through the replica's switch removes the cause.

### Switched feed sized for the old current
The common switch carries about 17 times the replica current, so it was sized at 17 times the old replica switch to keep the replica's drop (78 mV at tt, 84 mV before). The replica current is then unchanged, but the drain now sits at the replica's Vgs where it used to sit one switch drop above it, about 55 mV lower. Through drain-induced barrier lowering the driver draws 3% less (3.46 mA against 3.56 mA at tt in the scratch driver bench, schematic). pa_driver's own configuration (extracted with wire resistance) reads 8.885 dB of driver gain at ff_hot and 17.85 mS at ss_hot, against 9.11 dB and 18.16 mS for commit 27e335f, both above their rows. The large-signal benches, whose settling check reacts to the driver's current, read as below, so the current was not trimmed back.

### Ramp from the inverter alone was too steep
A weak inverter driving the switch gate alone, with no ramp capacitor, gave a feed rise (1.0 V to 1.7 V) of 30 to 45 ns at ff_cold with pull-downs of L 4 to 6 um, because the switch goes from off to fully on within 0.3 V of its gate. With a pull-up of L 2 um the fall started 150 ns after en and ended about 280 ns after it at ff_hot, close to the time at which pa_bias grounds the idle node under vg1 (about 300 ns, estimated by hand from its RC delay). Cramp makes the slew linear and set by the inverter current, and the stronger pull-up ends the fall within 140 ns at ff (scratch driver bench, schematic).

### No gate clamp
Mclamp held the driver gate at vss while en_b was high. Driven from en_b it would ground the gate before the feed had ramped down, and the drain would jump to the feed level. A thin device with its gate on vdd also sits at the 1.98 V rating at the fast corners. With the feed off no current reaches the replica or the driver, so the replica diode holds the gate below threshold and the clamp is not needed. A weak keeper from feed to vss on en_b was also tried on the extracted core (W 0.42 um, L 1 um) and left the vg1 dip below unchanged, so it was not added.

### Results on the extracted core
Edge benches at ff_hot and ff_cold, commit 8abb3de. The peaks of Mdrv are the running swing only, and every other thin device of pa_driver stays at the replica's Vgs.

| Device | edge_rise ff_hot | edge_rise ff_cold | edge_fall ff_hot | edge_fall ff_cold |
|---|---|---|---|---|
| Mdrv, drain to source | 1.489 V | 1.315 V | 1.488 V | 1.289 V |
| Mdrv, gate to source | 0.811 V | 0.581 V | 0.858 V | 0.641 V |
| Mrep | 0.894 V | 0.876 V | 0.894 V | 0.876 V |
| MNVG1OFF in pa_bias | 1.997 V | 1.998 V | 1.980 V | 1.980 V |
| Worst thin device of the core | 2.143 V (MPDOFF, pa_bias) | 2.159 V (MPDOFF, pa_bias) | 2.084 V (MNNAND1, pa_bias) | 2.098 V (MNNAND1, pa_bias) |

MNVG1OFF's 1.997 V on the rising edge comes at the edge of en itself (30.8 ns), where pa_bias's NAND lifts late_b 17 mV above vdd, and it read 1.993 V with the driver held on throughout. After that vg1 drifts to -4.5 mV (1.984 V on the clamp) with the driver held off throughout as well, so neither figure comes from the driver's coupling. det_env's xm9 reads 2.050 V on the rising edge at ff_cold. The four edge rows stay unmet through pa_bias and det_env.

The other chip rows on the extracted core of commit 8abb3de, one bench at one corner each:

| Bench | Corner | Figures |
|---|---|---|
| large | ss_cold | 10.96 dBm, 24.2% PAE, gain 19.78 dB |
| large | ff_hot | 11.72 dBm, 22.3% PAE, gain 16.07 dB |
| package_large | ss_cold | 10.95 dBm, 23.3% PAE |
| package_large | ff_hot | 11.66 dBm, 21.4% PAE |
| sparam | ff_cold | gain 21.12 dB, least K 152, greatest \|delta\| 0.457 |
| package_sparam | ff_cold | gain 21.01 dB, least K 1.74, greatest \|delta\| 0.459 |
| quiescent | tt | 22.2 mW |
| startup | tt, ss_cold | 0.462 us, 0.712 us |
| powerdown | tt, ff_hot | 17.9 uA, 22.1 uA |

The large-signal settling check passed in every large and package_large run above. Power-down current at ff_hot rose from 21.5 uA to 22.1 uA, most likely the leakage of the wider switch. The other corners of these benches were not run.

## Detector

det_env is drawn in three bands over one row of MIMs. The followers M1 and M3 are split into two 4 um fingers each and placed in the order M1, M3, M3, M1, and the sinks M2 and M4 sit side by side in the middle of the four units of the bias diode M5. Each row has a shorted dummy at both ends. The hold capacitors C5 and C10 are placed side by side in one orientation. Every MIM plate rises on metal 5 to a wide metal 4 track over the row, and a closed metal 1 tap ring surrounds the block. The block measures 171.2 um by 93.6 um.

| Port | Function |
|---|---|
| rf | the PA drain, through the MIM tap |
| det | detector follower output, held on C5 |
| ref | idle replica output, held on C10 |
| ibias | 10 uA from pa_bias into the bias diode |
| en | PA enable, high to run |
| vdd, vss | core supply and ground |

The block's own configuration runs one row on the extracted det_env, the idle offset of det against ref with en high and no tone. Its bench also prints the step of det minus ref for a 1 V drain tone, for which the extracted block reads 72.0 mV at tt and 66.3 to 78.1 mV over the five corners, against 75.4 mV from the schematic at tt (signoff run of commit 4b98845).

### Tap divider drew current in power-down
The 1.5 Mohm divider that sets the DC across the series MIMs C1 and C2 stayed across the drain, which the choke holds at vpa in power-down, and drew 2.4 uA at ff_hot. The foot of R2 now returns to vss through M10, an nfet_g5v0d10v5 driven by en. While M10 is off, tap_mid rises to the drain's DC through R1, so M10's drain and C2 both see vpa. The power-down bench reads 19.38 uA at ff_hot against 22.12 uA before (schematic, commits 4b98845 and 27e335f). The remainder is the drain shunt's share resistors in pa_stack.

### Gate bias switch over its rating as en rose
The edge_rise bench at ff_cold found the thin pfet M9, which switches the follower gate bias, at 2.050 V from drain to source (schematic, commit 27e335f). Before en rises, bias_top is held at ground through R6 and R7 with vdd across M9, and the falling edge of en_b pulls it below ground through the gate overlap. The thin enable inverter and the sink clamp M6 reached 1.988 V, because en_b overshoots the rails by a few millivolts. M6 to M9 are now g5v0d10v5 devices of 0.5 um length. M9 is 10 um wide in two fingers, so that it drops 28 mV at 20 uA at tt, as the thin switch did (30 mV), and the gate bias is unchanged. The chip's detector bench at tt reads an error of 0.034 dB (0.031 dB before), with readings of 25.9, 68.7 and 163.1 mV at the three levels, and 0.045 to 0.640 dB over the eight mismatch samples (schematic, commit 4b98845).

Peaks in det_env across the edges of en with the tone on (schematic, commit 4b98845, other blocks as committed):

| Bench and corner | Thin vds | Thin vgs | Thick vds | MIM |
|---|---|---|---|---|
| edge_rise, ff_cold | 1.628 V (M1) | 0.853 V (M1) | 3.640 V (M10) | 3.600 V (C2) |
| edge_rise, ff_hot | 1.941 V (M1) | 0.800 V (M1) | 3.631 V (M10) | 3.600 V (C2) |
| edge_fall, ff_cold | 1.521 V (M3) | 1.000 V (M1) | 3.570 V (M10) | 3.567 V (C2) |
| edge_fall, ff_hot | 1.455 V (M3) | 0.958 V (M1) | 3.561 V (M10) | 3.559 V (C2) |

The closest is M1 while en rises at ff_hot. In power-down its gate is at ground and det leaks down to about 40 mV, so nearly all of vdd stands across it. The thick devices' largest gate-to-source peak is 2.019 V (M6). In the chip trial with the extracted det_env described below, the same four runs (commit 532ee62) moved these peaks by 37 mV or less, with 1.942 V (M3, edge_rise, ff_hot) as the largest thin peak, 3.640 V on M10 and 3.601 V on C2.

### Ring tie shorted the tap to ground
The first layout tied the ring of the short resistors through R3, whose single segment puts its lower end at the ring's middle, so the two metal 3 stubs coincided and LVS found tap joined to vss. The rings of R3, R5, R6 and R7 now share one group with R4 and are tied through R4's ring. Rings that do not share a side are joined in metal 1 as well as local interconnect along their bottom edges.

### Idle offset read before the replica had settled
With the idle window 1.35 us after en rose, the offset bench read 0.146 mV on the extracted block and 0.098 mV on the schematic (tt), against its 0.15 mV row. The replica's middle node and tap_mid settle with time constants near 0.45 us and 0.2 us after enable, and det and ref differ until they have. The window now starts 2.85 us after en rises, where the offset is 0.0018 to 0.0256 mV over the five corners (extracted, signoff run of commit 4b98845).

### Reading lower on the extracted block
Extraction gives the tap 72 fF to nets that are quiet at 2.44 GHz (45 fF of it to vss), against its 0.4 pF shunt, and 17 fF to tap_mid beside C2, so the extracted block reads a given drain tone about 4% lower than the schematic (72.0 mV against 75.4 mV at tt in the offset bench). In a trial of the chip configuration with the extracted det_env and without its wire-load estimates, which is not committed, the chip's detector bench at tt read 24.7, 65.9 and 156.8 mV at the three levels and an error of 0.262 dB, with 0.168 to 0.583 dB over the eight mismatch samples (commit 4b98845). At ss_cold, where the schematic reads 0.501 dB, the trial read 0.393 dB (commit 532ee62, without mismatch samples), because the lower reading offsets part of that corner's excess. The law and its 10 dBm constant were measured with the schematic, so they should be measured again once the chip simulates the extracted block.

## Share resistors in power-down

Rshare1 and Rshare2 (100 kohm each) hold the middle node of the drain shunt pair at half the drain voltage. In power-down the choke holds the drain at vpa, so at 3.6 V the pair drew 18 uA of the 22.1 uA that the power-down bench read at ff_hot. Without a switch they would have to be about 12 Mohm to fit the 2 uA, which is too large to draw.

Mshare, an nfet_g5v0d10v5 of W 1 um and L 0.5 um, now sits between the foot of Rshare2 and vss, with its gate on vg2. vg2 stands near 0.72 vpa while the PA runs and is clamped to vss in power-down and while vdd is absent, so the block needs no new pin. With 2.16 V on its gate (the least vg2, at vpa 3.0 V) the switch reads 3.1 to 4.9 kohm at tt, ss_cold, ss_hot and ff_hot, in series with 100 kohm, and the middle node sits at 0.505 to 0.507 vpa in place of 0.5 vpa. With the switch open, Rshare1 pulls the middle node up to the drain. Cshunt1 then holds almost nothing, while Cshunt2 and Mshare hold vpa (3.6 V at ff_hot, against 5 V for the MIMs and 5.5 V for the thick devices). Mshare leaks 0.68 nA with 3.6 V across it at ff_hot. These figures are scratch operating points of the device and of the block's schematic and extracted netlist. The extracted block draws 4.1 nA from its drain in power-down at ff, 85 C and 3.6 V.

In the layout Mshare has its own thick-oxide tap ring between the side column and the foot of rshare2, and the share resistors moved 2.5 um to the right to make room. Its gate reaches the vg2 column on metal 4. Because rshare2's foot is no longer vss, the share resistors' ring is tied in metal 1 to the switch ring, which joins the vss column on metal 2. The block's own configuration passes with the switch drawn (DRC, LVS, extraction, both rows and the three planted faults).

The figures below are from signoff sim of the chip configuration with pa_driver, pa_stack, pa_bias and test_mux extracted (capacitance only, parallel fingers merged) and det_env from its schematic. Before is commit b5d0e34, after is commit 9be1c8b.

| Figure | Bench, corner | Before | After |
|---|---|---|---|
| Supply current in power-down | powerdown, ff_hot | 22.12 uA | 3.74 uA |
| Output power, PAE | large, tt | 11.54 dBm, 23.783% | 11.54 dBm, 23.783% |
| Thin-oxide peak \|Vds\|, \|Vgs\| | stress, ff_hot, vpa 3.6 V | 1.981 V, 1.985 V | 1.981 V, 1.985 V |
| Thick-oxide peak \|Vds\|, MIM peak | stress, ff_hot, vpa 3.6 V | 3.858 V, 3.6 V | 3.858 V, 3.6 V |
| Thin-oxide peak \|Vds\|, \|Vgs\| | edge_fall, ff_hot, vpa 3.6 V | 2.046 V, 2.2 V | 2.046 V, 2.2 V |
| Thick-oxide peak \|Vds\|, MIM peak | edge_fall, ff_hot, vpa 3.6 V | 4.698 V, 3.6 V | 4.698 V, 3.6 V |
| Thin-oxide peak \|Vds\|, \|Vgs\| | edge_rise, ff_hot, vpa 3.6 V | 2.295 V, 2.2 V | 2.295 V, 2.2 V |
| Thick-oxide peak \|Vds\|, MIM peak | edge_rise, ff_hot, vpa 3.6 V | 4.077 V, 3.601 V | 4.077 V, 3.609 V |
| Thick-oxide peak with vdd absent | order_absent, ff_hot, vpa 3.6 V | 3.6 V | 3.6 V (Mshare) |

Of the 3.74 uA, 3.2 uA comes from vpa, and most of that is the detector tap's 1.5 Mohm divider (2.4 uA at 3.6 V). Across both enable edges every device but the shunt pair and Mshare peaks within 1 mV of its earlier value, and Cshunt1 peaks 27 mV lower. While en falls, Cshunt2 charges toward vpa through Rshare1 and reaches 3.34 V (3.14 V before) by the end of the 0.8 us run, with Mshare at 3.34 V. While en rises, both start from vpa, and the driver's turn-on step, which lifts the drain by about 19 mV before vg2 rises, takes Cshunt2 to 3.609 V (2.83 V before) and Mshare to 3.60 V. Mshare turns on as vg2 passes about 1 V, and the middle node then falls to half of vpa over about 0.3 us while the drain swing grows. From 120 ns after en rises, Cshunt2 peaks at 3.20 V at most, and at 2.88 V once the drive is full (a scratch rerun of the edge_rise deck at ff_hot that saved the drain and the middle node).
