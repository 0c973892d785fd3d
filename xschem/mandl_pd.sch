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
T {tail, standard Vt since LVT gained only 3% at ss. The sense devices are twice the first cut, whose offset sigma under mismatch was 3.4 ps} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair compares d with clk itself, so the flip sits at zero skew} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=left}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=cs}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {matches M2} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=right}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=cs}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {latch nmos} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=setb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=resetb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=left}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {latch nmos} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=resetb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=setb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=right}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {latch pmos} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=resetb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=setb}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {latch pmos} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=resetb}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {precharge, scaled with the latch} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=setb}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vdd}
T {precharge} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=resetb}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vdd}
T {precharge of the pair drains} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=left}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=vdd}
T {precharge of the pair drains} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=right}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vdd}
T {dummy, gives d the tail gate load of clk} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=d}
C {lab_pin.sym} 1520 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
T {dummy, gives d the precharge gate load of clk} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M13 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=d}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vdd}
T {SR latch nand} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=stack1}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=setb}
C {lab_pin.sym} 320 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=vss}
T {SR latch nand} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=held}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=heldb}
C {lab_pin.sym} 620 530 0 0 {name=l59 lab=stack1}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=vss}
T {SR latch nand} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=setb}
C {lab_pin.sym} 920 530 0 0 {name=l63 lab=held}
C {lab_pin.sym} 920 500 0 0 {name=l64 lab=vdd}
T {SR latch nand} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=heldb}
C {lab_pin.sym} 1220 530 0 0 {name=l67 lab=held}
C {lab_pin.sym} 1220 500 0 0 {name=l68 lab=vdd}
T {SR latch nand, equal load on both sense outputs} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=stack2}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=resetb}
C {lab_pin.sym} 1520 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=vss}
T {SR latch nand} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=heldb}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=held}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=stack2}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=vss}
T {SR latch nand} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=resetb}
C {lab_pin.sym} 320 780 0 0 {name=l79 lab=heldb}
C {lab_pin.sym} 320 750 0 0 {name=l80 lab=vdd}
T {SR latch nand} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=held}
C {lab_pin.sym} 620 780 0 0 {name=l83 lab=heldb}
C {lab_pin.sym} 620 750 0 0 {name=l84 lab=vdd}
T {output inverter for the retime input and wire} 940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=q}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=heldb}
C {lab_pin.sym} 920 780 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l88 lab=vss}
T {output inverter} 1240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=heldb}
C {lab_pin.sym} 1220 780 0 0 {name=l91 lab=q}
C {lab_pin.sym} 1220 750 0 0 {name=l92 lab=vdd}
T {wire estimate} 20 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cwsetb m=1 value=0.4f}
C {lab_pin.sym} 0 1070 0 0 {name=l93 lab=setb}
C {lab_pin.sym} 0 1130 0 0 {name=l94 lab=vss}
T {wire estimate} 220 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cwresetb m=1 value=0.4f}
C {lab_pin.sym} 200 1070 0 0 {name=l95 lab=resetb}
C {lab_pin.sym} 200 1130 0 0 {name=l96 lab=vss}
T {wire estimate} 420 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cwheld m=1 value=0.3f}
C {lab_pin.sym} 400 1070 0 0 {name=l97 lab=held}
C {lab_pin.sym} 400 1130 0 0 {name=l98 lab=vss}
T {wire estimate} 620 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1100 0 0 {name=Cwheldb m=1 value=0.3f}
C {lab_pin.sym} 600 1070 0 0 {name=l99 lab=heldb}
C {lab_pin.sym} 600 1130 0 0 {name=l100 lab=vss}
