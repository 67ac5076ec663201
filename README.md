# foghorn-drive

foghorn-drive is a 2.44 GHz class-AB power-amplifier driver hard macro in SKY130 for a low-power pi/4-DQPSK transmitter. It delivers 10 dBm into 50 ohm at 1 dB compression. A common-source driver on the 1.8 V core supply feeds a cascoded output stack on the 3.0 to 3.6 V PA supply, a thin-oxide nfet_01v8 under a g5v0d10v5 cascode whose gate tracks 0.72 vpa. A replica of the stack, held by a five-transistor OTA loop to a 20 uA reference, sets the quiescent current density at every corner. For a DC-only production tester, a source-follower envelope detector with a matched idle replica and a 1/100 copy of the quiescent current reach one analog test pin through a transmission-gate mux, which a serial test controller opens only after an 8-bit key.

```
            vdd (1.8 V)                               vpa (3.0 to 3.6 V)
              |                                         |
        Rfeed + tank coil                          choke (8 nH)
              |                                         |
 rfin --Cin--[pa_driver]--Cc--[pa_stack: g5v0d10v5 cascode over nfet_01v8]--drain--Cblock-- rfout
                                  | vg1 via Rb     | vg2        replica and       |  shunt C
                                  |                |            sense copy        |
                          [pa_bias: replica OTA loop, vg2 follower, enable sequencing] <-- iref, en
                                                                                  |
                          [det_env: detector and idle replica] <--- MIM tap ------+
                                  | det, ref                 | sense
                          [test_mux: three transmission gates, vpa sense mirror] ---- atest
                                  | sel_det sel_ref sel_iq (kit buffers)
                          [test_ctrl: serial register, 8-bit key] <-- test_clk test_csn test_din test_rst_n, en
```

## Results

Every figure below is from the transistor-level schematics with estimated wire and pad loads, not from an extracted layout, because no block is drawn yet. They come from one run of `signoff run signoff/foghorn_drive.toml` over the five corners of the specification (tt; ss at 1.62 V and 3.0 V, -40 C and 85 C; ff at 1.98 V and 3.6 V, -40 C and 85 C). The stress rows run at 3.6 V at every corner. Mismatch rows are fixed-seed samples at tt, eight for the detector and the quiescent power and thirty for the current copy.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Output power at the compression drive | at least 10 dBm | 10.82 dBm | 10.62 dBm, ss_cold | large bench, schematic |
| Small-signal power gain | at least 12 dB | 26.1 dB | 22.4 dB, ff_hot | sparam bench, schematic |
| PAE at the compression drive, driver and bias counted | at least 20% | 25.7% | 22.7%, ff_hot | large bench, schematic |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 55.6 | 44.3, ss_cold | sparam bench, schematic |
| Greatest \|delta\|, 0.1 to 10 GHz | below 1 | 0.414 | 0.442, ss_hot | sparam bench, schematic |
| Peak thin-oxide \|Vds\|, 3 dB over drive, 3.6 V | at most 1.98 V | 1.800 V | 1.980 V, ff corners | stress bench, schematic |
| Peak thin-oxide \|Vgs\|, same drive | at most 1.98 V | 1.801 V | 1.980 V, ff corners | stress bench, schematic |
| Peak g5v0d10v5 \|Vds\|, same drive | at most 5.5 V | 4.25 V | 4.30 V, ss_cold | stress bench, schematic |
| Peak voltage across a MIM capacitor, same drive | at most 5 V | 3.55 V | 3.57 V, ff_cold | stress bench, schematic |
| Quiescent power | at most 40 mW | 23.0 mW | 25.8 mW, mismatch sample 7 | quiescent bench, schematic |
| Detector reading error at 0, 5 and 10 dBm | at most 1.5 dB | 0.09 dB | 0.67 dB, ss_hot | detector bench, schematic |
| Whole circuit from PA enable, output power | at least 10 dBm | 10.87 dBm | 10.66 dBm, ss_cold | function bench, schematic |
| Bias loop phase margin | at least 45 deg | 100 deg | 96 deg, ss_cold | loop bench, schematic |
| Quiescent current settling after PA enable | at most 5 us | 0.61 us | 0.78 us, ss_cold | startup bench, schematic |
| Test-pin current in mode iq against Idq/100 | within 10% | 2.0% | 4.3%, ss_cold | iqcopy bench, schematic |
| Same, three sigma over 30 mismatch samples | within 10% | -8.4% to 4.1% | | iqcopy bench, schematic |
| Controller bench failures, wrong-key routes, unknown outputs | 0 | 0, 0, 0 | | logic bench, RTL |
| Power-down supply current, ff_hot | reported | | 21.5 uA | powerdown bench, schematic |
| PAE at typical (stretch) | at least 30% | 25.7% | | large bench, schematic, missed |

The model agreement, the ACPR stretch row and the controller's routed slack are not built yet. `signoff/pending` lists them with every other open item, and CI prints it.

## Use

The project needs the sign-off tool `signoff`, with ngspice 45 (d_cosim), xschem, Verilator, Icarus Verilog, Tcl 8.6 with tcllib and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends in `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make test` | builds the netlists, the controller library, the layouts and their extracted netlists, runs the measurement tests and the controller bench, then `signoff run` on each configuration in `signoff/` |
| `make characterise` | power sweep at typical, written to `doc/sweep_tt.txt` with the 1 dB compression point |
| `make calibrate` | detector law at typical, written to `meas/detector_law.txt` |
| `make loadline` | drain load line against the series match coil at tt, ss_cold and ss_hot, written to `doc/loadline.txt` |
| `make plots` | layout views of the drawn blocks, rendered from the built GDS into `doc/plots/` |
| `signoff sim signoff/foghorn_drive.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what it needs and runs `make test`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: pa_driver, pa_stack, pa_bias, det_env, test_mux |
| `layout/` | Magic scripts that draw pa_driver, pa_stack and pa_bias from the kit's device generators |
| `pex/` | merge of the parallel fingers in the extracted netlists that the chip-level benches simulate |
| `spice/` | top level (foghorn_core, foghorn_drive), coil model, bench load, controller co-simulation |
| `rtl/` | test controller in SystemVerilog and its co-simulation wrapper |
| `verif/` | controller testbench and its runner |
| `benches/` | ngspice decks, one for each sign-off bench, and the serial frames they send |
| `meas/` | Tcl measurement code, characterisation and calibration scripts, detector law |
| `char/` | characterisation configurations and decks, run by make targets only |
| `tests/` | measurement tests, their cases and the planted faults |
| `signoff/` | sign-off configurations (the whole circuit, the crossings of the ranges, and one for each drawn block), the copied limits and the pending list |
| `doc/` | datasheet, design review, design notes, power sweep and load-line tables, layout views and their script |
