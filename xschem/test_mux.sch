v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=atest}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=det}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=sense}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=sel_det}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=sel_ref}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=sel_iq}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vpa}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=sel_det}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=delay_det}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {100 k, rising det select waits about 15 ns} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l4 lab=delay_det}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=vss}
T {0.2 pF delay cap} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l6 lab=on_b_det}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7 lab=sel_det}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l8 lab=nand_det}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l9 lab=vss}
T {nand, a falling select opens at once} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l10 lab=nand_det}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l11 lab=delay_det}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l13 lab=vss}
T {nand} 1560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l14 lab=on_b_det}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l15 lab=sel_det}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l17 lab=vdd}
T {nand} 2060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=on_b_det}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=delay_det}
C {devices/lab_pin.sym} 20 270 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l21 lab=vdd}
T {nand} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 300 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l22 lab=on_det}
C {devices/lab_pin.sym} 480 300 0 0 {name=l23 lab=on_b_det}
C {devices/lab_pin.sym} 520 270 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 520 300 0 1 {name=l25 lab=vdd}
T {gate drive inverter} 560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l26 lab=on_det}
C {devices/lab_pin.sym} 980 300 0 0 {name=l27 lab=on_b_det}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l29 lab=vss}
T {gate drive inverter} 1060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l30 lab=atest}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l31 lab=on_det}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l32 lab=det}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l33 lab=vss}
T {pass nfet, voltage path, L=0.5 for leakage} 1560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=M8 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l34 lab=det}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l35 lab=on_b_det}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l36 lab=atest}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l37 lab=vdd}
T {pass pfet, L=0.5 for leakage} 2060 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l38 lab=sel_ref}
C {devices/lab_pin.sym} 0 630 0 1 {name=l39 lab=delay_ref}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=vss}
T {100 k, rising ref select waits about 15 ns} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l41 lab=delay_ref}
C {devices/lab_pin.sym} 500 630 0 1 {name=l42 lab=vss}
T {0.2 pF delay cap} 560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l43 lab=on_b_ref}
C {devices/lab_pin.sym} 980 600 0 0 {name=l44 lab=sel_ref}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l45 lab=nand_ref}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l46 lab=vss}
T {nand, a falling select opens at once} 1060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l47 lab=nand_ref}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l48 lab=delay_ref}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l50 lab=vss}
T {nand} 1560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l51 lab=on_b_ref}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l52 lab=sel_ref}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l54 lab=vdd}
T {nand} 2060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 lab=on_b_ref}
C {devices/lab_pin.sym} -20 900 0 0 {name=l56 lab=delay_ref}
C {devices/lab_pin.sym} 20 870 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l58 lab=vdd}
T {nand} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 900 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l59 lab=on_ref}
C {devices/lab_pin.sym} 480 900 0 0 {name=l60 lab=on_b_ref}
C {devices/lab_pin.sym} 520 870 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l62 lab=vdd}
T {gate drive inverter} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 900 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l63 lab=on_ref}
C {devices/lab_pin.sym} 980 900 0 0 {name=l64 lab=on_b_ref}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l66 lab=vss}
T {gate drive inverter} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l67 lab=atest}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l68 lab=on_ref}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l69 lab=ref}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l70 lab=vss}
T {pass nfet, voltage path, L=0.5 for leakage} 1560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 900 0 0 {name=M16 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l71 lab=ref}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l72 lab=on_b_ref}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l73 lab=atest}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l74 lab=vdd}
T {pass pfet, L=0.5 for leakage} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=R3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l75 lab=sel_iq}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l76 lab=delay_iq}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l77 lab=vss}
T {100 k, rising iq select waits about 15 ns} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l78 lab=delay_iq}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l79 lab=vss}
T {0.2 pF delay cap} 560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l80 lab=on_b_iq}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l81 lab=sel_iq}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l82 lab=nand_iq}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l83 lab=vss}
T {nand, a falling select opens at once} 1060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1200 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l84 lab=nand_iq}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l85 lab=delay_iq}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l87 lab=vss}
T {nand} 1560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l88 lab=on_b_iq}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l89 lab=sel_iq}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l91 lab=vdd}
T {nand} 2060 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l92 lab=on_b_iq}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l93 lab=delay_iq}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l95 lab=vdd}
T {nand} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1500 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l96 lab=on_iq}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l97 lab=on_b_iq}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l99 lab=vdd}
T {gate drive inverter} 560 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1500 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l100 lab=on_iq}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l101 lab=on_b_iq}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l103 lab=vss}
T {gate drive inverter} 1060 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1500 0 0 {name=M23 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l104 lab=atest}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l105 lab=mirror_on}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l106 lab=iq_out}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l107 lab=vss}
T {pass nfet, gate from the vpa latch so it carries 50 uA at 0.9 V with little drop} 1560 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1500 0 0 {name=M24 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l108 lab=iq_out}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l109 lab=mirror_on_b}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l110 lab=atest}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l111 lab=vdd}
T {pass pfet, L=0.5 for leakage} 2060 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1800 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l120 lab=mirror_on_b}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l121 lab=on_iq}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l123 lab=vss}
T {shifter pull-down, outruns the 0.5/1 load} 1060 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1800 0 0 {name=M28 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l124 lab=mirror_on}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l125 lab=on_b_iq}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l127 lab=vss}
T {shifter pull-down} 1560 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=M29 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l128 lab=mirror_on_b}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l129 lab=mirror_on}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l130 lab=vpa}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l131 lab=vpa}
T {weak cross-coupled load} 2060 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=M30 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l132 lab=mirror_on}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l133 lab=mirror_on_b}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l134 lab=vpa}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l135 lab=vpa}
T {weak cross-coupled load} 60 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2100 0 0 {name=M31 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l136 lab=mirror_top}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l137 lab=mirror_on_b}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l138 lab=vpa}
C {devices/lab_pin.sym} 520 2100 0 1 {name=l139 lab=vpa}
T {supply switch, about 30 mV at 0.9 mA} 560 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2100 0 0 {name=M32 L=2 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l140 lab=sense}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l141 lab=sense}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l142 lab=mirror_top}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l143 lab=vpa}
T {16 units of 20/2, 50 uA each, sense near vpa less 1.5 V} 1060 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2100 0 0 {name=M33 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l144 lab=iq_high}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l145 lab=sense}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l146 lab=mirror_top}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l147 lab=vpa}
T {one unit, Idq/100 out, L=2 for matching} 1560 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2100 0 0 {name=M34 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l148 lab=cascode_gate}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l149 lab=sense}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l150 lab=mirror_top}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l151 lab=vpa}
T {about 0.6 uA into the cascode bias diode} 2060 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=M35 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l152 lab=cascode_gate}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l153 lab=cascode_gate}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l155 lab=vss}
T {bias diode on vdd, 4 nA/um, well below the cascode density at the bleed current} 60 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2400 0 0 {name=M36 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l156 lab=iq_high}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l157 lab=cascode_gate}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l158 lab=iq_out}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l159 lab=vss}
T {cascode, its source stops below vdd} 560 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2400 0 0 {name=R4 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2370 0 1 {name=l160 lab=iq_out}
C {devices/lab_pin.sym} 1000 2430 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l162 lab=vss}
T {2 M bleed, keeps the cascode conducting with the pin open} 1060 2320 0 0 0.2 0.2 {}
T {the cascode gate sits one weak-inversion Vgs above vdd and the bleed keeps the cascode on, so iq_out stays below vdd while the pin is open} -400 -200 0 0 0.3 0.3 {}
T {with atest held at 0.9 V the cascode is deep in triode and the mirror output sits near 1 V} -400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2700 0 0 {name=M37 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l163 lab=sense_drop}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l164 lab=sense_drop}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l165 lab=vpa}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l166 lab=vpa}
T {one Vgs of drop, so the sense pfet stays near threshold while vdd is up} 60 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2700 0 0 {name=M38 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l167 lab=vdd_lost}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l169 lab=sense_drop}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l170 lab=vpa}
T {sense pfet, 4 nA at ff_hot with vdd up, flips the latch in under 0.3 us at ss_cold with vdd gone} 560 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2700 0 0 {name=M39 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l173 lab=vdd_lost}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l174 lab=vss}
T {holds vdd_lost low while vdd is up} 1060 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2700 0 0 {name=M40 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l176 lab=vdd_lost}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l177 lab=mirror_on}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l178 lab=vss}
T {sets the level shifter off with vdd absent} 1560 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2700 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l400 lab=vss}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l401 lab=mirror_on_b}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l402 lab=cascode_gate}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l403 lab=vss}
T {cascode off outside mode iq, so a kick on iq_high cannot pull iq_out below ground} 2060 2620 0 0 0.2 0.2 {}
