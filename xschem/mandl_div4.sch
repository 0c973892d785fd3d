v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST FLOP (captures state2)} 0 -200 0 0 0.3 0.3 {}
T {SECOND FLOP (captures state1_n)} 0 400 0 0 0.3 0.3 {}
T {OUTPUT DRIVER} 0 1000 0 0 0.3 0.3 {}
T {Two inverting TSPC flops in a twisted ring. All four states of the ring lie on the one divide-by-four cycle, so no reset is needed.} 0 -280 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {opin.sym} 1000 1100 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input latch pull-up, two in series} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=state2}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pullup1}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=pullup1}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=latch1}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=state2}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=latch1}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small precharge keeps precharge1 light} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=precharge1}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Wide so precharge1 falls well before the output stack can pull state1 down. Narrower devices let state1 dip to 0.5 V when it holds high.} 340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=latch1}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=precharge1}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 170 0 0 {name=l22 lab=stack1}
C {lab_pin.sym} 320 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=precharge1}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=state1}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Minimum width and the clocked device at the bottom, to keep the race with precharge1 short} 640 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=precharge1}
C {lab_pin.sym} 620 70 0 0 {name=l30 lab=state1}
C {lab_pin.sym} 620 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l32 lab=outstack1}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 620 170 0 0 {name=l34 lab=outstack1}
C {lab_pin.sym} 620 200 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 900 100 0 0 {name=Cwstate1 m=1 value=0.5f}
T {wire estimate} 940 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 0 {name=l37 lab=state1}
C {lab_pin.sym} 900 130 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 900 300 0 0 {name=Cwclk m=1 value=1f}
T {wire estimate} 940 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 900 330 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sized as the first flop} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=state1_n}
C {lab_pin.sym} 20 570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=pullup2}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 20 670 0 0 {name=l46 lab=pullup2}
C {lab_pin.sym} 20 700 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l48 lab=latch2}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=state1_n}
C {lab_pin.sym} 20 770 0 0 {name=l50 lab=latch2}
C {lab_pin.sym} 20 800 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 320 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l56 lab=precharge2}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l57 lab=latch2}
C {lab_pin.sym} 320 670 0 0 {name=l58 lab=precharge2}
C {lab_pin.sym} 320 700 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 320 730 0 0 {name=l60 lab=stack2}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 320 770 0 0 {name=l62 lab=stack2}
C {lab_pin.sym} 320 800 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 830 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l65 lab=precharge2}
C {lab_pin.sym} 620 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l68 lab=state2}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l69 lab=precharge2}
C {lab_pin.sym} 620 670 0 0 {name=l70 lab=state2}
C {lab_pin.sym} 620 700 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 730 0 0 {name=l72 lab=outstack2}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 620 770 0 0 {name=l74 lab=outstack2}
C {lab_pin.sym} 620 800 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 830 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 900 700 0 0 {name=Cwstate2 m=1 value=1f}
T {wire estimate, back to the first flop} 940 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 670 0 0 {name=l77 lab=state2}
C {lab_pin.sym} 900 730 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, because state1 comes from the minimum output stack} 40 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1100 0 0 {name=l79 lab=state1}
C {lab_pin.sym} 20 1070 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l82 lab=state1_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=state1}
C {lab_pin.sym} 20 1170 0 0 {name=l84 lab=state1_n}
C {lab_pin.sym} 20 1200 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 1230 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 200 1150 0 0 {name=Cwstate1_n m=1 value=1f}
T {wire estimate} 240 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1120 0 0 {name=l87 lab=state1_n}
C {lab_pin.sym} 200 1180 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M21 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives nine retime clocks, the logic clock and wire (about 40 fF)} 640 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1100 0 0 {name=l89 lab=state1_n}
C {lab_pin.sym} 620 1070 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1130 0 0 {name=l92 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l93 lab=state1_n}
C {lab_pin.sym} 620 1170 0 0 {name=l94 lab=out}
C {lab_pin.sym} 620 1200 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1230 0 0 {name=l96 lab=vss}
