v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {kept at 4 um: it moves the skew 0.004 ps/mV, so width here only loads the tap buffer. The P/N of 0.5 lowers the trip, so the output still rises early} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input about 16 fF. This device carries nearly all of the detector pair's skew variance (0.129 ps/mV at 4 um), so it is twice the old width} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 150 0 0 0 {name=Cwmid m=1 value=1f}
T {wire estimate} 190 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 150 30 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives nine bank flop clocks and wire (about 55 fF) with edges near 70 ps; mid falls faster with the wider M2, so it stays as it was} 340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 320 -90 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rising output edges matter: the bank samples two buffers after P0, within T/8} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 60 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=out}
C {lab_pin.sym} 320 60 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l18 lab=vss}
