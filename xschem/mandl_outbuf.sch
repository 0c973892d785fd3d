v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP1 L=0.3 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap reader, 0.9 um2 at L = 0.3 for matching; the kit pfet is weak here, so the trip sits a little under mid-rail} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -80 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -20 0 0 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=0.5 W=1.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.6 um2 for matching, long and narrow so the first stage pulls down no harder than MP1 pulls up} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 20 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 50 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MP2 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 50 fF, the wider clock buffer input and a sampling flop with edges near 60 ps} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -50 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 -80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -50 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=l12 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MN2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MP2 for equal edges} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 320 20 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
