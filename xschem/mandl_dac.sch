v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=coarse3}
C {ipin.sym} -600 330 0 0 {name=p2 lab=coarse2}
C {ipin.sym} -600 360 0 0 {name=p3 lab=coarse1}
C {ipin.sym} -600 390 0 0 {name=p4 lab=coarse0}
C {ipin.sym} -600 420 0 0 {name=p5 lab=fine5}
C {ipin.sym} -600 450 0 0 {name=p6 lab=fine4}
C {ipin.sym} -600 480 0 0 {name=p7 lab=fine3}
C {ipin.sym} -600 510 0 0 {name=p8 lab=fine2}
C {ipin.sym} -600 540 0 0 {name=p9 lab=fine1}
C {ipin.sym} -600 570 0 0 {name=p10 lab=fine0}
C {iopin.sym} -600 600 0 0 {name=p11 lab=iref}
C {opin.sym} -600 630 0 0 {name=p12 lab=vbn}
C {opin.sym} -600 660 0 0 {name=p13 lab=vbp}
C {iopin.sym} -600 690 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 720 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MREF L=1 W=1 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input diode, 25 units, so one unit carries 0.4 uA at I_REF = 10 uA} -360 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -100 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -380 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -380 -100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -70 0 0 {name=l4 lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MI0 L=1 W=1 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {I0, always on, sets the code 0 delay} -160 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -100 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -180 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -70 0 0 {name=l8 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MC3 L=1 W=1 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {coarse MSB, 8 coarse units, never switched off} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 20 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=nc3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=MSC3 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.11 V at 77 uA with Vdsat 0.33 V (ss, 1.71 V), so triode, to vbn} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l13 lab=coarse3_n}
C {lab_pin.sym} 20 20 0 0 {name=l14 lab=nc3}
C {lab_pin.sym} 20 50 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 50 0 0 {name=MDC3 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 50 0 0 {name=l17 lab=coarse3}
C {lab_pin.sym} 220 20 0 0 {name=l18 lab=nc3}
C {lab_pin.sym} 220 50 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 80 0 0 {name=l20 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MIPC3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=coarse3}
C {lab_pin.sym} 20 420 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l24 lab=coarse3_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MINC3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 550 0 0 {name=l25 lab=coarse3}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=coarse3_n}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MC2 L=1 W=1 nf=1 mult=96 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 coarse units, never switched off} 440 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -100 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 420 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l32 lab=nc2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=MSC2 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.10 V at 39 uA with Vdsat 0.34 V (ss, 1.71 V), to vbn} 440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 50 0 0 {name=l33 lab=coarse2_n}
C {lab_pin.sym} 420 20 0 0 {name=l34 lab=nc2}
C {lab_pin.sym} 420 50 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 80 0 0 {name=l36 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MDC2 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 50 0 0 {name=l37 lab=coarse2}
C {lab_pin.sym} 620 20 0 0 {name=l38 lab=nc2}
C {lab_pin.sym} 620 50 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l40 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MIPC2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 440 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 450 0 0 {name=l41 lab=coarse2}
C {lab_pin.sym} 420 420 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 450 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l44 lab=coarse2_n}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MINC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 550 0 0 {name=l45 lab=coarse2}
C {lab_pin.sym} 420 520 0 0 {name=l46 lab=coarse2_n}
C {lab_pin.sym} 420 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MC1 L=1 W=1 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 coarse units, never switched off} 840 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -100 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 820 -130 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l52 lab=nc1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 50 0 0 {name=MSC1 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.10 V at 20 uA with Vdsat 0.36 V (ss, 1.71 V), to vbn} 840 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 50 0 0 {name=l53 lab=coarse1_n}
C {lab_pin.sym} 820 20 0 0 {name=l54 lab=nc1}
C {lab_pin.sym} 820 50 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 80 0 0 {name=l56 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 50 0 0 {name=MDC1 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 1040 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 50 0 0 {name=l57 lab=coarse1}
C {lab_pin.sym} 1020 20 0 0 {name=l58 lab=nc1}
C {lab_pin.sym} 1020 50 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 80 0 0 {name=l60 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MIPC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 840 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 450 0 0 {name=l61 lab=coarse1}
C {lab_pin.sym} 820 420 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 820 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l64 lab=coarse1_n}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MINC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 550 0 0 {name=l65 lab=coarse1}
C {lab_pin.sym} 820 520 0 0 {name=l66 lab=coarse1_n}
C {lab_pin.sym} 820 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 580 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MC0 L=1 W=1 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {coarse unit, 24 fine units, so each fine half reaches about 1.2 coarse steps, never switched off} 1240 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -100 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 1220 -130 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l72 lab=nc0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 50 0 0 {name=MSC0 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.09 V at 10 uA with Vdsat 0.36 V (ss, 1.71 V), to vbn} 1240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 50 0 0 {name=l73 lab=coarse0_n}
C {lab_pin.sym} 1220 20 0 0 {name=l74 lab=nc0}
C {lab_pin.sym} 1220 50 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 80 0 0 {name=l76 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 50 0 0 {name=MDC0 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 1440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 50 0 0 {name=l77 lab=coarse0}
C {lab_pin.sym} 1420 20 0 0 {name=l78 lab=nc0}
C {lab_pin.sym} 1420 50 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 80 0 0 {name=l80 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MIPC0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 1240 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 450 0 0 {name=l81 lab=coarse0}
C {lab_pin.sym} 1220 420 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l84 lab=coarse0_n}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MINC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 1240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 550 0 0 {name=l85 lab=coarse0}
C {lab_pin.sym} 1220 520 0 0 {name=l86 lab=coarse0_n}
C {lab_pin.sym} 1220 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 580 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MF5 L=1 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit 5, 32 units, never switched off} 1640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -100 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 1620 -130 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l92 lab=nf5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 50 0 0 {name=MSF5 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.09 V at 13 uA with Vdsat 0.35 V (ss, 1.71 V), to vbn} 1640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 50 0 0 {name=l93 lab=fine5_n}
C {lab_pin.sym} 1620 20 0 0 {name=l94 lab=nf5}
C {lab_pin.sym} 1620 50 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 80 0 0 {name=l96 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 50 0 0 {name=MDF5 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 1840 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 50 0 0 {name=l97 lab=fine5}
C {lab_pin.sym} 1820 20 0 0 {name=l98 lab=nf5}
C {lab_pin.sym} 1820 50 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 80 0 0 {name=l100 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MIPF5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 1640 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 450 0 0 {name=l101 lab=fine5}
C {lab_pin.sym} 1620 420 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1620 450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l104 lab=fine5_n}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MINF5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 1640 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 550 0 0 {name=l105 lab=fine5}
C {lab_pin.sym} 1620 520 0 0 {name=l106 lab=fine5_n}
C {lab_pin.sym} 1620 550 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1620 580 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MF4 L=1 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit 4, 16 units, never switched off} 2040 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -100 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 2020 -130 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2020 -100 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 -70 0 0 {name=l112 lab=nf4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 50 0 0 {name=MSF4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.10 V at 6.6 uA with Vdsat 0.34 V (ss, 1.71 V), to vbn} 2040 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 50 0 0 {name=l113 lab=fine4_n}
C {lab_pin.sym} 2020 20 0 0 {name=l114 lab=nf4}
C {lab_pin.sym} 2020 50 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 80 0 0 {name=l116 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 50 0 0 {name=MDF4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 2240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 50 0 0 {name=l117 lab=fine4}
C {lab_pin.sym} 2220 20 0 0 {name=l118 lab=nf4}
C {lab_pin.sym} 2220 50 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2220 80 0 0 {name=l120 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MIPF4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 2040 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 450 0 0 {name=l121 lab=fine4}
C {lab_pin.sym} 2020 420 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2020 450 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l124 lab=fine4_n}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MINF4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 2040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 550 0 0 {name=l125 lab=fine4}
C {lab_pin.sym} 2020 520 0 0 {name=l126 lab=fine4_n}
C {lab_pin.sym} 2020 550 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 580 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MF3 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit 3, 8 units, never switched off} 2440 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -100 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 2420 -130 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2420 -100 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 -70 0 0 {name=l132 lab=nf3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 50 0 0 {name=MSF3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, Vsd 0.09 V at 3.3 uA with Vdsat 0.37 V (ss, 1.71 V), to vbn} 2440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 50 0 0 {name=l133 lab=fine3_n}
C {lab_pin.sym} 2420 20 0 0 {name=l134 lab=nf3}
C {lab_pin.sym} 2420 50 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2420 80 0 0 {name=l136 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 50 0 0 {name=MDF3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 2640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 50 0 0 {name=l137 lab=fine3}
C {lab_pin.sym} 2620 20 0 0 {name=l138 lab=nf3}
C {lab_pin.sym} 2620 50 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 80 0 0 {name=l140 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=MIPF3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 2440 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 450 0 0 {name=l141 lab=fine3}
C {lab_pin.sym} 2420 420 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2420 450 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2420 480 0 0 {name=l144 lab=fine3_n}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MINF3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 2440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 550 0 0 {name=l145 lab=fine3}
C {lab_pin.sym} 2420 520 0 0 {name=l146 lab=fine3_n}
C {lab_pin.sym} 2420 550 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2420 580 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MF2 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit 2, 4 units, never switched off} 2840 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -100 0 0 {name=l149 lab=iref}
C {lab_pin.sym} 2820 -130 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2820 -100 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2820 -70 0 0 {name=l152 lab=nf2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 50 0 0 {name=MSF2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, 1 um keeps the gate charge small, Vsd 0.06 V (ss, 1.71 V), to vbn} 2840 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 50 0 0 {name=l153 lab=fine2_n}
C {lab_pin.sym} 2820 20 0 0 {name=l154 lab=nf2}
C {lab_pin.sym} 2820 50 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2820 80 0 0 {name=l156 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 50 0 0 {name=MDF2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 3040 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 50 0 0 {name=l157 lab=fine2}
C {lab_pin.sym} 3020 20 0 0 {name=l158 lab=nf2}
C {lab_pin.sym} 3020 50 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 3020 80 0 0 {name=l160 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 2800 450 0 0 {name=MIPF2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 2840 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 450 0 0 {name=l161 lab=fine2}
C {lab_pin.sym} 2820 420 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 2820 450 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l164 lab=fine2_n}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=MINF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 2840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 550 0 0 {name=l165 lab=fine2}
C {lab_pin.sym} 2820 520 0 0 {name=l166 lab=fine2_n}
C {lab_pin.sym} 2820 550 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2820 580 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=MF1 L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit 1, 2 units, never switched off} 3240 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -100 0 0 {name=l169 lab=iref}
C {lab_pin.sym} 3220 -130 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 3220 -100 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3220 -70 0 0 {name=l172 lab=nf1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 50 0 0 {name=MSF1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, 1 um keeps the gate charge small, Vsd 0.03 V (ss, 1.71 V), to vbn} 3240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 50 0 0 {name=l173 lab=fine1_n}
C {lab_pin.sym} 3220 20 0 0 {name=l174 lab=nf1}
C {lab_pin.sym} 3220 50 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3220 80 0 0 {name=l176 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 50 0 0 {name=MDF1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 3440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 50 0 0 {name=l177 lab=fine1}
C {lab_pin.sym} 3420 20 0 0 {name=l178 lab=nf1}
C {lab_pin.sym} 3420 50 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3420 80 0 0 {name=l180 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 3200 450 0 0 {name=MIPF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 3240 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 450 0 0 {name=l181 lab=fine1}
C {lab_pin.sym} 3220 420 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 3220 450 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 3220 480 0 0 {name=l184 lab=fine1_n}
C {sky130_fd_pr/nfet_01v8.sym} 3200 550 0 0 {name=MINF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 3240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 550 0 0 {name=l185 lab=fine1}
C {lab_pin.sym} 3220 520 0 0 {name=l186 lab=fine1_n}
C {lab_pin.sym} 3220 550 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 3220 580 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=MF0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine unit, sets the fine step, never switched off} 3640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 -100 0 0 {name=l189 lab=iref}
C {lab_pin.sym} 3620 -130 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 3620 -100 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 3620 -70 0 0 {name=l192 lab=nf0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 50 0 0 {name=MSF0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt switch, 1 um keeps the gate charge small, Vsd 0.02 V (ss, 1.71 V), to vbn} 3640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 50 0 0 {name=l193 lab=fine0_n}
C {lab_pin.sym} 3620 20 0 0 {name=l194 lab=nf0}
C {lab_pin.sym} 3620 50 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3620 80 0 0 {name=l196 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 50 0 0 {name=MDF0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch, same as the vbn switch, so the source drain stays put either way} 3840 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3780 50 0 0 {name=l197 lab=fine0}
C {lab_pin.sym} 3820 20 0 0 {name=l198 lab=nf0}
C {lab_pin.sym} 3820 50 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 3820 80 0 0 {name=l200 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 3600 450 0 0 {name=MIPF0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for the vbn switch, minimum size} 3640 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 450 0 0 {name=l201 lab=fine0}
C {lab_pin.sym} 3620 420 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 3620 450 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3620 480 0 0 {name=l204 lab=fine0_n}
C {sky130_fd_pr/nfet_01v8.sym} 3600 550 0 0 {name=MINF0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter pull-down, minimum size} 3640 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 550 0 0 {name=l205 lab=fine0}
C {lab_pin.sym} 3620 520 0 0 {name=l206 lab=fine0_n}
C {lab_pin.sym} 3620 550 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3620 580 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDN L=0.42 W=12 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbn diode, twice a starving nfet, so it runs at twice the cell current} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 20 270 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 20 300 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MMN L=0.42 W=12 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copies the diode current into the vbp diode} 440 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l213 lab=vbn}
C {lab_pin.sym} 420 270 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 420 300 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MDP L=0.42 W=12 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vbp diode, twice a starving pfet} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 150 0 0 {name=l217 lab=vbp}
C {lab_pin.sym} 420 120 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 420 150 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 420 180 0 0 {name=l220 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MDD L=0.42 W=15 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump diode, 30 um against 24 um at vbn, so it sits within 2 mV of vbn at the tt lock code (272 units dumped, 211 to vbn)} 840 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 300 0 0 {name=l221 lab=dump}
C {lab_pin.sym} 820 270 0 0 {name=l222 lab=dump}
C {lab_pin.sym} 820 300 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 820 330 0 0 {name=l224 lab=vss}
T {wire estimates: 20 um of iref from the bias, 20 um to each diode, 2 um at each switch pair} 1200 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=Cwiref m=1 value=4f}
C {lab_pin.sym} 1200 270 0 0 {name=l225 lab=iref}
C {lab_pin.sym} 1200 330 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1300 300 0 0 {name=Cwvbn m=1 value=4f}
C {lab_pin.sym} 1300 270 0 0 {name=l227 lab=vbn}
C {lab_pin.sym} 1300 330 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1400 300 0 0 {name=Cwvbp m=1 value=4f}
C {lab_pin.sym} 1400 270 0 0 {name=l229 lab=vbp}
C {lab_pin.sym} 1400 330 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 1500 300 0 0 {name=Cwdump m=1 value=4f}
C {lab_pin.sym} 1500 270 0 0 {name=l231 lab=dump}
C {lab_pin.sym} 1500 330 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 1600 300 0 0 {name=Cwnc3 m=1 value=0.4f}
C {lab_pin.sym} 1600 270 0 0 {name=l233 lab=nc3}
C {lab_pin.sym} 1600 330 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 1700 300 0 0 {name=Cwnc2 m=1 value=0.4f}
C {lab_pin.sym} 1700 270 0 0 {name=l235 lab=nc2}
C {lab_pin.sym} 1700 330 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1800 300 0 0 {name=Cwnc1 m=1 value=0.4f}
C {lab_pin.sym} 1800 270 0 0 {name=l237 lab=nc1}
C {lab_pin.sym} 1800 330 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 1900 300 0 0 {name=Cwnc0 m=1 value=0.4f}
C {lab_pin.sym} 1900 270 0 0 {name=l239 lab=nc0}
C {lab_pin.sym} 1900 330 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 2000 300 0 0 {name=Cwnf5 m=1 value=0.4f}
C {lab_pin.sym} 2000 270 0 0 {name=l241 lab=nf5}
C {lab_pin.sym} 2000 330 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 2100 300 0 0 {name=Cwnf4 m=1 value=0.4f}
C {lab_pin.sym} 2100 270 0 0 {name=l243 lab=nf4}
C {lab_pin.sym} 2100 330 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 2200 300 0 0 {name=Cwnf3 m=1 value=0.4f}
C {lab_pin.sym} 2200 270 0 0 {name=l245 lab=nf3}
C {lab_pin.sym} 2200 330 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 2300 300 0 0 {name=Cwnf2 m=1 value=0.4f}
C {lab_pin.sym} 2300 270 0 0 {name=l247 lab=nf2}
C {lab_pin.sym} 2300 330 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 2400 300 0 0 {name=Cwnf1 m=1 value=0.4f}
C {lab_pin.sym} 2400 270 0 0 {name=l249 lab=nf1}
C {lab_pin.sym} 2400 330 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 2500 300 0 0 {name=Cwnf0 m=1 value=0.4f}
C {lab_pin.sym} 2500 270 0 0 {name=l251 lab=nf0}
C {lab_pin.sym} 2500 330 0 0 {name=l252 lab=vss}
