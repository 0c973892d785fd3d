v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 0 -420 0 0 0.4 0.4 {}
T {START-UP} 900 -420 0 0 0.4 0.4 {}
T {ENABLE} 900 380 0 0 0.4 0.4 {}
T {OUTPUT} 600 380 0 0 0.4 0.4 {}
T {WIRE LOADS} 1500 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -300 -250 0 0 {name=p2 lab=iref}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode of the core mirror, lvt and W/L 10 to leave headroom over vss + Vgs at 1.71 V} 40 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched copy of M1 into the gate node} 340 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 320 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l8 lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower onto the resistor, wide and lvt so the gate node stays low} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 -130 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sets Vgs across R1. At W/L 2 its Vgs rises with temperature less than R1 does, so iref falls about 12% from -40 to 105 C, which gives the least spread over corners and crossings. The small gate keeps the sense node fast} 340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 320 -130 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 320 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R1 L=68.7 model=res_high_po_0p35 spiceprefix=X mult=1}
T {Vgs/R for 10 uA at tt. high_po because the simulated models carry its coefficient (about +0.5e-3/K) and drop that of xhigh_po} 40 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 0 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=M5 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1:1 copy of M15, L 4 keeps iref within 3.5% from 0.7 V to 1.3 V on its drain} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 500 0 0 {name=l20 lab=tap}
C {lab_pin.sym} 620 470 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 620 500 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 530 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls kick up while the gate node is low, and is cut off by it once the core runs, so start-up leaves no standing current} 940 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=pull}
C {lab_pin.sym} 920 -300 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=kick}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {senses the running core, a few times stronger than M6} 940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -100 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=kick}
C {lab_pin.sym} 920 -100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start current from the diode into the resistor, off once sense rises} 940 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 920 70 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 920 130 0 0 {name=l35 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds kick low while disabled} 940 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=en_n}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 940 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 500 0 0 {name=l40 lab=en}
C {lab_pin.sym} 920 470 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 920 530 0 0 {name=l43 lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l44 lab=en}
C {lab_pin.sym} 920 670 0 0 {name=l45 lab=en_n}
C {lab_pin.sym} 920 700 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 730 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls vbp to vdd while disabled, so both mirrors are off} 1240 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 500 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1220 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l51 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the gate node to vss while disabled, so M3 and the resistor carry nothing} 1240 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 700 0 0 {name=l52 lab=en_n}
C {lab_pin.sym} 1220 670 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 1220 700 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 730 0 0 {name=l55 lab=vss}
C {devices/capa.sym} 1500 -300 0 0 {name=Cwvbp m=1 value=4f}
T {wire estimate, 20 um} 1540 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1500 -270 0 0 {name=l57 lab=vss}
C {devices/capa.sym} 1500 -150 0 0 {name=Cwgate m=1 value=4f}
T {wire estimate, 20 um} 1540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -180 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1500 -120 0 0 {name=l59 lab=vss}
C {devices/capa.sym} 1500 0 0 0 {name=Cwsense m=1 value=8f}
T {wire estimate, 40 um to R1, M5 and M7} 1540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l60 lab=sense}
C {lab_pin.sym} 1500 30 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 1500 150 0 0 {name=Cwkick m=1 value=2f}
T {wire estimate, 10 um} 1540 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 120 0 0 {name=l62 lab=kick}
C {lab_pin.sym} 1500 180 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 1500 300 0 0 {name=Cwen_n m=1 value=3f}
T {wire estimate, 15 um} 1540 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 0 {name=l64 lab=en_n}
C {lab_pin.sym} 1500 330 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M14 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {third copy of M1, feeds the output diode} 640 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -300 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l69 lab=tap}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M15 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {output diode, long L for flicker noise, its gate load kept off the core loop} 640 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l70 lab=tap}
C {lab_pin.sym} 620 70 0 0 {name=l71 lab=tap}
C {lab_pin.sym} 620 100 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {empties the output diode while disabled, so iref carries no leakage} 1240 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=en_n}
C {lab_pin.sym} 1220 870 0 0 {name=l75 lab=tap}
C {lab_pin.sym} 1220 900 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1220 930 0 0 {name=l77 lab=vss}
C {devices/capa.sym} 1500 450 0 0 {name=Cwtap m=1 value=4f}
T {wire estimate, 20 um} 1540 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 420 0 0 {name=l78 lab=tap}
C {lab_pin.sym} 1500 480 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the start-up path while disabled} 1240 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -300 0 0 {name=l80 lab=en_n}
C {lab_pin.sym} 1220 -330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l83 lab=pull}
