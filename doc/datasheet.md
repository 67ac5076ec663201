# foghorn-drive datasheet

foghorn-drive amplifies a 2.44 GHz tone from a 50 ohm source to 10 dBm into a 50 ohm load at 1 dB compression or better. The output stack is a thin-oxide nfet_01v8 common-source device of 100 fingers (W 500 um, L 0.15 um) under a g5v0d10v5 common-gate cascode of 100 fingers (W 800 um, L 0.5 um). Its cascode gate vg2 follows 0.72 vpa, so the thin device's drain stays between 1.68 V (ss_cold) and 1.91 V (ff_hot) at the drain peak at 3.6 V with 3 dB of overdrive (stress bench). A two-finger replica of the stack, fed 70 uA from a vpa mirror of the reference, is held by a five-transistor OTA at a drain voltage of 0.47 vpa. The OTA drives the replica gate and, through 5 kohm, the main gate, so the quiescent current is a current density (about 3.9 mA) and not a voltage. A 16-finger common-source driver on vdd with a 7.5 nH tank provides about 22 dB of small-signal gain for the chain at typical.

pa_driver, pa_stack and pa_bias are drawn in Magic and simulated from their extracted layouts (capacitance extraction, parallel fingers merged). det_env, test_mux and the kit buffers stay on their schematics with estimated wire loads on the nets that reach them, and the pads carry an estimated 0.2 pF each. Unless a line says otherwise, every figure here comes from that netlist, simulated by the sign-off tool at the corner named.

## Ports

| Port | Domain | Function |
|---|---|---|
| rfin | RF | input from 50 ohm, AC coupled on chip, S11 -16.1 dB at tt (sparam bench) |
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

## Electrical characteristics

The figures are from one `make test` on a clean clone of commit a487bec, on the extracted core. The stress and supply rows run at 3.6 V at every corner.

| Figure | Limit | tt | Worst of the five corners |
|---|---|---|---|
| Output power at the compression drive | at least 10 dBm | 11.50 dBm | 11.08 dBm, ss_cold |
| Small-signal power gain | at least 12 dB | 22.2 dB | 19.3 dB, ff_hot |
| PAE at the compression drive, driver and bias counted | at least 20% | 25.1% | 23.1%, ff_cold |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 38.9 | 30.3, ss_cold |
| Greatest \|delta\|, 0.1 to 10 GHz | below 1 | 0.451 | 0.480, ss_hot |
| Peak thin-oxide \|Vds\| and \|Vgs\|, 3 dB over drive | at most 1.98 V | 1.801 V | 1.980 V, ff corners (devices across the rail) |
| M1 drain at the drain peak, same drive | | 1.79 V | 1.91 V, ff_hot |
| Peak g5v0d10v5 \|Vds\|, same drive | at most 5.5 V | 3.88 V | 3.90 V, ss_cold |
| Peak voltage across a MIM capacitor, same drive | at most 5 V | 3.50 V | 3.53 V, ff_cold |
| Quiescent power | at most 40 mW | 20.0 mW (stack 4.1 mA) | 21.7 mW, mismatch sample 3 |
| Detector reading error at 0, 5 and 10 dBm | at most 1.5 dB | 0.03 dB | 0.50 dB, ss_cold; 0.45 dB over eight mismatch samples |
| Whole circuit from PA enable, output power | at least 10 dBm | 11.54 dBm | 11.12 dBm, ss_cold |
| Bias loop phase margin | at least 45 deg | 101 deg | 96 deg, ss_cold |
| Quiescent current settling after PA enable | at most 5 us | 0.36 us | 0.46 us, ss_cold |
| Power-down supply current, all supplies | reported | | 22.1 uA, ff_hot |

## Crossings of the ranges

The same rows were run at corners that the specification's ranges allow but the five corners leave out (configuration `crossings`, same `make test`, extracted core). Every row is met.

| Row | tt | ss, -40 C, 1.98 V, 3.6 V | ss, 85 C, 1.98 V, 3.6 V | ff, -40 C, 1.62 V, 3.0 V | ff, 85 C, 1.62 V, 3.0 V | ss, 85 C, low R and C | ff, -40 C, high R and C |
|---|---|---|---|---|---|---|---|
| Output power (dBm) | 11.50 | 11.38 | 11.99 | 10.62 | 10.92 | 11.52 | 11.16 |
| Small-signal gain (dB) | 22.2 | 24.9 | 21.3 | 23.6 | 18.2 | 20.4 | 25.0 |
| PAE (%) | 25.1 | 22.1 | 23.0 | 26.0 | 25.9 | 28.2 | 21.3 |
| Least Rollett K | 38.9 | 27.9 | 33.9 | 53.0 | 75.8 | 46.6 | 39.6 |
| Peak thin-oxide \|Vds\| at 3.6 V (V) | 1.801 | 1.980 | 1.980 | 1.804 | 1.909 | 1.807 | 1.980 |
| Peak g5v0d10v5 \|Vds\| at 3.6 V (V) | 3.88 | 3.94 | 3.89 | 3.78 | 3.73 | 3.93 | 3.77 |
| Detector error (dB) | 0.03 | 0.59 | 0.32 | 0.32 | 0.54 | 0.60 | 0.63 |
| Quiescent power (mW) | 20.0 | 22.2 | 22.3 | 17.9 | 18.1 | 17.7 | 22.4 |
| Bias loop phase margin (deg) | 101 | 94 | 101 | 100 | 104 | 104 | 89 |
| Settling after enable (us) | 0.36 | 0.40 | 0.44 | 0.32 | 0.31 | 0.34 | 0.39 |
| Test-pin copy error in mode iq (%) | 1.8 | 5.1 | 5.1 | 5.1 | 4.0 | 2.5 | 0.5 |

The supply columns give vdd and then vpa. The stress rows take vpa at 3.6 V at every crossing.

## Power sweep at typical

`make characterise` sweeps the available input power in 2 dB steps at tt (3.3 V, 1.8 V, 25 C) on the extracted core and writes `doc/sweep_tt.txt`.

| Available input (dBm) | Output (dBm) | Gain (dB) | PAE (%) | Supply power (mW) |
|---|---|---|---|---|
| -31.18 | -8.99 | 22.19 | 0.6 | 20.60 |
| -29.18 | -6.98 | 22.20 | 1.0 | 20.94 |
| -27.18 | -4.98 | 22.21 | 1.5 | 21.46 |
| -25.18 | -2.97 | 22.21 | 2.3 | 22.27 |
| -23.18 | -0.95 | 22.23 | 3.4 | 23.50 |
| -21.18 | 1.07 | 22.26 | 5.0 | 25.35 |
| -19.18 | 3.15 | 22.33 | 7.3 | 28.16 |
| -17.18 | 5.29 | 22.47 | 10.4 | 32.32 |
| -15.18 | 7.50 | 22.68 | 14.6 | 38.30 |
| -13.18 | 9.69 | 22.87 | 19.9 | 46.40 |
| -11.18 | 11.53 | 22.71 | 25.2 | 56.15 |
| -9.18 | 12.90 | 22.08 | 29.1 | 66.57 |
| -7.18 | 13.92 | 21.10 | 31.8 | 76.89 |
| -5.18 | 14.45 | 19.64 | 32.8 | 84.14 |

The gain rises by 0.7 dB before it compresses, as a class-AB stack does, and the output compresses by 1 dB at 13.82 dBm for an available input of -7.37 dBm. At the compression drive of the sign-off rows (1 dB above 10 dBm less the small-signal gain) the output is 11.50 dBm at 25.1% PAE.

## Load line

`make loadline` sweeps the series match coil from 3.0 to 5.7 nH at tt, ss_cold and ss_hot on the extracted core and writes `doc/loadline.txt`, with the parallel load that the drain sees (104 to 183 ohm). Output power and PAE at the compression drive both rise as the load falls over the whole range, and near 167 ohm the output falls under 10 dBm at ss_cold. The series coil is 3.2 nH, about 109 ohm at the drain.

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

The quiescent current is read in mode iq with atest held at 0.9 V, where the pin sources Idq/100 (40.5 uA against 41.2 uA at tt). The copy is within 4.0% of Idq/100 at every corner and within -9.0% to 5.7% at three sigma over 30 mismatch samples at tt (iqcopy bench). The output power is read in mode det and then in mode ref, and the reading is det less ref. The reading is turned into dBm by the law in `meas/detector_law.txt`, measured at tt by `make calibrate` on the extracted core and scaled by the reading at 10 dBm. The detector's worst error against the true output power at 0, 5 and 10 dBm is 0.50 dB at ss_cold over the five corners, 0.45 dB over eight mismatch samples at tt and 0.63 dB over the crossings (detector bench). While the controller is locked, after a frame with one key bit wrong and after a reset with no frame, the pin draws at most 2.2 nA with atest forced to 0 V or to vdd (locked bench).

## Supplies and enable

The two supplies may come up or go down in either order. With vdd absent, a vdd sense of g5v0d10v5 devices on vpa clamps vg2 and vg1 and sets the bias level shifter off, so M1's drain sits at 0.12 V at tt, and every device stays within its rating with vpa rising to 3.6 V while vdd is absent and with vdd collapsing under a running PA (order benches). When en rises, vg2 comes up first and vg1 is released after an RC delay of about 0.4 us; when en falls, the driver bias and vg1 go first and vg2 follows after the delay. While vg2 is up and vg1 is held, vg1 sits on an idle bias at which M1 carries about 0.5 mA, so the stack's middle node cannot float up toward vg2.

Across the edges of en with the tone 3 dB above the compression drive at 3.6 V, every g5v0d10v5 device stays under 4.8 V, but thin-oxide devices exceed 1.98 V at the fast corners (edge benches): the enable logic's NAND nfet reaches 2.10 V when its floating series node is pulled below ground, the driver reaches 2.18 V across its drain and 2.14 V across its gate while it turns on or off with the tone present, and the vg1 clamp reaches 2.34 V gate to source when the driver's turn-on step pulls vg1 below ground. These rows are open. The core supply at the fast corners equals the thin-oxide limit, so a thin device at a rail exceeds it with any coupled edge, and the design notes give the three variants tried.

## Power-down

With en low the OTA, mirrors, follower, dividers, detector bias, sense mirror and reference diode carry no current, and the reference pin sinks none. The supply current from all supplies is 22.1 uA at ff_hot (powerdown bench), 21.6 uA of it from vpa, which feeds the drain shunt's 100 kohm DC-sharing resistors and the detector tap's divider across the drain, and the vdd sense's pull-up.

## Layout

pa_driver, pa_stack and pa_bias are drawn by one Magic script each (`layout/`), which places the kit's device generators and draws the straps. Each passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in LVS, in a sign-off configuration of its own that also holds one row on the block alone. The views below are rendered from the built GDS by `doc/plots/layout.py` (`make plots`).

| Block | Size | Area | Extracted wiring capacitance | Row on the block alone |
|---|---|---|---|---|
| pa_driver | 97.4 um by 88.0 um | 8,564 um2 | 551 fF | driver gain into the stack's gate, at least 8.6 dB |
| pa_stack | 164.0 um by 124.0 um | 20,336 um2 | 1,879 fF | drain current over replica current, 47.5 to 52.5 |
| pa_bias | 110.1 um by 98.5 um | 10,945 um2 | 1,196 fF | vg2 over vpa, 0.70 to 0.74 |

In pa_stack the thin row holds, from one end to the other, a dummy, half of M1, half of the sense copy, the replica, the other half of the sense copy, the other half of M1 and a dummy, and the cascode row above repeats the order, so the replica sits at the centroid of the output devices and the sense copy is symmetric about it. Each row has its own substrate ring. The MIMs of the DC block, the vg1 and vg2 decoupling and the drain shunt fill the area above the array.

![pa_driver](plots/layout_pa_driver.png)

![pa_stack](plots/layout_pa_stack.png)

![pa_bias](plots/layout_pa_bias.png)
