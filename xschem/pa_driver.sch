v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=drv_out}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=drv_drain}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=drv_tank}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rterm1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {four in parallel, 50 ohm with the pad} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rterm2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=rfin}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {four in parallel, 50 ohm with the pad} 230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rterm3 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 lab=rfin}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
T {four in parallel, 50 ohm with the pad} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rterm4 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l10 lab=rfin}
C {devices/lab_pin.sym} 600 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
T {four in parallel, 50 ohm with the pad} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cin model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=rfin}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=gate}
T {input coupling, ten times the gate} 830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rgate W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l15 lab=bias}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l16 lab=gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=vss}
T {bias feed, keeps rf off the replica} 1030 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mdrv L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 130 0 1 {name=l18 lab=drv_drain}
C {devices/lab_pin.sym} -20 160 0 0 {name=l19 lab=gate}
C {devices/lab_pin.sym} 20 190 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l21 lab=vss}
T {16 unit fingers, 3.7 mA} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=Mrep L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 220 130 0 1 {name=l22 lab=bias}
C {devices/lab_pin.sym} 180 160 0 0 {name=l23 lab=bias}
C {devices/lab_pin.sym} 220 190 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l25 lab=vss}
T {one unit finger of the driver} 230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=Rrep1 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 1 {name=l26 lab=feed}
C {devices/lab_pin.sym} 400 190 0 1 {name=l27 lab=rep1}
C {devices/lab_pin.sym} 380 160 0 0 {name=l28 lab=vss}
T {four units in series} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=Rrep2 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 130 0 1 {name=l29 lab=rep1}
C {devices/lab_pin.sym} 600 190 0 1 {name=l30 lab=rep2}
C {devices/lab_pin.sym} 580 160 0 0 {name=l31 lab=vss}
T {four units in series} 630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=Rrep3 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 130 0 1 {name=l32 lab=rep2}
C {devices/lab_pin.sym} 800 190 0 1 {name=l33 lab=rep3}
C {devices/lab_pin.sym} 780 160 0 0 {name=l34 lab=vss}
T {four units in series} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 160 0 0 {name=Rrep4 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l35 lab=rep3}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l36 lab=bias}
C {devices/lab_pin.sym} 980 160 0 0 {name=l37 lab=vss}
T {four units in series} 1030 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=Rfeed1 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 1 {name=l38 lab=feed}
C {devices/lab_pin.sym} 0 350 0 1 {name=l39 lab=drv_tank}
C {devices/lab_pin.sym} -20 320 0 0 {name=l40 lab=vss}
T {four units in parallel, 1/16 of the replica feed at 16 times its current} 30 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=Rfeed2 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 290 0 1 {name=l41 lab=feed}
C {devices/lab_pin.sym} 200 350 0 1 {name=l42 lab=drv_tank}
C {devices/lab_pin.sym} 180 320 0 0 {name=l43 lab=vss}
T {four units in parallel, 1/16 of the replica feed at 16 times its current} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=Rfeed3 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 290 0 1 {name=l44 lab=feed}
C {devices/lab_pin.sym} 400 350 0 1 {name=l45 lab=drv_tank}
C {devices/lab_pin.sym} 380 320 0 0 {name=l46 lab=vss}
T {four units in parallel, 1/16 of the replica feed at 16 times its current} 430 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 320 0 0 {name=Rfeed4 W=2.85 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 290 0 1 {name=l47 lab=feed}
C {devices/lab_pin.sym} 600 350 0 1 {name=l48 lab=drv_tank}
C {devices/lab_pin.sym} 580 320 0 0 {name=l49 lab=vss}
T {four units in parallel, 1/16 of the replica feed at 16 times its current} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 320 0 0 {name=Mfeed L=0.5 W=672 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 820 350 0 1 {name=l50 lab=feed}
C {devices/lab_pin.sym} 780 320 0 0 {name=l51 lab=en_b}
C {devices/lab_pin.sym} 820 290 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 1 {name=l53 lab=vdd}
T {feeds the replica and the tank together, so the drain tracks the replica gate while the current ramps} 830 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=Minvp L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_g5v0d10v5}
C {devices/lab_pin.sym} 20 510 0 1 {name=l58 lab=en_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l59 lab=en}
C {devices/lab_pin.sym} 20 450 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l61 lab=vdd}
T {weak pull-up, so the feed ramps off in about 80 ns at ff} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=Minvn L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 220 450 0 1 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 180 480 0 0 {name=l63 lab=en}
C {devices/lab_pin.sym} 220 510 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l65 lab=vss}
T {long and narrow, so the feed ramps on over 100 ns or more} 230 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=Ctank1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 1 {name=l66 lab=drv_tank}
C {devices/lab_pin.sym} 400 510 0 1 {name=l67 lab=vss}
T {tank supply decoupling} 430 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=Ctank2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 1 {name=l68 lab=drv_tank}
C {devices/lab_pin.sym} 600 510 0 1 {name=l69 lab=vss}
T {tank supply decoupling} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=Cc1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l70 lab=drv_drain}
C {devices/lab_pin.sym} 800 510 0 1 {name=l71 lab=drv_out}
T {interstage coupling, several times the stack gate} 830 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=Cc2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l72 lab=drv_drain}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l73 lab=drv_out}
T {interstage coupling, several times the stack gate} 1030 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=Cramp model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l55 lab=feed}
T {gate to drain feedback, which sets the feed slew from the inverter current} 1030 270 0 0 0.2 0.2 {}
T {no gate clamp: with the feed off, the replica diode holds the gate below threshold} 830 240 0 0 0.2 0.2 {}
