v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 800 0 0 0 {name=p2 lab=out}
C {ipin.sym} -300 150 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -250 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.6 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starving, 10 um2 for matching at the DAC diodes' length 0.6} 40 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=sp1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, 0.6 um2 for matching. Operating point with mid at half supply and vbp from a 17/0.6 diode at the DAC's current: at the ss top code (15/63) it drops 0.50 V and leaves MP1 0.40 V against a Vdsat of 0.39 V at 1.8 V 27 C, but drops 0.56 V and leaves 0.29 V against 0.33 V at 1.71 V -40 C, where it costs 6% of the top current. At the ss lock code (7/48) MP1 keeps 0.20 and 0.12 V over Vdsat. A 6/0.15 switch lifts that limit, but its gate took the schematic line's ss top-code delay from 1682 to 1893 ps} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=sp1}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN2 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, 0.3 um2 for matching} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 20 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=0.6 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starving, 10 um2 for matching at the DAC diodes' length 0.6} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=sn1}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MP3 L=0.6 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MP1, so rise and fall match} 440 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -150 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 420 -180 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -150 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=sp2}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MP4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MP2} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -50 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 420 -80 0 0 {name=l22 lab=sp2}
C {lab_pin.sym} 420 -50 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -20 0 0 {name=l24 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN2} 440 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 50 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 420 20 0 0 {name=l26 lab=out}
C {lab_pin.sym} 420 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 80 0 0 {name=l28 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN3 L=0.6 W=17 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN1} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 150 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 120 0 0 {name=l30 lab=sn2}
C {lab_pin.sym} 420 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 180 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPD L=0.3 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy tap reader, a copy of the output buffer first stage, so mid carries the load that out does} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 450 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 20 420 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=dummy}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MND L=0.5 W=1.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as the output buffer first stage} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 550 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 20 520 0 0 {name=l54 lab=dummy}
C {lab_pin.sym} 20 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MPDL L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate of the output buffer second stage as the dummy reader load, so its Miller charge matches} 440 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 450 0 0 {name=l57 lab=dummy}
C {lab_pin.sym} 420 420 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 420 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MNDL L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as the output buffer second stage} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 550 0 0 {name=l61 lab=dummy}
C {lab_pin.sym} 420 520 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 420 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=l64 lab=vss}
