# foghorn-drive datasheet

foghorn-drive amplifies a 2.44 GHz tone from a 50 ohm source to 10 dBm into a 50 ohm load at 1 dB compression or better. The output stack is a thin-oxide nfet_01v8 common-source device of 100 fingers (W 500 um, L 0.15 um) under a g5v0d10v5 common-gate cascode of 100 fingers (W 800 um, L 0.5 um). Its cascode gate vg2 follows 0.72 vpa, so the thin device's drain stays near 1.65 V at the drain peak at 3.6 V. A two-finger replica of the stack, fed 70 uA from a vpa mirror of the reference, is held by a five-transistor OTA at a drain voltage of 0.47 vpa. The OTA drives the replica gate and, through 5 kohm, the main gate, so the quiescent current is a current density (about 3.9 mA) and not a voltage. A 16-finger common-source driver on vdd with a 7.5 nH tank provides about 22 dB of small-signal gain for the chain at typical.

pa_driver, pa_stack and pa_bias are drawn in Magic and simulated from their extracted layouts (capacitance extraction, parallel fingers merged). det_env, test_mux and the kit buffers stay on their schematics with estimated wire loads on the nets that reach them, and the pads carry an estimated 0.2 pF each. Unless a line says otherwise, every figure here comes from that netlist, simulated by the sign-off tool at the corner named.

## Ports

| Port | Domain | Function |
|---|---|---|
| rfin | RF | input from 50 ohm, AC coupled on chip, S11 -16.5 dB at tt (sparam bench) |
| rfout | RF | pad after the on-chip 10 pF DC block, to the 1 nH bond wire and a 3.2 nH series coil |
| vpa | 3.0 to 3.6 V | RF choke, output stack, bias OTA, vg2 divider and follower, sense mirror |
| vdd | 1.62 to 1.98 V | driver, detector, mux, controller, mirrors |
| vss | 0 V | common ground |
| iref | analog | 20 uA reference current, sunk by the macro |
| en | 1.8 V logic | PA enable, high to run; low powers down and resets the controller |
| atest | 0 to vdd | analog test pin, high impedance while locked |
| test_clk, test_csn, test_din | 1.8 V logic | serial test interface |
| test_rst_n | 1.8 V logic | controller reset, active low, with an on-chip pull-down of about 110 kohm |

## Operating conditions

| Quantity | Range |
|---|---|
| PA supply vpa | 3.0 to 3.6 V |
| Core supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Frequency | 2.44 GHz |
| Off-chip match | 1 nH bond wire and 3.2 nH series coil, each of Q 10 |
| Coils in the macro's top level | driver tank 7.5 nH and RF choke 8 nH, each of Q 10 |

The coils are lumped models with the loss resistance of Q 10 at 2.44 GHz, which they also show at DC.

## Power sweep at typical

`make characterise` sweeps the available input power in 2 dB steps at tt (3.3 V, 1.8 V, 25 C) and writes `doc/sweep_tt.txt`.

| Available input (dBm) | Output (dBm) | Gain (dB) | PAE (%) | Supply power (mW) |
|---|---|---|---|---|
| -35.12 | -8.99 | 26.12 | 0.5 | 23.39 |
| -33.12 | -6.97 | 26.15 | 0.8 | 23.67 |
| -31.12 | -4.96 | 26.15 | 1.3 | 23.99 |
| -29.12 | -2.98 | 26.14 | 2.1 | 24.44 |
| -27.12 | -1.00 | 26.12 | 3.2 | 25.16 |
| -25.12 | 0.98 | 26.10 | 4.8 | 26.28 |
| -23.12 | 2.96 | 26.08 | 7.0 | 28.02 |
| -21.12 | 4.95 | 26.06 | 10.2 | 30.63 |
| -19.12 | 6.95 | 26.07 | 14.3 | 34.48 |
| -17.12 | 8.96 | 26.08 | 19.7 | 39.94 |
| -15.12 | 10.83 | 25.95 | 25.7 | 47.05 |
| -13.12 | 12.31 | 25.43 | 30.8 | 55.11 |
| -11.12 | 13.50 | 24.62 | 34.9 | 63.90 |
| -9.12 | 14.33 | 23.45 | 37.4 | 72.17 |

The output compresses by 1 dB at 12.76 dBm, for an available input of -12.36 dBm. At the compression drive of the sign-off rows (1 dB above 10 dBm less the small-signal gain) the output is 10.83 dBm at 25.7% PAE.

## Test controller

The controller shifts test_din in on each rising edge of test_clk while test_csn is low, most significant bit first. A frame has exactly 16 bits: the 8-bit key, the 2-bit mode and six zero bits. The rising edge of test_csn closes the frame, and no trailing clock is needed. A frame whose key is 0xA5 and whose pad bits are zero loads its mode. Any other frame, including one of 15 or 17 bits, sets the mode off. The mode register is held off while test_rst_n or en is low.

| mode[1:0] | Mode | Routed to atest |
|---|---|---|
| 00 | off | nothing, the pin is high impedance |
| 01 | det | detector output |
| 10 | ref | idle replica of the detector |
| 11 | iq | current of Idq/100 into a pin held at 0.9 V |

The mux gates break before they make, with 10 to 20 ns between one gate opening and the next closing.

## Production test

The quiescent current is read in mode iq with atest held at 0.9 V, where the pin sources Idq/100 (about 51 uA at tt). Over 30 mismatch samples at tt the copy stays within -8.4% to 4.1% of Idq/100 at three sigma (iqcopy bench). The output power is read in mode det and then in mode ref, and the reading is det less ref. The reading is turned into dBm by the law in `meas/detector_law.txt`, measured at tt by `make calibrate` and scaled by the reading at 10 dBm. The detector's worst error against the true output power at 0, 5 and 10 dBm is 0.67 dB at ss_hot over the five corners and 0.40 dB over eight mismatch samples at tt (detector bench).

## Power-down

With en low the OTA, mirrors, follower, dividers, detector bias and sense mirror carry no current. The supply current is 21.5 uA at ff_hot (powerdown bench), almost all of it through the drain shunt's 100 kohm DC-sharing resistors and the detector tap's divider, which stay across the drain.
