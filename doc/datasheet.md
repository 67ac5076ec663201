# foghorn-drive datasheet

foghorn-drive amplifies a 2.44 GHz signal from a 50 ohm source to 10 dBm into a 50 ohm load at 1 dB compression or better, for a low-power pi/4-DQPSK transmitter. The output stack is a thin-oxide nfet_01v8 common-source device of 100 fingers (W 500 um, L 0.15 um) under a g5v0d10v5 common-gate cascode of 100 fingers (W 800 um, L 0.5 um). Its cascode gate vg2 sits near 0.72 vpa and follows M2's threshold, so the thin device's drain stays between 1.66 V (ss_cold) and 1.85 V (ff_hot) at the drain peak at 3.6 V with 3 dB of overdrive, and under 1.97 V into a 2:1 load mismatch. A two-finger replica of the stack, fed 70 uA from a vpa mirror of the reference, is held by a five-transistor OTA at a drain voltage of 0.47 vpa. The OTA drives the replica gate and, through 1.4 kohm, the main gate, so the quiescent current is set as a current density (4.1 mA at tt) and not as a voltage. A 16-finger common-source driver on its own supply pin with a 7.5 nH tank feeds the stack gate through a 26 ohm series resistance, and the chain has 19.0 dB of small-signal gain at typical. The driver's tank feed and bias replica hang from one g5v0d10v5 switch that ramps over about 200 ns, so the driver's drain never steps as en moves. The stack, the driver and the rest of the macro return to three ground pins, which are joined off chip, and the macro is stable in the package stated below.

For a DC-only production tester, a source-follower envelope detector with a matched idle replica and a 1/100 copy of the quiescent current reach the analog test pin atest through a transmission-gate mux. A serial test controller opens the mux only after an 8-bit key, and the pin is high impedance while it is locked.

Every analog block (pa_driver, pa_stack, pa_bias, det_env and test_mux) is drawn in Magic and simulated from its extracted layout (capacitance extraction, parallel fingers merged). The kit buffers are simulated from the kit's netlists, and each pad carries an estimated 0.2 pF. The choke's damped decoupling, the stack gate's series resistance and the vg1 reservoir are top-level devices beside the coils, simulated from their SPICE lines and not drawn. This netlist is called the extracted core below. Every figure names its source (extracted core, model or RTL) and the run that made it.

## Block diagram

```
          vdd_drv (1.8 V)                             vpa (3.0 to 3.6 V)
              |                                         |
        Rfeed + tank coil                   choke (8 nH), damped decoupling to vss_pa
              |                                         |
 rfin --Cin--[pa_driver]--Cc--Rg--[pa_stack: g5v0d10v5 cascode over nfet_01v8]--drain--Cblock-- rfout
              | vss_drv               | vg1 via Rb     | vg2    replica and   |  shunt C
                                      |                |        sense copy    |  vss_pa
                          [pa_bias: replica OTA loop, vg2 follower, enable sequencing] <-- iref, en
                                                                              |
                          [det_env: detector and idle replica] <--- MIM tap --+
                                  | det, ref                 | sense
                          [test_mux: three transmission gates, vpa sense mirror] ---- atest
                                  | sel_det sel_ref sel_iq (kit buffers)
                          [test_ctrl: serial register, 8-bit key] <-- test_clk test_csn test_din test_rst_n, en
                           vdd and vss for pa_bias, det_env, test_mux, buffers and test_ctrl
```

| Block | Contents |
|---|---|
| pa_driver | 50 ohm input termination, common-source nfet_01v8 driver with its one-finger replica bias, ramped feed switch, tank feed and interstage coupling |
| pa_stack | output device M1, cascode M2, the replica (M1r, M2r) at their centroid, the sense copy, vg1 and vg2 decoupling, drain shunt and DC block |
| pa_bias | reference mirrors, five-transistor OTA, vg2 divider that follows M2's threshold and its follower, enable delay and clamps on thick oxide, vdd sense on vpa |
| det_env | source-follower envelope detector, its idle replica and their bias |
| test_mux | three pass gates to atest, the vpa mirror of the sense copy and its vdd-loss sense, all on thick oxide |
| test_ctrl | serial register with the unlock key (SystemVerilog, routed in sky130hd) |

## Ports

| Port | Domain | Function |
|---|---|---|
| rfin | RF | input from 50 ohm, AC coupled on chip, S11 -16.0 dB at tt (sparam bench), -11.8 dB through the package wire |
| rfout | RF | pad after the on-chip 10 pF DC block, to the 1 nH bond wire and a 3.2 nH series coil |
| vpa | 3.0 to 3.6 V | RF choke, output stack, bias OTA, vg2 divider and follower, sense mirror |
| vdd | 1.62 to 1.98 V | bias mirrors, detector, mux, buffers and controller |
| vdd_drv | 1.62 to 1.98 V | driver and its tank feed, the same supply as vdd on its own pin |
| vss_pa | 0 V | the stack's ground: M1's source, replica, sense copy, gate decoupling, drain shunt and choke decoupling |
| vss_drv | 0 V | the driver's ground: its source, input termination and tank decoupling |
| vss | 0 V | ground of the bias, detector, mux, buffers and controller |
| iref | analog | 20 uA reference current, sunk by the macro |
| en | 1.8 V logic | PA enable, high to run; low powers down and resets the controller |
| atest | 0 to vdd | analog test pin, high impedance while locked |
| test_clk, test_csn, test_din | 1.8 V logic | serial test interface |
| test_rst_n | 1.8 V logic | controller reset, active low, with an on-chip pull-down of about 110 kohm |

The three grounds must be joined off chip, and on chip they meet only through the substrate. vdd and vdd_drv are one supply on two pins, so that the driver's decoupling returns to vss_drv alone.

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

The sign-off corners are the five of the specification and six crossings of its ranges.

| Corner | Process | vdd | vpa | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 3.3 V | 25 C | typical |
| ss_cold | ss | 1.62 V | 3.0 V | -40 C | high |
| ss_hot | ss | 1.62 V | 3.0 V | 85 C | high |
| ff_cold | ff | 1.98 V | 3.6 V | -40 C | low |
| ff_hot | ff | 1.98 V | 3.6 V | 85 C | low |
| ss_cold_high | ss | 1.98 V | 3.6 V | -40 C | high |
| ss_hot_high | ss | 1.98 V | 3.6 V | 85 C | high |
| ff_cold_low | ff | 1.62 V | 3.0 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| ss_hot_rclow | ss | 1.62 V | 3.0 V | 85 C | low |
| ff_cold_rchigh | ff | 1.98 V | 3.6 V | -40 C | high |

The stress, rugged, supply-order and enable-edge rows take vpa at 3.6 V at every corner.

## Package

The figures of the package rows assume the bench-side model `spice/package.spice` between the board and the pins. Ground and supply wires have Q 30 at 2.44 GHz and rfin's wire Q 10. rfout keeps the bench load's 1 nH bond wire.

| Pin | Wire to the board |
|---|---|
| vss_pa | 0.2 nH in all, counting the on-chip route from the array to its pads |
| vss_drv | 0.5 nH, coupled to vss_pa's wire with k = 0.2 |
| vss | 0.5 nH |
| vpa, vdd, vdd_drv | 1 nH each |
| rfin | 1 nH |
| Between each pair of grounds | 300 ohm of substrate |

The pin order that these figures assume places the macro at the die edge with rfin and rfout on opposite sides, vss_pa on at least four pads or downbonds beside the stack, and vss_drv on the pad next to vss_pa. The driver's tank and the RF choke are on-chip spirals with no pads, and their cold ends are decoupled on chip to vss_drv and vss_pa, so their RF current never crosses a bond wire.

`make ground` sweeps vss_pa's inductance from 0 to 0.5 nH with the rest of the package as stated, at couplings of 0, 0.2 and 0.3 and substrate resistances of 100 ohm, 300 ohm and 1 kohm, and writes the least K and the gain at each point to `doc/ground.txt` (run on commit 8c7d999, extracted core). The table gives the largest vss_pa inductance at which K stays above 1 from 0.1 to 10 GHz.

| Corner | Stated coupling and substrate | Worst coupling and substrate (uncoupled wires, 100 ohm) |
|---|---|---|
| tt | 0.5 nH or more (end of the sweep) | 0.40 nH |
| ss_cold | 0.35 nH | 0.25 nH |
| ff_hot | 0.5 nH or more (end of the sweep) | 0.5 nH or more |

With pa_stack and pa_driver extracted with wire resistance, the package benches read a least K of 3.50 at tt and 5.30 at ff_hot, 15.8 and 13.3 dB of gain and 10.69 and 10.75 dBm at the compression drive, and PAE of 20.1% at tt but 18.1% at ff_hot, under the 20% of the package row (`make resistance`, `doc/resistance.txt`, run on commit 786b915). `make resistance` runs tt and ff_hot only. Without the package, with that extraction, ss_hot fails both rows, with output power under 10 dBm and PAE under 20%. PAE also fails at ff_cold and at most crossings, output power fails at the fast low-supply crossings, and M1's drain-to-source voltage at ff_hot, 3 dB over the drive at 3.6 V, exceeds 1.98 V. The sign-off rows judge the capacitance-only netlists, and these misses stand in `signoff/pending`.

The pads swing as follows at 3.6 V with the tone 3 dB above the compression drive into 50 ohm (stress bench, extracted core, `make test` of commit d900fe4), so that the integrator's protection can be fitted. rfout swings about 2.7 V either side of ground after the on-chip DC block, so a single diode to ground cannot sit there. The supplies, grounds, logic pins and atest stay within their domains.

| Pin | Peak \|V\| | Corner |
|---|---|---|
| rfout | 2.69 V | tt, 2.48 to 2.69 V over the five corners |
| rfin | 0.24 V | ss_hot, 0.12 to 0.24 V over the five corners |

## Electrical characteristics

Each row gives the least, typical and greatest value over the five corners and the six crossings, from the extracted core. The crossings run the chain's rows only, so the package, whole-circuit, supply-order, edge, rugged and locked-pin rows are over the five corners. The rugged rows take the worst of four reflection angles at each corner, and the supply-order rows the worst of vdd held at 0 V and floating. The figures are from one `.ci/run` (`make test`) on a clean clone of commit d900fe4, and the table was written by `doc/tables.tcl` from that run's values files (build/signoff/foghorn_drive/spec/values.csv and build/signoff/crossings/spec/values.csv). Units are those of the limit column, and mismatch rows follow the table. The K and |delta| figures of this datasheet take port 2 behind the off-chip match and 50 ohm. At the bare rfout pad with 50 ohm there, K is below 1 in the upper part of the band, so the bond wire's loss is part of the macro's stability.

| Figure | Limit | Min | Typ | Max | Bench |
|---|---|---|---|---|---|
| Output power at the compression drive | at least 10 dBm | 10.74 (ff_cold_low) | 11.49 | 11.82 (ss_hot_high) | large |
| Small-signal power gain at 2.44 GHz | at least 12 dB | 15.2 (ff_hot_low) | 19.0 | 21.6 (ff_cold_rchigh) | sparam |
| PAE at the compression drive, driver and bias counted | at least 20% | 21.4 (ff_cold_rchigh) | 24.4 | 26.7 (ss_hot_rclow) | large |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 108.7 (ss_cold_high) | 129.1 | 199.6 (ff_hot_low) | sparam |
| Greatest \|delta\|, 0.1 to 10 GHz | below 1 | 0.453 (ss_hot_rclow) | 0.478 | 0.506 (ss_hot_high) | sparam |
| Output power at the compression drive, in the package | at least 10 dBm | 10.66 (ss_hot) | 11.49 | 11.68 (ff_hot) | package_large |
| Small-signal power gain, in the package | at least 12 dB | 15.8 (ff_hot) | 18.7 | 21.2 (ff_cold) | package_sparam |
| PAE at the compression drive, in the package | at least 20% | 21.9 (ff_hot) | 23.6 | 23.9 (ss_cold) | package_large |
| Least Rollett K, in the package | above 1 | 1.72 (ff_cold) | 2.38 | 3.52 (ff_hot) | package_sparam |
| Greatest \|delta\|, in the package | below 1 | 0.405 (ss_hot) | 0.430 | 0.459 (ff_cold) | package_sparam |
| Peak thin-oxide \|Vds\|, 3 dB over the drive, 3.6 V | at most 1.98 V | 1.674 (ss_cold) | 1.800 | 1.980 (ff_cold) | stress |
| Peak thin-oxide \|Vgs\|, same | at most 1.98 V | 1.620 (ss_cold) | 1.800 | 1.980 (ff_cold) | stress |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.73 (ss_hot) | 3.94 | 3.97 (ss_cold_high) | stress |
| Peak voltage across a MIM capacitor, same | at most 5 V | 3.60 (tt) | 3.60 | 3.60 (tt) | stress |
| Quiescent power | at most 40 mW | 19.4 (ss_hot_rclow) | 22.4 | 25.5 (ff_cold_rchigh) | quiescent |
| Detector error at 0, 5 and 10 dBm | at most 1.5 dB | 0.03 | 0.03 | 0.71 (ss_cold_high) | detector |
| Whole circuit from PA enable, output power | at least 10 dBm | 10.84 (ss_hot) | 11.50 | 11.74 (ff_hot) | function |
| Bias loop phase margin | at least 45 deg | 94 (ss_hot_rclow) | 96 | 100 (ss_cold_high) | loop |
| Quiescent current settling after PA enable | at most 5 us | 0.32 (ff_cold) | 0.45 | 0.85 (ss_hot) | startup |
| Test-pin copy error in mode iq | at most 10% | 0.1 (ss_hot) | 1.6 | 5.3 (ss_cold_high) | iqcopy |
| Test-pin current while locked | at most 1 uA | 0.0005 (ff_cold) | 0.0016 | 0.0025 (ff_hot) | locked |
| Peak thin-oxide \|Vds\| while en falls, tone on, 3.6 V | at most 1.98 V | 1.677 (ss_cold) | 1.800 | 1.980 (ff_cold) | edge_fall |
| Peak thin-oxide \|Vgs\|, same | at most 1.98 V | 1.620 (ss_cold) | 1.800 | 1.980 (ff_cold) | edge_fall |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.71 (ss_hot) | 3.92 | 3.95 (ff_cold) | edge_fall |
| Peak thin-oxide \|Vds\| while en rises, tone on, 3.6 V | at most 1.98 V | 1.653 (ss_cold) | 1.800 | 1.980 (ff_cold) | edge_rise |
| Peak thin-oxide \|Vgs\|, same | at most 1.98 V | 1.620 (ss_cold) | 1.800 | 1.980 (ff_cold) | edge_rise |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.78 (ss_cold) | 3.93 | 4.10 (ss_hot) | edge_rise |
| Peak thin-oxide voltage, vpa up with vdd absent, held at 0 V or floating | at most 1.98 V | 0.414 (ss_hot) | 0.435 | 0.520 (ss_cold) | order_absent |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.60 (tt) | 3.60 | 3.60 (ss_cold) | order_absent |
| Peak thin-oxide voltage, vdd collapsing under a running PA | at most 1.98 V | 1.620 (ss_cold) | 1.800 | 1.980 (ff_cold) | order_collapse |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.73 (ff_cold) | 3.82 | 3.82 (ss_cold) | order_collapse |
| Peak thin-oxide \|Vds\| into a 2:1 mismatch at 0, 90, 180 and 270 degrees, 3 dB over the drive, 3.6 V | at most 1.98 V | 1.620 (ss_cold) | 1.865 | 1.980 (ff_cold) | rugged |
| Peak thin-oxide \|Vgs\|, same | at most 1.98 V | 1.620 (ss_cold) | 1.800 | 1.980 (ff_cold) | rugged |
| Peak g5v0d10v5 \|Vds\|, same | at most 5.5 V | 3.60 (ss_cold) | 4.59 | 4.59 (tt) | rugged |
| Peak voltage across a MIM capacitor, same | at most 5 V | 3.60 (tt) | 3.60 | 3.60 (tt) | rugged |

Every row is met. At the fast corners the core supply equals the thin-oxide limit, so the thin-oxide peaks there are the supply itself, across the kit's select buffers.

| Figure | Limit | Value | Source and run |
|---|---|---|---|
| Quiescent power, eight mismatch samples at tt | at most 40 mW | 24.3 mW, sample 6 | quiescent bench, extracted core, d900fe4 |
| Detector error, eight mismatch samples at tt | at most 1.5 dB | 0.49 dB, sample 8 | detector bench, extracted core, d900fe4 |
| Test-pin copy error in mode iq, 30 mismatch samples at tt | within 10% at three sigma | -7.7% to 4.1% | iqcopy bench, extracted core, d900fe4 |
| Power-down supply current, all supplies, ff_hot | reported | 0.61 uA | powerdown bench, extracted core, d900fe4 |
| PAE at the compression drive at tt (stretch) | at least 30% | 24.4%, missed | large bench, extracted core, d900fe4 |
| Model output power against the transistors at the compression drive | at most 0.5 dB | 0.20 dB at worst (ff_hot) | model bench, model and extracted core, d900fe4 |
| ACPR at 6 dB back-off (stretch) | at most -30 dBc | -46.2 dBc at worst (ss_hot) | model bench, model, d900fe4 |
| Controller setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 5.53 ns setup, 0.25 ns hold at worst | flow bench, routed controller, d900fe4 |
| Controller detailed-route violations | 0 | 0 | flow bench, routed controller, d900fe4 |
| Controller bench failures, wrong-key routes, unknown outputs after reset | 0 | 0, 0, 0 | logic bench, RTL, d900fe4 |

The model and flow figures come from the same run, whose model bench fits the law at each corner to a drive sweep of the extracted core.

## Crossings of the ranges

The same rows were run at corners that the specification's ranges allow but the five corners leave out (configuration `crossings`, in the same `make test` of commit d900fe4, extracted core). Every row is met.

| Row | tt | ss, -40 C, 1.98 V, 3.6 V | ss, 85 C, 1.98 V, 3.6 V | ff, -40 C, 1.62 V, 3.0 V | ff, 85 C, 1.62 V, 3.0 V | ss, 85 C, low R and C | ff, -40 C, high R and C |
|---|---|---|---|---|---|---|---|
| Output power (dBm) | 11.49 | 11.41 | 11.82 | 10.74 | 10.86 | 11.35 | 11.36 |
| Small-signal gain (dB) | 19.0 | 21.5 | 17.9 | 20.5 | 15.2 | 17.2 | 21.6 |
| PAE (%) | 24.4 | 21.6 | 22.0 | 25.6 | 24.8 | 26.7 | 21.4 |
| Least Rollett K | 129.1 | 108.7 | 129.2 | 146.0 | 199.6 | 140.5 | 131.9 |
| Peak thin-oxide \|Vds\| at 3.6 V (V) | 1.800 | 1.980 | 1.980 | 1.769 | 1.838 | 1.751 | 1.980 |
| Peak g5v0d10v5 \|Vds\| at 3.6 V (V) | 3.94 | 3.97 | 3.89 | 3.87 | 3.79 | 3.95 | 3.83 |
| Detector error (dB) | 0.03 | 0.71 | 0.21 | 0.20 | 0.67 | 0.68 | 0.70 |
| Quiescent power (mW) | 22.4 | 25.1 | 25.0 | 20.0 | 20.0 | 19.4 | 25.5 |
| Bias loop phase margin (deg) | 96 | 100 | 97 | 96 | 94 | 94 | 99 |
| Settling after enable (us) | 0.45 | 0.51 | 0.57 | 0.42 | 0.52 | 0.76 | 0.46 |
| Test-pin copy error in mode iq (%) | 1.6 | 5.3 | 5.3 | 3.4 | 3.2 | 0.6 | 0.4 |

The supply columns give vdd and then vpa. The stress rows take vpa at 3.6 V at every crossing.

## Power sweep at typical

`make characterise` sweeps the available input power in 2 dB steps at tt (3.3 V, 1.8 V, 25 C) on the extracted core and writes `doc/sweep_tt.txt` (last run on commit 786b915).

![Power sweep at tt](plots/sweep_tt.png)

| Available input (dBm) | Output (dBm) | Gain (dB) | PAE (%) | Supply power (mW) |
|---|---|---|---|---|
| -28.00 | -8.98 | 19.02 | 0.5 | 22.96 |
| -26.00 | -6.97 | 19.04 | 0.9 | 23.30 |
| -24.00 | -4.96 | 19.05 | 1.3 | 23.80 |
| -22.00 | -2.94 | 19.06 | 2.0 | 24.57 |
| -20.00 | -0.91 | 19.09 | 3.1 | 25.78 |
| -18.00 | 1.12 | 19.13 | 4.6 | 27.59 |
| -16.00 | 3.21 | 19.21 | 6.8 | 30.33 |
| -14.00 | 5.34 | 19.34 | 9.8 | 34.37 |
| -12.00 | 7.52 | 19.52 | 13.9 | 40.11 |
| -10.00 | 9.67 | 19.67 | 19.2 | 47.86 |
| -8.00 | 11.51 | 19.51 | 24.4 | 57.30 |
| -6.00 | 12.87 | 18.87 | 28.4 | 67.37 |
| -4.00 | 13.84 | 17.84 | 31.0 | 76.72 |
| -2.00 | 14.35 | 16.36 | 32.1 | 82.97 |

The gain rises by 0.7 dB before it compresses, as a class-AB stack does, and the output compresses by 1 dB at 13.67 dBm for an available input of -4.35 dBm. At the compression drive of the sign-off rows (1 dB above 10 dBm less the small-signal gain) the output is 11.49 dBm at 24.4% PAE (large bench).

## Compression points at every corner

The output-power row sets its drive from each corner's own gain, so the absolute 1 dB compression point is given here. The figures are the points at which the fitted Rapp law of the model bench is 1 dB below its small-signal gain (model, fitted to the extracted core, `make test` of commit d900fe4, table by `tclsh doc/tables.tcl -p1db`). The law cannot follow the stack's 0.7 dB gain rise before compression, so at tt it puts the output point 0.12 dB under the transistors' own sweep above.

| Corner | Input P1dB (dBm), model, fitted to the extracted core | Output P1dB (dBm), model, fitted to the extracted core |
|---|---|---|
| tt | -4.82 | 13.55 |
| ss_cold | -6.52 | 12.61 |
| ss_hot | -4.26 | 11.59 |
| ff_cold | -6.74 | 13.90 |
| ff_hot | -1.82 | 13.99 |

## Load line

`make loadline` sweeps the series match coil from 3.0 to 5.7 nH at tt, ss_cold and ss_hot on the extracted core and writes `doc/loadline.txt` (run on commit 8c7d999), with the parallel load that the drain sees (104 to 185 ohm). Output power and PAE at the compression drive both rise as the load falls over the whole range, and near 181 ohm the output falls under 10 dBm at ss_cold. The series coil is 3.2 nH, about 109 ohm at the drain.

## Envelope model

The complex-baseband model `model/foghorn_drive.va` is written in Verilog-A and compiled by OpenVAF. It takes the complex envelope (peak volts) of the source's open-circuit voltage behind 50 ohm on i_in and q_in, so the available input power is (i^2 + q^2) / 400 W, and drives the complex envelope of the voltage across the 50 ohm load on i_out and q_out, so the output power is (i^2 + q^2) / 100 W. With A the input amplitude, the output amplitude follows Rapp's law, gain A / (1 + (gain A / vsat)^(2 smooth))^(1 / (2 smooth)), and the output phase turns by phase_alpha A^2 / (1 + phase_beta A^2), Saleh's form of AM-PM. The model has no memory.

At each corner the model bench drives the extracted core at eight points from 20 dB below to 4 dB above the compression drive, fits both laws in Tcl (`meas/fit.tcl`), runs the compiled model at the same points in ngspice, and compares the output power at the compression drive. The AM-AM fit leaves 0.08 to 0.26 dB rms, because the class-AB stack's gain rises by about 0.7 dB before it compresses and a Rapp law cannot follow that rise. The figures below are from the model bench in the `make test` of commit d900fe4.

| Corner | gain | vsat (V) | smooth | phase_alpha (rad/V^2) | phase_beta (1/V^2) | Fit rms, AM-AM and AM-PM | Model (dBm) | Transistors (dBm) | Difference (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.654 | 1.579 | 4.54 | 6.06 | 37.2 | 0.21 dB, 0.23 deg | 11.32 | 11.47 | 0.15 |
| ss_cold | 5.074 | 1.464 | 3.57 | 5.00 | 23.1 | 0.08 dB, 0.18 deg | 10.85 | 10.89 | 0.05 |
| ss_hot | 3.481 | 1.290 | 3.79 | 6.33 | 26.4 | 0.16 dB, 0.22 deg | 10.88 | 10.83 | 0.05 |
| ff_cold | 6.041 | 1.658 | 4.22 | 1.31 | 34.2 | 0.17 dB, 0.17 deg | 11.28 | 11.43 | 0.15 |
| ff_hot | 3.465 | 1.650 | 4.83 | 3.57 | 26.9 | 0.26 dB, 0.29 deg | 11.51 | 11.71 | 0.20 |

The limit on the difference is 0.5 dB. `make characterise` writes the sweep at tt to `doc/model_tt.txt` (last run on commit 786b915), from which the plot below is drawn.

![Model against transistors at tt](plots/model_tt.png)

## Adjacent-channel power

The ACPR figure is computed on the model at each corner with its own fitted law (`meas/acpr.tcl`). The signal is pi/4-DQPSK at 1 Msym/s with Gray-coded phase steps, 2048 symbols from a Park-Miller generator with the fixed seed 24400, shaped by a raised-cosine pulse (the raised cosine itself, not its root) of alpha 0.5 over 16 symbols, at 16 samples a symbol. Its average available power is 6 dB below the compression drive. The spectrum is the mean of Hann-windowed periodograms of 1024 samples with half overlap (15.6 kHz resolution). The main channel is 1.5 MHz wide about the carrier, each adjacent channel is 1.5 MHz wide at 2 MHz offset, and the ACPR is the greater adjacent channel against the main channel. The undistorted signal's own ACPR is -88.2 dBc.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ACPR (dBc) | -50.3 | -51.4 | -46.2 | -65.8 | -51.1 |

The figures are from the model bench in the `make test` of commit d900fe4; the undistorted signal's figure above is from the same run (-88.2 dBc).

The limit of the stretch row is -30 dBc. With the AM-PM law removed (phase_alpha set to zero in the tt law of the commit d214f21 run, through `meas/acpr.tcl` alone), the tt figure fell to -88.1 dBc, so the regrowth at this back-off comes from AM-PM, which the stack shows as about 11 degrees of phase change up to 4 dB over the compression drive.

![ACPR spectrum at tt](plots/acpr_tt.png)

## Test controller

The controller shifts test_din in on each rising edge of test_clk while test_csn is low, most significant bit first. A frame has exactly 16 bits, and the rising edge of test_csn closes it with no trailing clock. A frame whose key is 0xA5 and whose pad bits are zero loads its mode into the mode register. Any other frame, including one of 15 or 17 bits, sets the mode off. The mode register is held off while test_rst_n or en is low, and test_rst_n has an on-chip pull-down, so a tester that leaves it open keeps the pin locked. The benches clock frames at 25 MHz.

| Frame bits | Field | Value |
|---|---|---|
| 15 to 8 | key | 0xA5 to unlock |
| 7 to 6 | mode | see the register below |
| 5 to 0 | pad | 0 |

| mode[1:0] | Mode | Routed to atest |
|---|---|---|
| 00 | off | nothing, the pin is high impedance |
| 01 | det | detector output |
| 10 | ref | idle replica of the detector |
| 11 | iq | current of Idq/100 into a pin held at 0.9 V |

The mux gates break before they make, with 10 to 20 ns between one gate opening and the next closing. A wrong key never reaches the pin, which the controller bench checks in RTL over every frame it sends (logic bench) and the locked bench checks on the transistors.

The controller is routed by the stock OpenROAD flow for sky130hd (`flow/run_flow.tcl`, flow bench) and timed by OpenSTA with each Liberty alone, at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V), the nearest that the kit ships to the specification's core supply range. test_clk is a 40 ns clock and test_csn a clock of its own for the frame marker, with a derate of 0.95 early and 1.05 late. The figures below are from the flow bench in the `make test` of commit d900fe4.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 5.53 ns | 5.78 ns |
| Hold slack | 0.91 ns | 0.25 ns |
| Detailed-route violations | 0 | |
| Cells | 114 and 46 taps, 25 registers, 22 clock buffers | |
| Cell area and die | 1,469 um2 on 3,860 um2 | |

## Production test

The quiescent current is read in mode iq with atest held at 0.9 V, where the pin sources Idq/100 (40.6 uA against 41.2 uA at tt). The copy is within 1.6% of Idq/100 at every corner, within 5.3% over the crossings and within -7.7% to 4.1% at three sigma over 30 mismatch samples at tt (iqcopy bench). The iq pass gate and the mirror's supply switch take their gates from a vpa latch, which a vdd-loss sense holds off while vdd is absent. The output power is read in mode det and then in mode ref, and the reading is det less ref. The reading is turned into dBm by the law in `meas/detector_law.txt`, measured at tt by `make calibrate` on the extracted core (measured again with det_env drawn, commit 83203c5) and scaled by the reading at 10 dBm. The detector's worst error against the true output power at 0, 5 and 10 dBm is 0.67 dB at ss_cold over the five corners, 0.49 dB over eight mismatch samples at tt and 0.71 dB over the crossings (detector bench). While the controller is locked, after a frame with one key bit wrong and after a reset with no frame, the pin draws at most 2.5 nA with atest forced to 0 V or to vdd (locked bench). These figures are from the `make test` of commit d900fe4.

![Detector law](plots/detector_law.png)

## Power-up sequence

The two supplies may come up or go down in either order. With vdd absent, a vdd sense of g5v0d10v5 devices on vpa clamps vg2 and vg1 and sets the bias level shifter off, and a second one in test_mux sets the sense mirror's switch off, so every device stays within its rating with vpa rising to 3.6 V while vdd is held at 0 V or left floating, and with vdd collapsing under a running PA (order benches). When en rises, vg2 comes up first, the driver's feed ramps on over about 200 ns, and vg1 is released after an RC delay of about 0.4 us; when en falls, the driver's feed ramps off and vg1 goes first, and vg2 follows after the delay. While vg2 is up and vg1 is held, vg1 sits on an idle bias at which M1 carries about 0.5 mA, so the stack's middle node cannot float up toward vg2.

Across the edges of en with the tone 3 dB above the compression drive at 3.6 V, every thin-oxide device stays at or under 1.98 V and every g5v0d10v5 device under 4.2 V at every corner (edge benches, `make test` of commit d900fe4). The driver's drain follows its bias from near ground, so neither edge steps the stack gate or vg1. The enable logic, its clamps and the test mux are g5v0d10v5 devices, because at the fast corners the core supply equals the thin-oxide limit and a logic node kicked past its rail by a neighbouring edge would overstress a thin device. The thin-oxide peak at the fast corners is the supply itself, across the kit's select buffers.

## Power-down

With en low the OTA, mirrors, follower, dividers, detector bias, sense mirror and reference diode carry no current, and the reference pin sinks none. The drain shunt's DC-sharing resistors are opened by a switch on vg2 and the detector tap's divider by a switch on en, so the supply current from all supplies is 0.61 uA at ff_hot (powerdown bench, `make test` of commit d900fe4).

## Ruggedness

Into a 2:1 load mismatch (reflection 1/3 at any angle at the load plane) at 3.6 V, with the drive 3 dB above the compression drive set into 50 ohm, every device stays within its rating at every corner. The rugged bench puts the mismatch at the end of a 50 ohm line after the bench's match. CI runs it at 0, 90, 180 and 270 degrees (rugged rows above), and `make rugged` runs eight angles at every corner and writes `doc/rugged.txt` (run on commit 83203c5, extracted core). The table gives the worst of the eight angles.

| Corner | M1's drain | g5v0d10v5 \|Vds\| | MIM | Output power |
|---|---|---|---|---|
| tt | 1.865 V at 90 degrees | 4.59 V at 180 degrees | 3.60 V | 11.86 to 14.53 dBm |
| ss_cold | 1.766 V at 90 degrees | 4.51 V at 180 degrees | 3.60 V | 11.35 to 14.31 dBm |
| ss_hot | 1.816 V at 90 degrees | 4.36 V at 180 degrees | 3.60 V | 10.91 to 13.65 dBm |
| ff_cold | 1.885 V at 90 degrees | 4.56 V at 180 degrees | 3.60 V | 11.85 to 14.24 dBm |
| ff_hot | 1.966 V at 90 degrees | 4.55 V at 180 degrees | 3.60 V | 12.09 to 14.26 dBm |

M1's drain is the thin device nearest its limit. At the output peak M1 is off and its drain floats to vg2 less M2's threshold, so vg2 follows that threshold: its divider ends in a g5v0d10v5 diode at M2's current density, and vg2 over vpa reads 0.705 at ff_hot and 0.735 at ss_cold (pa_bias alone). Into 50 ohm M1's drain peaks at 1.85 V at ff_hot (stress bench). The MIM peak is the choke decoupling at vpa's DC level, and at the fast corners the thin-oxide peak of 1.98 V is the supply across the select buffers.

## Layout

Each of the five blocks is drawn by one Magic script (`layout/`), which places the kit's device generators and draws the straps with the drawing primitives of `layout/draw.tcl`. pa_bias, det_env and test_mux share the band placement of `layout/bands.tcl`, with devices in rows and each net on a metal 4 track over its row. Each passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in LVS, in a sign-off configuration of its own that also holds one row on the block alone. The views below are rendered from the built GDS by `doc/plots/layout.py` (`make plots`, which also draws the curves of this datasheet by gnuplot through `doc/plots/plots.tcl`).

| Block | Size | Area | Extracted wiring capacitance | Rows on the block alone |
|---|---|---|---|---|
| pa_driver | 138.5 um by 88.0 um | 12,184 um2 | 1,021 fF | driver gain into the stack's gate, at least 8.6 dB (8.89 dB at ff_hot); transconductance into a short at 2.44 GHz, at least 14.0 mS (17.8 mS at ss_hot) |
| pa_stack | 165.3 um by 124.0 um | 20,493 um2 | 2,310 fF | drain current over replica current, 47.5 to 52.5; drain to vss with both devices fully on and 20 mA forced in, at most 7.5 ohm (7.40 ohm at ss_hot) |
| pa_bias | 119.2 um by 98.5 um | 11,794 um2 | 1,283 fF | vg2 over vpa, 0.70 to 0.74 (0.705 at ff_hot, 0.735 at ss_cold) |
| det_env | 171.2 um by 93.6 um | 16,097 um2 | 546 fF | det less ref at en high with no tone, at most 0.15 mV (0.026 mV at ss_hot) |
| test_mux | 150.7 um by 100.8 um | 15,254 um2 | 865 fF | copy in mode iq against a sixteenth of 800 uA into sense, within 10% (2.0% at ff_cold); the supply switch's drive with vdd absent, held at 0 V or floating, at most 0.1 V (24 uV at ff_hot) |

pa_driver's and pa_stack's own configurations extract them with wire resistance, so their rows and wiring capacitance are figures of that extraction; the other blocks and the chip-level benches use capacitance only. The figures are from the `make test` of commit d900fe4. A planted fault that leaves out the via3 arrays of M1's source return over half the array is caught by the drain-to-vss row at ss_hot.

The RF currents run on stacked metal sized by the kit's technology LEF. M1's source rises through via arrays along the whole thin row to a metal 5 plane, whose vss pin runs 27.6 um along pa_stack's bottom edge (0.033 ohm from the array, resistance extraction). The DC block's bottom plates join a metal 5 plane whose rfout pin is 31.9 um by 60.1 um on the right edge (0.042 ohm), and the drain shunt returns on metal 5 to the source plane. pa_driver's vss pin is metal 5 along its whole bottom edge (0.096 ohm from the driver's source), and its rfin pin is metal 4. Every substrate ring is closed in metal 1, so no return runs through diffusion or local interconnect alone. The driver array carries a dummy finger at each end, so its bias replica has the neighbours of an inner finger. The design notes give each path's width, length, resistance and current.

In pa_stack the thin row holds, from one end to the other, a dummy, half of M1, half of the sense copy, the replica, the other half of the sense copy, the other half of M1 and a dummy, and the cascode row above repeats the order, so the replica sits at the centroid of the output devices and the sense copy is symmetric about it. Each row has its own substrate ring. The MIMs of the DC block, the vg1 and vg2 decoupling and the drain shunt fill the area above the array.

In det_env the two detector followers are split into M1, M3, M3, M1 with a shorted dummy at each end, the two bias sinks sit in the middle of the bias diode's four units with dummies at the ends, and the two hold capacitors sit side by side in the same orientation. In test_mux the sense mirror's one-unit output M33 sits at the centre with eight units of M32 on each side and a shorted unit dummy at each end, all in one vpa well.

![pa_driver](plots/layout_pa_driver.png)

![pa_stack](plots/layout_pa_stack.png)

![pa_bias](plots/layout_pa_bias.png)

![det_env](plots/layout_det_env.png)

![test_mux](plots/layout_test_mux.png)
