v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=gate}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=vg1}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vg2}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=drain}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=rfout}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=rep_top}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=sense}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=500 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {100 unit fingers, 5 mA at 10 uA/um} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 L=0.5 W=800 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vg2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {100 unit fingers, cascode over M1} 230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1r L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=rep_mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vg1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {replica, two unit fingers} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2r L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=rep_top}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vg2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=rep_mid}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {replica, two unit fingers} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1s L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=sense_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vg1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {sense copy, 16 unit fingers} 830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M2s L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=sense}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=vg2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=sense_mid}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {sense copy, 16 unit fingers} 1030 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rb W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l25 lab=vg1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l26 lab=gate}
C {devices/lab_pin.sym} -20 160 0 0 {name=l27 lab=vss}
T {about 1.4 kohm, restores the gate dc within a few ns} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=Cvg1_1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 130 0 1 {name=l28 lab=vg1}
C {devices/lab_pin.sym} 200 190 0 1 {name=l29 lab=vss}
T {vg1 decoupling, 4 pF in all} 230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=Cvg1_2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 1 {name=l30 lab=vg1}
C {devices/lab_pin.sym} 400 190 0 1 {name=l31 lab=vss}
T {vg1 decoupling, 4 pF in all} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=Cvg1_3 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 1 {name=l32 lab=vg1}
C {devices/lab_pin.sym} 600 190 0 1 {name=l33 lab=vss}
T {vg1 decoupling, 4 pF in all} 630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=Cvg2_1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 1 {name=l34 lab=vg2}
C {devices/lab_pin.sym} 800 190 0 1 {name=l35 lab=vss}
T {vg2 decoupling, 10 pF in all} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 160 0 0 {name=Cvg2_2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l36 lab=vg2}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l37 lab=vss}
T {vg2 decoupling, 10 pF in all} 1030 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=Cvg2_3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l38 lab=vg2}
C {devices/lab_pin.sym} 0 350 0 1 {name=l39 lab=vss}
T {vg2 decoupling, 10 pF in all} 30 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=Cvg2_4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 1 {name=l40 lab=vg2}
C {devices/lab_pin.sym} 200 350 0 1 {name=l41 lab=vss}
T {vg2 decoupling, 10 pF in all} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=Cvg2_5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 1 {name=l42 lab=vg2}
C {devices/lab_pin.sym} 400 350 0 1 {name=l43 lab=vss}
T {vg2 decoupling, 10 pF in all} 430 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=Cvg2_6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 1 {name=l44 lab=vg2}
C {devices/lab_pin.sym} 600 350 0 1 {name=l45 lab=vss}
T {vg2 decoupling, 10 pF in all} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=Cshunt1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l46 lab=drain}
C {devices/lab_pin.sym} 800 350 0 1 {name=l47 lab=shunt_mid}
T {drain shunt of the l-network, two in series for the 6 V peak} 830 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=Cshunt2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l48 lab=shunt_mid}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l49 lab=vss}
T {drain shunt, lower half} 1030 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rshare1 W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l50 lab=drain}
C {devices/lab_pin.sym} 0 510 0 1 {name=l51 lab=shunt_mid}
C {devices/lab_pin.sym} -20 480 0 0 {name=l52 lab=vss}
T {100 kohm, splits the dc across the shunt pair} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=Rshare2 W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 1 {name=l53 lab=shunt_mid}
C {devices/lab_pin.sym} 200 510 0 1 {name=l54 lab=share_foot}
C {devices/lab_pin.sym} 180 480 0 0 {name=l55 lab=vss}
T {100 kohm, splits the dc across the shunt pair} 230 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=Cblock1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 1 {name=l56 lab=drain}
C {devices/lab_pin.sym} 400 510 0 1 {name=l57 lab=rfout}
T {dc block to the pad, 10 pF in all} 430 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=Cblock2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 1 {name=l58 lab=drain}
C {devices/lab_pin.sym} 600 510 0 1 {name=l59 lab=rfout}
T {dc block to the pad, 10 pF in all} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=Cblock3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l60 lab=drain}
C {devices/lab_pin.sym} 800 510 0 1 {name=l61 lab=rfout}
T {dc block to the pad, 10 pF in all} 830 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=Cblock4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l62 lab=drain}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l63 lab=rfout}
T {dc block to the pad, 10 pF in all} 1030 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=Cblock5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l64 lab=drain}
C {devices/lab_pin.sym} 0 670 0 1 {name=l65 lab=rfout}
T {dc block to the pad, 10 pF in all} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=Cblock6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 610 0 1 {name=l66 lab=drain}
C {devices/lab_pin.sym} 200 670 0 1 {name=l67 lab=rfout}
T {dc block to the pad, 10 pF in all} 230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=Mshare L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_g5v0d10v5}
C {devices/lab_pin.sym} 420 610 0 1 {name=l68 lab=share_foot}
C {devices/lab_pin.sym} 380 640 0 0 {name=l69 lab=vg2}
C {devices/lab_pin.sym} 420 670 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 420 640 0 1 {name=l71 lab=vss}
T {opens the share pair in power-down, when vg2 is clamped} 430 590 0 0 0.2 0.2 {}
T {1/0.5 um: 3 to 5 kohm on beside 100 kohm, under 1 nA off at ff_hot} 430 570 0 0 0.2 0.2 {}
