mandl strobe select at the running-clock 400 MHz lock code, through every select
.include ../spice/mandl_line.spice

.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* A running 400 MHz clock at 50% duty, set again from the supply before each run
vref src 0 pulse(0 {vdd} 200p 60p 60p 1.19n 2.5n)

.include bench/line_rig.spice
.include bench/line_nodesets.spice

* STROBE SELECT
* One lane's mux on P1 to P8 beside the readers that every tap carries, into the lane's 50 fF
xmux p8 p7 p6 p5 p4 p3 p2 p1 sel2 sel1 sel0 lane vdd 0 mandl_mux8
xclane lane 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* SELECT PINS
* The PHY drives sel through 50 ohm with 100 ps edges. The bits change 30 ps apart, so the decode
* passes through other codes on the way, at moments that walk through the reference cycle by
* 0.21 T a change: 0 to 7 in turn, then 7 to 0 and 0 to 4.
vsel0 selpin0 0 pwl(0 0 11.130n 0 11.230n {vdd} 21.655n {vdd} 21.755n 0 32.180n 0 32.280n {vdd} 42.705n {vdd} 42.805n 0 53.230n 0 53.330n {vdd} 63.755n {vdd} 63.855n 0 74.280n 0 74.380n {vdd} 84.805n {vdd} 84.905n 0)
rsel0 selpin0 sel0 50
vsel1 selpin1 0 pwl(0 0 21.685n 0 21.785n {vdd} 42.735n {vdd} 42.835n 0 63.785n 0 63.885n {vdd} 84.835n {vdd} 84.935n 0)
rsel1 selpin1 sel1 50
vsel2 selpin2 0 pwl(0 0 42.765n 0 42.865n {vdd} 84.865n {vdd} 84.965n 0 95.390n 0 95.490n {vdd})
rsel2 selpin2 sel2 50

* MUX OPERATING POINT
* The decode with sel at 0, and one state of every enable latch
.nodeset v(lane)=0 v(xmux.outb)={vdd} v(xmux.node)=0 v(xmux.none)={vdd} v(xmux.any)=0 v(xmux.none_raw)={vdd}
.nodeset v(xmux.any_low)=0 v(xmux.any_high)=0 v(xmux.seln0)={vdd} v(xmux.seln1)={vdd} v(xmux.seln2)={vdd}
.nodeset v(xmux.selp0)=0 v(xmux.selp1)=0 v(xmux.selp2)=0 v(xmux.rb1)=0
.nodeset v(xmux.pb1)={vdd} v(xmux.pt1)=0 v(xmux.en1)=0 v(xmux.enb1)={vdd} v(xmux.slave1)=0 v(xmux.slaveb1)={vdd} v(xmux.masterb1)=0 v(xmux.master1)={vdd}
.nodeset v(xmux.pb2)={vdd} v(xmux.pt2)=0 v(xmux.en2)=0 v(xmux.enb2)={vdd} v(xmux.slave2)=0 v(xmux.slaveb2)={vdd} v(xmux.masterb2)=0 v(xmux.master2)={vdd} v(xmux.rb2)={vdd}
.nodeset v(xmux.pb3)={vdd} v(xmux.pt3)=0 v(xmux.en3)=0 v(xmux.enb3)={vdd} v(xmux.slave3)=0 v(xmux.slaveb3)={vdd} v(xmux.masterb3)=0 v(xmux.master3)={vdd} v(xmux.rb3)={vdd}
.nodeset v(xmux.pb4)={vdd} v(xmux.pt4)=0 v(xmux.en4)=0 v(xmux.enb4)={vdd} v(xmux.slave4)=0 v(xmux.slaveb4)={vdd} v(xmux.masterb4)=0 v(xmux.master4)={vdd} v(xmux.rb4)={vdd}
.nodeset v(xmux.pb5)={vdd} v(xmux.pt5)=0 v(xmux.en5)=0 v(xmux.enb5)={vdd} v(xmux.slave5)=0 v(xmux.slaveb5)={vdd} v(xmux.masterb5)=0 v(xmux.master5)={vdd} v(xmux.rb5)={vdd}
.nodeset v(xmux.pb6)={vdd} v(xmux.pt6)=0 v(xmux.en6)=0 v(xmux.enb6)={vdd} v(xmux.slave6)=0 v(xmux.slaveb6)={vdd} v(xmux.masterb6)=0 v(xmux.master6)={vdd} v(xmux.rb6)={vdd}
.nodeset v(xmux.pb7)={vdd} v(xmux.pt7)=0 v(xmux.en7)=0 v(xmux.enb7)={vdd} v(xmux.slave7)=0 v(xmux.slaveb7)={vdd} v(xmux.masterb7)=0 v(xmux.master7)={vdd} v(xmux.rb7)={vdd}
.nodeset v(xmux.pb8)={vdd} v(xmux.pt8)=0 v(xmux.en8)=0 v(xmux.enb8)={vdd} v(xmux.slave8)=0 v(xmux.slaveb8)={vdd} v(xmux.masterb8)=0 v(xmux.master8)={vdd} v(xmux.rb8)={vdd}

.control
set nodesets = ( $nodesets lane xmux.outb xmux.node xmux.none xmux.any xmux.none_raw xmux.any_low xmux.any_high xmux.seln0 xmux.seln1
+ xmux.seln2 xmux.selp0 xmux.selp1 xmux.selp2 xmux.rb1 xmux.pb1 xmux.pt1 xmux.en1 xmux.enb1 xmux.slave1 xmux.slaveb1 xmux.masterb1
+ xmux.master1 xmux.pb2 xmux.pt2 xmux.en2 xmux.enb2 xmux.slave2 xmux.slaveb2 xmux.masterb2 xmux.master2 xmux.rb2 xmux.pb3 xmux.pt3
+ xmux.en3 xmux.enb3 xmux.slave3 xmux.slaveb3 xmux.masterb3 xmux.master3 xmux.rb3 xmux.pb4 xmux.pt4 xmux.en4 xmux.enb4 xmux.slave4
+ xmux.slaveb4 xmux.masterb4 xmux.master4 xmux.rb4 xmux.pb5 xmux.pt5 xmux.en5 xmux.enb5 xmux.slave5 xmux.slaveb5 xmux.masterb5 xmux.master5
+ xmux.rb5 xmux.pb6 xmux.pt6 xmux.en6 xmux.enb6 xmux.slave6 xmux.slaveb6 xmux.masterb6 xmux.master6 xmux.rb6 xmux.pb7 xmux.pt7
+ xmux.en7 xmux.enb7 xmux.slave7 xmux.slaveb7 xmux.masterb7 xmux.master7 xmux.rb7 xmux.pb8 xmux.pt8 xmux.en8 xmux.enb8 xmux.slave8
+ xmux.slaveb8 xmux.masterb8 xmux.master8 xmux.rb8 )
set noaskquit
echo "incomplete run" > mux_search.txt
echo "incomplete run" > mux_waves.txt

* LONG RUN
* The long run ends 4.21 periods after the last select change at 95.3 ns, with steps of up to
* 20 ps. In the spacing bench 25 ps moved the spacings by up to 0.7 ps against a 5 ps run, which
* is small beside the 25 ps spacing limit and the pulse widths, and 10 ps would double the time
* of this 106 ns run. The search runs end before the first select change at 11.1 ns.
set searchtable = mux_search.txt
let front = 0.8e-9
let last = 36
let longstop = 106e-9
let longstep = 20e-12
.endc

.include bench/lock_search.spice

.control
* WAVEFORMS
* The post script measures every edge.
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mux_waves.txt v(pad) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(lane) v(sel0) v(sel1) v(sel2)
echo "supply $&supply" >> mux_search.txt
echo "search runs: $&runs"
.endc
