v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=rep_top}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vg1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vg2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ibias_det}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vpa}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {reference mirror} -40 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNREF W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_low}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {four 5 uA units, 20 uA reference diode} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MNPASS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=run_hv}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {gate line pass, no dc current, driven from the vpa latch since a 1.62 V gate could not pass 1 V on thick oxide} 110 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPPASS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=run_hv_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=iref}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {completes the pass gate near 1 V} 110 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MNBOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=early_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {grounds the sink gates in power-down} 110 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MNFEED W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {four units, 20 uA into the pfet diode} 110 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNDET W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=dbias}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {two units, 10 uA for the detector} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MNSHIFT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=shift}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {one unit, 5 uA through the level-shift replica} 110 950 0 0 0.2 0.2 {}
T {vpa mirror} 660 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MPREF W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l31 lab=vpa}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 lab=vpa}
T {20 uA unit, 0.2 V overdrive at ss_cold} 810 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 160 0 0 {name=MPBOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 680 160 0 0 {name=l34 lab=run_hv}
C {devices/lab_pin.sym} 720 130 0 1 {name=l35 lab=vpa}
C {devices/lab_pin.sym} 720 160 0 1 {name=l36 lab=vpa}
T {pulls the gate line to vpa in power-down} 810 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 320 0 0 {name=MPREP W=70 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l37 lab=rep_top}
C {devices/lab_pin.sym} 680 320 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 720 290 0 1 {name=l39 lab=vpa}
C {devices/lab_pin.sym} 720 320 0 1 {name=l40 lab=vpa}
T {seven fingers, 70 uA, for about 3.9 mA in the stack, which runs 11% over 50x the replica at its higher drain voltage} 810 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 480 0 0 {name=MPTAIL W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 680 480 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 720 450 0 1 {name=l43 lab=vpa}
C {devices/lab_pin.sym} 720 480 0 1 {name=l44 lab=vpa}
T {one unit, 20 uA ota tail} 810 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 640 0 0 {name=MPFOL W=300 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l45 lab=vg2}
C {devices/lab_pin.sym} 680 640 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 720 610 0 1 {name=l47 lab=vpa}
C {devices/lab_pin.sym} 720 640 0 1 {name=l48 lab=vpa}
T {15 units, 300 uA follower load} 810 630 0 0 0.2 0.2 {}
T {replica loop amplifier} 1360 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPINP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l49 lab=ota_m}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 lab=rep_top}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 lab=tail}
T {wide pair keeps the tail out of triode at 3.0 V} 1510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 160 0 0 {name=MPINN W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l53 lab=vg1}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l54 lab=setpoint}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l56 lab=tail}
T {matched to MPINP} 1510 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=MNLOAD W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l57 lab=ota_m}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l58 lab=ota_m}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l60 lab=vss}
T {mirror load, 10 uA} 1510 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 480 0 0 {name=MNOUT W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l61 lab=vg1}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l62 lab=ota_m}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l64 lab=vss}
T {matched to MNLOAD} 1510 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 640 0 0 {name=RSENSE L=2.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l65 lab=rep_top}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l66 lab=setpoint}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l67 lab=vss}
T {3 kohm, the ota reads the replica error current across it} 1510 630 0 0 0.2 0.2 {}
T {cascode gate and set point} 2060 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=RTOP L=15.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l68 lab=vpa}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l69 lab=tap}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l70 lab=vss}
T {with RLOW and MNTRACK, 0.73 vpa at the tap at tt} 2210 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 160 0 0 {name=RLOW L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l71 lab=tap}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l72 lab=track}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l73 lab=vss}
T {tap string apart from the set point, so only vg2 tracks} 2210 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=RSET L=62.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l300 lab=vpa}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l301 lab=setref}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l302 lab=vss}
T {set point string} 2810 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 160 0 0 {name=MNTRACK W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l303 lab=track}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l304 lab=track}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l305 lab=divider_off}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l306 lab=vss}
T {M2's density, so the tap follows M2's threshold by RTOP's share} 2810 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 320 0 0 {name=RBYPASS L=305 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 290 0 1 {name=l307 lab=tap}
C {devices/lab_pin.sym} 2700 350 0 1 {name=l308 lab=divider_off}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l309 lab=vss}
T {sets the tap's share of vpa apart from its share of the diode} 2810 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 320 0 0 {name=RBOT L=68.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l74 lab=setref}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l75 lab=divider_off}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l76 lab=vss}
T {78 kohm, 0.47 vpa at setref with 5 uA drawn} 2210 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 480 0 0 {name=MNDIV W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l77 lab=divider_off}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l78 lab=run_hv}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l80 lab=vss}
T {cuts the divider in power-down, from the vpa latch so a sagging vdd cannot lift vg2} 2210 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 640 0 0 {name=MPSHIFT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l81 lab=shift}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l82 lab=shift}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l83 lab=tap}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l84 lab=tap}
T {follower replica at its current density} 2210 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 800 0 0 {name=MPVG2 W=120 L=0.5 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l86 lab=shift}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l87 lab=vg2}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l88 lab=vg2}
T {60 fingers, 300 uA at 2.5 uA/um} 2210 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 960 0 0 {name=MPSETSHIFT W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l89 lab=setshift}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l90 lab=setshift}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l91 lab=setref}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l92 lab=setref}
T {set point follower replica, wide for drain room on MNSETSHIFT at ss_cold} 2210 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1120 0 0 {name=MPSET W=32 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l94 lab=setshift}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l95 lab=setpoint}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l96 lab=setpoint}
T {20 uA follower, sinks the replica current at start} 2210 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1280 0 0 {name=MPSETLOAD W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l97 lab=setpoint}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l98 lab=pbias}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l99 lab=vpa}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l100 lab=vpa}
T {one unit, 20 uA} 2210 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1440 0 0 {name=MNSETSHIFT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l101 lab=setshift}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l104 lab=vss}
T {one unit, 5 uA} 2210 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1600 0 0 {name=MNVG2OFF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l105 lab=vg2}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l106 lab=early_b}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l108 lab=vss}
T {clamps vg2 after the delay} 2210 1590 0 0 0.2 0.2 {}
T {vg1 clamp} 2760 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MNVG1OFF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l109 lab=vg1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l110 lab=late_b}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l111 lab=vg1_idle}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l112 lab=vss}
T {holds vg1 at the idle bias at once on en low} 2910 -10 0 0 0.2 0.2 {}
T {detector bias} 3460 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 0 0 0 {name=MPDREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l113 lab=dbias}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l114 lab=dbias}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l116 lab=vdd}
T {10 uA diode} 3610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 160 0 0 {name=MPDOUT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l117 lab=ibias_det}
C {devices/lab_pin.sym} 3480 160 0 0 {name=l118 lab=dbias}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3520 160 0 1 {name=l120 lab=vdd}
T {10 uA to the detector, thick as its drain dips below ground when det_env releases its sinks} 3610 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 320 0 0 {name=MPDOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l121 lab=dbias}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l122 lab=early}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3520 320 0 1 {name=l124 lab=vdd}
T {holds the gate line at vdd in power-down} 3610 310 0 0 0.2 0.2 {}
T {enable delay} 4160 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 0 0 0 {name=MNINV1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l125 lab=en_b}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l128 lab=vss}
T {thick oxide, since a logic node kicked past the rail would overstress a thin device} 4310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 160 0 0 {name=MPINV1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l129 lab=en_b}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l132 lab=vdd}
T {three times the nfet, for even edges from 1.62 V} 4310 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 320 0 0 {name=MNINV2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l133 lab=en_buf}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l134 lab=en_b}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4220 320 0 1 {name=l136 lab=vss}
T {drives the delay resistor} 4310 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 480 0 0 {name=MPINV2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l137 lab=en_buf}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l138 lab=en_b}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l140 lab=vdd}
T {three times the nfet} 4310 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 640 0 0 {name=RDELAY L=226 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 610 0 1 {name=l141 lab=en_buf}
C {devices/lab_pin.sym} 4200 670 0 1 {name=l142 lab=delay_rc}
C {devices/lab_pin.sym} 4180 640 0 0 {name=l143 lab=vss}
T {250 kohm, with CDELAY about 300 ns} 4310 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 800 0 0 {name=CDELAY model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 770 0 1 {name=l144 lab=delay_rc}
C {devices/lab_pin.sym} 4200 830 0 1 {name=l145 lab=vss}
T {1.8 pF} 4310 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 960 0 0 {name=MNINV3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 930 0 1 {name=l146 lab=delay_b}
C {devices/lab_pin.sym} 4180 960 0 0 {name=l147 lab=delay_rc}
C {devices/lab_pin.sym} 4220 990 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 4220 960 0 1 {name=l149 lab=vss}
T {long channel limits crowbar current on the slow edge} 4310 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 1120 0 0 {name=MPINV3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1150 0 1 {name=l150 lab=delay_b}
C {devices/lab_pin.sym} 4180 1120 0 0 {name=l151 lab=delay_rc}
C {devices/lab_pin.sym} 4220 1090 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 4220 1120 0 1 {name=l153 lab=vdd}
T {long channel as MNINV3} 4310 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 1280 0 0 {name=MNINV4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1250 0 1 {name=l154 lab=delay}
C {devices/lab_pin.sym} 4180 1280 0 0 {name=l155 lab=delay_b}
C {devices/lab_pin.sym} 4220 1310 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 4220 1280 0 1 {name=l157 lab=vss}
T {thick as MNINV1} 4310 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 1440 0 0 {name=MPINV4 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1470 0 1 {name=l158 lab=delay}
C {devices/lab_pin.sym} 4180 1440 0 0 {name=l159 lab=delay_b}
C {devices/lab_pin.sym} 4220 1410 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 4220 1440 0 1 {name=l161 lab=vdd}
T {three times the nfet} 4310 1430 0 0 0.2 0.2 {}
T {early and late enables} 4860 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 0 0 0 {name=MPNOR1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l162 lab=nor_mid}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l163 lab=en_buf}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l165 lab=vdd}
T {series pair, doubled} 5010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 160 0 0 {name=MPNOR2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 190 0 1 {name=l166 lab=early_b}
C {devices/lab_pin.sym} 4880 160 0 0 {name=l167 lab=delay}
C {devices/lab_pin.sym} 4920 130 0 1 {name=l168 lab=nor_mid}
C {devices/lab_pin.sym} 4920 160 0 1 {name=l169 lab=vdd}
T {series pair, doubled} 5010 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 320 0 0 {name=MNNOR1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 290 0 1 {name=l170 lab=early_b}
C {devices/lab_pin.sym} 4880 320 0 0 {name=l171 lab=en_buf}
C {devices/lab_pin.sym} 4920 350 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 4920 320 0 1 {name=l173 lab=vss}
T {minimum} 5010 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 480 0 0 {name=MNNOR2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l174 lab=early_b}
C {devices/lab_pin.sym} 4880 480 0 0 {name=l175 lab=delay}
C {devices/lab_pin.sym} 4920 510 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 4920 480 0 1 {name=l177 lab=vss}
T {minimum} 5010 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 640 0 0 {name=MNINV5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 610 0 1 {name=l178 lab=early}
C {devices/lab_pin.sym} 4880 640 0 0 {name=l179 lab=early_b}
C {devices/lab_pin.sym} 4920 670 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 4920 640 0 1 {name=l181 lab=vss}
T {thick oxide, its input early_b takes rf ripple from the vg2 clamp gate} 5010 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 800 0 0 {name=MPINV5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l182 lab=early}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l183 lab=early_b}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l185 lab=vdd}
T {thick oxide, twice the nfet} 5010 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 960 0 0 {name=MPNAND1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 990 0 1 {name=l186 lab=late_b}
C {devices/lab_pin.sym} 4880 960 0 0 {name=l187 lab=en_buf}
C {devices/lab_pin.sym} 4920 930 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 4920 960 0 1 {name=l189 lab=vdd}
T {parallel pair} 5010 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 1120 0 0 {name=MPNAND2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1150 0 1 {name=l190 lab=late_b}
C {devices/lab_pin.sym} 4880 1120 0 0 {name=l191 lab=delay}
C {devices/lab_pin.sym} 4920 1090 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 4920 1120 0 1 {name=l193 lab=vdd}
T {parallel pair} 5010 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 1280 0 0 {name=MNNAND1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1250 0 1 {name=l194 lab=late_b}
C {devices/lab_pin.sym} 4880 1280 0 0 {name=l195 lab=en_buf}
C {devices/lab_pin.sym} 4920 1310 0 1 {name=l196 lab=nand_mid}
C {devices/lab_pin.sym} 4920 1280 0 1 {name=l197 lab=vss}
T {series pair, thick, since its middle node is kicked below ground as delay falls} 5010 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 1440 0 0 {name=MNNAND2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1410 0 1 {name=l198 lab=nand_mid}
C {devices/lab_pin.sym} 4880 1440 0 0 {name=l199 lab=delay}
C {devices/lab_pin.sym} 4920 1470 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 4920 1440 0 1 {name=l201 lab=vss}
T {series pair, doubled} 5010 1430 0 0 0.2 0.2 {}
T {level shifter} 5560 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 0 0 0 {name=MNLS1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l202 lab=run_hv_b}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l203 lab=early}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l205 lab=vss}
T {outdrives the pfet at 1.62 V gate drive} 5710 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 160 0 0 {name=MNLS2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5620 130 0 1 {name=l206 lab=run_hv}
C {devices/lab_pin.sym} 5580 160 0 0 {name=l207 lab=early_b}
C {devices/lab_pin.sym} 5620 190 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 5620 160 0 1 {name=l209 lab=vss}
T {matched to MNLS1} 5710 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 320 0 0 {name=MPLS1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5620 350 0 1 {name=l210 lab=run_hv_b}
C {devices/lab_pin.sym} 5580 320 0 0 {name=l211 lab=run_hv}
C {devices/lab_pin.sym} 5620 290 0 1 {name=l212 lab=vpa}
C {devices/lab_pin.sym} 5620 320 0 1 {name=l213 lab=vpa}
T {weak latch} 5710 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 480 0 0 {name=MPLS2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5620 510 0 1 {name=l214 lab=run_hv}
C {devices/lab_pin.sym} 5580 480 0 0 {name=l215 lab=run_hv_b}
C {devices/lab_pin.sym} 5620 450 0 1 {name=l216 lab=vpa}
C {devices/lab_pin.sym} 5620 480 0 1 {name=l217 lab=vpa}
T {matched to MPLS1} 5710 470 0 0 0.2 0.2 {}
T {supply sense and reference switch} 6260 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 0 0 0 {name=MNREFEN W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l900 lab=ref_low}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l901 lab=early}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l902 lab=vss}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l903 lab=vss}
T {thick oxide, since its gate sits at the rail; 3 mV under the diode, opens the reference in power-down} 6450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 160 0 0 {name=MNSENSE W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 130 0 1 {name=l904 lab=vdd_lost}
C {devices/lab_pin.sym} 6280 160 0 0 {name=l905 lab=vdd}
C {devices/lab_pin.sym} 6320 190 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 6320 160 0 1 {name=l907 lab=vss}
T {holds vdd_lost low once vdd passes about 0.9 V} 6450 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6300 320 0 0 {name=MPSENSE W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 290 0 1 {name=l908 lab=vpa}
C {devices/lab_pin.sym} 6280 320 0 0 {name=l909 lab=vdd}
C {devices/lab_pin.sym} 6320 350 0 1 {name=l910 lab=vdd_lost}
C {devices/lab_pin.sym} 6320 320 0 1 {name=l911 lab=vpa}
T {long weak pull-up, about 1 uA from vpa while vdd is up} 6450 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 480 0 0 {name=MNVG2LOST W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 450 0 1 {name=l912 lab=vg2}
C {devices/lab_pin.sym} 6280 480 0 0 {name=l913 lab=vdd_lost}
C {devices/lab_pin.sym} 6320 510 0 1 {name=l914 lab=vss}
C {devices/lab_pin.sym} 6320 480 0 1 {name=l915 lab=vss}
T {clamps vg2 with vdd absent} 6450 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 640 0 0 {name=MNVG1LOST W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 610 0 1 {name=l916 lab=vg1}
C {devices/lab_pin.sym} 6280 640 0 0 {name=l917 lab=vdd_lost}
C {devices/lab_pin.sym} 6320 670 0 1 {name=l918 lab=vss}
C {devices/lab_pin.sym} 6320 640 0 1 {name=l919 lab=vss}
T {clamps vg1 with vdd absent} 6450 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 800 0 0 {name=MNLSLOST W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6320 770 0 1 {name=l920 lab=run_hv}
C {devices/lab_pin.sym} 6280 800 0 0 {name=l921 lab=vdd_lost}
C {devices/lab_pin.sym} 6320 830 0 1 {name=l922 lab=vss}
C {devices/lab_pin.sym} 6320 800 0 1 {name=l923 lab=vss}
T {sets the level shifter off with vdd absent} 6450 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MNIDLE W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l1000 lab=vg1_idle}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l1001 lab=vg1_idle}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l1002 lab=vss}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l1003 lab=vss}
T {idle diode, M1 mirrors about 0.5 mA while vg2 is up and vg1 is held} 2910 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 320 0 0 {name=MPIDLE W=60 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l1004 lab=vpa}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l1005 lab=pbias}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l1006 lab=vg1_idle}
C {devices/lab_pin.sym} 2820 320 0 1 {name=l1007 lab=vpa}
T {three 20 uA units, stiff enough to pull vg1 back from the driver turn-on step} 2910 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 480 0 0 {name=MNIDLEOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l1008 lab=vg1_idle}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l1009 lab=early_b}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l1010 lab=vss}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l1011 lab=vss}
T {grounds the idle bias in power-down} 2910 470 0 0 0.2 0.2 {}
