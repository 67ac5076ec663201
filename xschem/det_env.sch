v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rf}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=det}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=rf}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=tap_mid}
T {upper series half, 0.2 pF, under 2.5 V at the drain peak} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 lab=tap_mid}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 lab=tap}
T {lower series half, two in series keep each MIM under 5 V} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l5 lab=rf}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l6 lab=tap_mid}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7 lab=vss}
T {500 k, sets tap_mid at 2/3 of the drain DC} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l8 lab=tap_mid}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l9 lab=divider_foot}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 lab=vss}
T {1 M, with R1 shares the DC between C1 and C2, open in power-down} 1560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l11 lab=tap}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l12 lab=vss}
T {shunt, with C4 four times the series pair for 1:5} 2060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 lab=tap}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 lab=vss}
T {shunt unit} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l15 lab=gate_bias}
C {devices/lab_pin.sym} 500 330 0 1 {name=l16 lab=tap}
C {devices/lab_pin.sym} 480 300 0 0 {name=l17 lab=vss}
T {10 k gate feed, far above the tap reactance} 560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l19 lab=tap}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l20 lab=det}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l21 lab=vss}
T {detector follower, weak inversion at 2.5 uA, L=1 for matching} 1060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l22 lab=det}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l23 lab=vss}
T {hold, 0.5 pF, settles within 40 ns of a level step} 1560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l24 lab=det}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l27 lab=vss}
T {detector sink, one unit, 2.5 uA} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l28 lab=ref_gate}
C {devices/lab_pin.sym} 0 630 0 1 {name=l29 lab=ref_mid}
T {replica of the series pair, to ground} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l30 lab=ref_mid}
C {devices/lab_pin.sym} 500 630 0 1 {name=l31 lab=vss}
T {replica of the series pair} 560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R4 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l32 lab=ref_mid}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l34 lab=vss}
T {holds the replica middle node} 1060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l35 lab=ref_gate}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l36 lab=vss}
T {replica shunt} 1560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l37 lab=ref_gate}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l38 lab=vss}
T {replica shunt} 2060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R5 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l39 lab=gate_bias}
C {devices/lab_pin.sym} 0 930 0 1 {name=l40 lab=ref_gate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l41 lab=vss}
T {same gate feed as the detector} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l43 lab=ref_gate}
C {devices/lab_pin.sym} 520 930 0 1 {name=l44 lab=ref}
C {devices/lab_pin.sym} 520 900 0 1 {name=l45 lab=vss}
T {idle follower, matches M1} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C10 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l46 lab=ref}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l47 lab=vss}
T {hold, matches C5} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l48 lab=ref}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l51 lab=vss}
T {idle sink, matches M2} 1560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M5 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l52 lab=ibias}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l55 lab=vss}
T {bias diode, four units, 10 uA in} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l56 lab=ibias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l57 lab=en_b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l59 lab=vss}
T {holds the sinks off in power-down, thick because en_b swings the full rail} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l60 lab=en_b}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l63 lab=vdd}
T {enable inverter} 560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l64 lab=en_b}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l67 lab=vss}
T {enable inverter} 1060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1200 0 0 {name=M9 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l68 lab=bias_top}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l69 lab=en_b}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l71 lab=vdd}
T {gate bias switch, 20 uA, thick against the edge kick on bias_top} 1560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R6 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l72 lab=bias_top}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l73 lab=gate_bias}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l74 lab=vss}
T {gate bias upper, 35 k} 2060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R7 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l75 lab=gate_bias}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l77 lab=vss}
T {gate bias lower, 55 k, 0.61 vdd} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l78 lab=gate_bias}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l79 lab=vss}
T {keeps tap ripple off the replica gate} 1060 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1500 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l80 lab=divider_foot}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l83 lab=vss}
T {divider switch, its drain floats to vpa while off} 560 1420 0 0 0.2 0.2 {}
