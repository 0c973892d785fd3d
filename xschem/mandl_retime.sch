v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 60 0 0 {name=p2 lab=clk}
C {opin.sym} -400 120 0 0 {name=p3 lab=q}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vss}
T {first stage, transparent while clk is low} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stack1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage clock} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=stack1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {first stage pull-down} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {second stage precharge} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {second stage evaluate} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {second stage clock} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=stack2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {third stage pull-up} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {third stage clock} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=stack3}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vss}
T {third stage pull-down} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=stack3}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
T {output inverter, keeps the load off the dynamic node qb} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=q}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=vdd}
T {output inverter} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vss}
T {wire estimate} 20 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cwx m=1 value=0.3f}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=vss}
T {wire estimate} 220 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=Cwy m=1 value=0.3f}
C {lab_pin.sym} 200 570 0 0 {name=l47 lab=y}
C {lab_pin.sym} 200 630 0 0 {name=l48 lab=vss}
T {wire estimate} 420 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=Cwqb m=1 value=0.3f}
C {lab_pin.sym} 400 570 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 400 630 0 0 {name=l50 lab=vss}
