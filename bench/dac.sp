mandl fine DAC, output current over the 63 fine codes at the 400 MHz lock coarse code
.include ../spice/mandl_line.spice

.option method=trap
.param code=32
.param edge_at=200p
.param b9={floor(code/512)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param fine={code-64*floor(code/64)}

* Code steps for the settling run: one fine LSB up at step_fine, one coarse step up at
* step_coarse. Both are off (at 1 s) while the code is searched and swept.
.param step_fine=1 step_coarse=1

* A coarse code of 0 to 15 in coarse_at replaces the search, for crossing runs at a chosen code.
.param coarse_at=-1
.csparam fixed_coarse={coarse_at}
.param coarse_now={floor(code/64)} coarse_next={coarse_now < 15 ? coarse_now + 1 : coarse_now - 1}
.param n3={floor(coarse_next/8)} n2={floor(coarse_next/4)-2*floor(coarse_next/8)}
.param n1={floor(coarse_next/2)-2*floor(coarse_next/4)} n0={coarse_next-2*floor(coarse_next/2)}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE EDGE
vref src 0 pulse(0 {vdd} {edge_at} 80p 80p 40n 80n)
rref src pad 50
xinbuf pad in vdd 0 mandl_inbuf
xdiv4 in clk_logic vdd 0 mandl_div4

* LINE AND TAP READERS
xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd 0 mandl_line
xcap0 p0 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap3 p3 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap4 p4 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap5 p5 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap6 p6 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap7 p7 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcap8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xread0 p0 read0 vdd 0 mandl_clkbuf
xread1 p1 read1 vdd 0 mandl_clkbuf
xread2 p2 read2 vdd 0 mandl_clkbuf
xread3 p3 read3 vdd 0 mandl_clkbuf
xread4 p4 read4 vdd 0 mandl_clkbuf
xread5 p5 read5 vdd 0 mandl_clkbuf
xread6 p6 read6 vdd 0 mandl_clkbuf
xread7 p7 read7 vdd 0 mandl_clkbuf
xread8 p8 read8 vdd 0 mandl_clkbuf

* DAC AND CODE LEVELS
xdac coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52 unit51
+ unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40 unit39 unit38
+ unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28 unit27 unit26 unit25
+ unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16 unit15 unit14 unit13 unit12
+ unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1
+ iref vbn vbp vdd 0 mandl_dac
vc3 lc3 0 dc {vdd*b9} pwl(0 {vdd*b9} {step_coarse} {vdd*b9} {step_coarse+80p} {vdd*n3})
vc2 lc2 0 dc {vdd*b8} pwl(0 {vdd*b8} {step_coarse} {vdd*b8} {step_coarse+80p} {vdd*n2})
vc1 lc1 0 dc {vdd*b7} pwl(0 {vdd*b7} {step_coarse} {vdd*b7} {step_coarse+80p} {vdd*n1})
vc0 lc0 0 dc {vdd*b6} pwl(0 {vdd*b6} {step_coarse} {vdd*b6} {step_coarse+80p} {vdd*n0})
rc3 lc3 coarse3 1k
rc2 lc2 coarse2 1k
rc1 lc1 coarse1 1k
rc0 lc0 coarse0 1k
vu1 lu1 0 dc {fine >= 1 ? vdd : 0} pwl(0 {fine >= 1 ? vdd : 0} {step_fine} {fine >= 1 ? vdd : 0} {step_fine+80p} {fine >= 0 ? vdd : 0})
vu2 lu2 0 dc {fine >= 2 ? vdd : 0} pwl(0 {fine >= 2 ? vdd : 0} {step_fine} {fine >= 2 ? vdd : 0} {step_fine+80p} {fine >= 1 ? vdd : 0})
vu3 lu3 0 dc {fine >= 3 ? vdd : 0} pwl(0 {fine >= 3 ? vdd : 0} {step_fine} {fine >= 3 ? vdd : 0} {step_fine+80p} {fine >= 2 ? vdd : 0})
vu4 lu4 0 dc {fine >= 4 ? vdd : 0} pwl(0 {fine >= 4 ? vdd : 0} {step_fine} {fine >= 4 ? vdd : 0} {step_fine+80p} {fine >= 3 ? vdd : 0})
vu5 lu5 0 dc {fine >= 5 ? vdd : 0} pwl(0 {fine >= 5 ? vdd : 0} {step_fine} {fine >= 5 ? vdd : 0} {step_fine+80p} {fine >= 4 ? vdd : 0})
vu6 lu6 0 dc {fine >= 6 ? vdd : 0} pwl(0 {fine >= 6 ? vdd : 0} {step_fine} {fine >= 6 ? vdd : 0} {step_fine+80p} {fine >= 5 ? vdd : 0})
vu7 lu7 0 dc {fine >= 7 ? vdd : 0} pwl(0 {fine >= 7 ? vdd : 0} {step_fine} {fine >= 7 ? vdd : 0} {step_fine+80p} {fine >= 6 ? vdd : 0})
vu8 lu8 0 dc {fine >= 8 ? vdd : 0} pwl(0 {fine >= 8 ? vdd : 0} {step_fine} {fine >= 8 ? vdd : 0} {step_fine+80p} {fine >= 7 ? vdd : 0})
vu9 lu9 0 dc {fine >= 9 ? vdd : 0} pwl(0 {fine >= 9 ? vdd : 0} {step_fine} {fine >= 9 ? vdd : 0} {step_fine+80p} {fine >= 8 ? vdd : 0})
vu10 lu10 0 dc {fine >= 10 ? vdd : 0} pwl(0 {fine >= 10 ? vdd : 0} {step_fine} {fine >= 10 ? vdd : 0} {step_fine+80p} {fine >= 9 ? vdd : 0})
vu11 lu11 0 dc {fine >= 11 ? vdd : 0} pwl(0 {fine >= 11 ? vdd : 0} {step_fine} {fine >= 11 ? vdd : 0} {step_fine+80p} {fine >= 10 ? vdd : 0})
vu12 lu12 0 dc {fine >= 12 ? vdd : 0} pwl(0 {fine >= 12 ? vdd : 0} {step_fine} {fine >= 12 ? vdd : 0} {step_fine+80p} {fine >= 11 ? vdd : 0})
vu13 lu13 0 dc {fine >= 13 ? vdd : 0} pwl(0 {fine >= 13 ? vdd : 0} {step_fine} {fine >= 13 ? vdd : 0} {step_fine+80p} {fine >= 12 ? vdd : 0})
vu14 lu14 0 dc {fine >= 14 ? vdd : 0} pwl(0 {fine >= 14 ? vdd : 0} {step_fine} {fine >= 14 ? vdd : 0} {step_fine+80p} {fine >= 13 ? vdd : 0})
vu15 lu15 0 dc {fine >= 15 ? vdd : 0} pwl(0 {fine >= 15 ? vdd : 0} {step_fine} {fine >= 15 ? vdd : 0} {step_fine+80p} {fine >= 14 ? vdd : 0})
vu16 lu16 0 dc {fine >= 16 ? vdd : 0} pwl(0 {fine >= 16 ? vdd : 0} {step_fine} {fine >= 16 ? vdd : 0} {step_fine+80p} {fine >= 15 ? vdd : 0})
vu17 lu17 0 dc {fine >= 17 ? vdd : 0} pwl(0 {fine >= 17 ? vdd : 0} {step_fine} {fine >= 17 ? vdd : 0} {step_fine+80p} {fine >= 16 ? vdd : 0})
vu18 lu18 0 dc {fine >= 18 ? vdd : 0} pwl(0 {fine >= 18 ? vdd : 0} {step_fine} {fine >= 18 ? vdd : 0} {step_fine+80p} {fine >= 17 ? vdd : 0})
vu19 lu19 0 dc {fine >= 19 ? vdd : 0} pwl(0 {fine >= 19 ? vdd : 0} {step_fine} {fine >= 19 ? vdd : 0} {step_fine+80p} {fine >= 18 ? vdd : 0})
vu20 lu20 0 dc {fine >= 20 ? vdd : 0} pwl(0 {fine >= 20 ? vdd : 0} {step_fine} {fine >= 20 ? vdd : 0} {step_fine+80p} {fine >= 19 ? vdd : 0})
vu21 lu21 0 dc {fine >= 21 ? vdd : 0} pwl(0 {fine >= 21 ? vdd : 0} {step_fine} {fine >= 21 ? vdd : 0} {step_fine+80p} {fine >= 20 ? vdd : 0})
vu22 lu22 0 dc {fine >= 22 ? vdd : 0} pwl(0 {fine >= 22 ? vdd : 0} {step_fine} {fine >= 22 ? vdd : 0} {step_fine+80p} {fine >= 21 ? vdd : 0})
vu23 lu23 0 dc {fine >= 23 ? vdd : 0} pwl(0 {fine >= 23 ? vdd : 0} {step_fine} {fine >= 23 ? vdd : 0} {step_fine+80p} {fine >= 22 ? vdd : 0})
vu24 lu24 0 dc {fine >= 24 ? vdd : 0} pwl(0 {fine >= 24 ? vdd : 0} {step_fine} {fine >= 24 ? vdd : 0} {step_fine+80p} {fine >= 23 ? vdd : 0})
vu25 lu25 0 dc {fine >= 25 ? vdd : 0} pwl(0 {fine >= 25 ? vdd : 0} {step_fine} {fine >= 25 ? vdd : 0} {step_fine+80p} {fine >= 24 ? vdd : 0})
vu26 lu26 0 dc {fine >= 26 ? vdd : 0} pwl(0 {fine >= 26 ? vdd : 0} {step_fine} {fine >= 26 ? vdd : 0} {step_fine+80p} {fine >= 25 ? vdd : 0})
vu27 lu27 0 dc {fine >= 27 ? vdd : 0} pwl(0 {fine >= 27 ? vdd : 0} {step_fine} {fine >= 27 ? vdd : 0} {step_fine+80p} {fine >= 26 ? vdd : 0})
vu28 lu28 0 dc {fine >= 28 ? vdd : 0} pwl(0 {fine >= 28 ? vdd : 0} {step_fine} {fine >= 28 ? vdd : 0} {step_fine+80p} {fine >= 27 ? vdd : 0})
vu29 lu29 0 dc {fine >= 29 ? vdd : 0} pwl(0 {fine >= 29 ? vdd : 0} {step_fine} {fine >= 29 ? vdd : 0} {step_fine+80p} {fine >= 28 ? vdd : 0})
vu30 lu30 0 dc {fine >= 30 ? vdd : 0} pwl(0 {fine >= 30 ? vdd : 0} {step_fine} {fine >= 30 ? vdd : 0} {step_fine+80p} {fine >= 29 ? vdd : 0})
vu31 lu31 0 dc {fine >= 31 ? vdd : 0} pwl(0 {fine >= 31 ? vdd : 0} {step_fine} {fine >= 31 ? vdd : 0} {step_fine+80p} {fine >= 30 ? vdd : 0})
vu32 lu32 0 dc {fine >= 32 ? vdd : 0} pwl(0 {fine >= 32 ? vdd : 0} {step_fine} {fine >= 32 ? vdd : 0} {step_fine+80p} {fine >= 31 ? vdd : 0})
vu33 lu33 0 dc {fine >= 33 ? vdd : 0} pwl(0 {fine >= 33 ? vdd : 0} {step_fine} {fine >= 33 ? vdd : 0} {step_fine+80p} {fine >= 32 ? vdd : 0})
vu34 lu34 0 dc {fine >= 34 ? vdd : 0} pwl(0 {fine >= 34 ? vdd : 0} {step_fine} {fine >= 34 ? vdd : 0} {step_fine+80p} {fine >= 33 ? vdd : 0})
vu35 lu35 0 dc {fine >= 35 ? vdd : 0} pwl(0 {fine >= 35 ? vdd : 0} {step_fine} {fine >= 35 ? vdd : 0} {step_fine+80p} {fine >= 34 ? vdd : 0})
vu36 lu36 0 dc {fine >= 36 ? vdd : 0} pwl(0 {fine >= 36 ? vdd : 0} {step_fine} {fine >= 36 ? vdd : 0} {step_fine+80p} {fine >= 35 ? vdd : 0})
vu37 lu37 0 dc {fine >= 37 ? vdd : 0} pwl(0 {fine >= 37 ? vdd : 0} {step_fine} {fine >= 37 ? vdd : 0} {step_fine+80p} {fine >= 36 ? vdd : 0})
vu38 lu38 0 dc {fine >= 38 ? vdd : 0} pwl(0 {fine >= 38 ? vdd : 0} {step_fine} {fine >= 38 ? vdd : 0} {step_fine+80p} {fine >= 37 ? vdd : 0})
vu39 lu39 0 dc {fine >= 39 ? vdd : 0} pwl(0 {fine >= 39 ? vdd : 0} {step_fine} {fine >= 39 ? vdd : 0} {step_fine+80p} {fine >= 38 ? vdd : 0})
vu40 lu40 0 dc {fine >= 40 ? vdd : 0} pwl(0 {fine >= 40 ? vdd : 0} {step_fine} {fine >= 40 ? vdd : 0} {step_fine+80p} {fine >= 39 ? vdd : 0})
vu41 lu41 0 dc {fine >= 41 ? vdd : 0} pwl(0 {fine >= 41 ? vdd : 0} {step_fine} {fine >= 41 ? vdd : 0} {step_fine+80p} {fine >= 40 ? vdd : 0})
vu42 lu42 0 dc {fine >= 42 ? vdd : 0} pwl(0 {fine >= 42 ? vdd : 0} {step_fine} {fine >= 42 ? vdd : 0} {step_fine+80p} {fine >= 41 ? vdd : 0})
vu43 lu43 0 dc {fine >= 43 ? vdd : 0} pwl(0 {fine >= 43 ? vdd : 0} {step_fine} {fine >= 43 ? vdd : 0} {step_fine+80p} {fine >= 42 ? vdd : 0})
vu44 lu44 0 dc {fine >= 44 ? vdd : 0} pwl(0 {fine >= 44 ? vdd : 0} {step_fine} {fine >= 44 ? vdd : 0} {step_fine+80p} {fine >= 43 ? vdd : 0})
vu45 lu45 0 dc {fine >= 45 ? vdd : 0} pwl(0 {fine >= 45 ? vdd : 0} {step_fine} {fine >= 45 ? vdd : 0} {step_fine+80p} {fine >= 44 ? vdd : 0})
vu46 lu46 0 dc {fine >= 46 ? vdd : 0} pwl(0 {fine >= 46 ? vdd : 0} {step_fine} {fine >= 46 ? vdd : 0} {step_fine+80p} {fine >= 45 ? vdd : 0})
vu47 lu47 0 dc {fine >= 47 ? vdd : 0} pwl(0 {fine >= 47 ? vdd : 0} {step_fine} {fine >= 47 ? vdd : 0} {step_fine+80p} {fine >= 46 ? vdd : 0})
vu48 lu48 0 dc {fine >= 48 ? vdd : 0} pwl(0 {fine >= 48 ? vdd : 0} {step_fine} {fine >= 48 ? vdd : 0} {step_fine+80p} {fine >= 47 ? vdd : 0})
vu49 lu49 0 dc {fine >= 49 ? vdd : 0} pwl(0 {fine >= 49 ? vdd : 0} {step_fine} {fine >= 49 ? vdd : 0} {step_fine+80p} {fine >= 48 ? vdd : 0})
vu50 lu50 0 dc {fine >= 50 ? vdd : 0} pwl(0 {fine >= 50 ? vdd : 0} {step_fine} {fine >= 50 ? vdd : 0} {step_fine+80p} {fine >= 49 ? vdd : 0})
vu51 lu51 0 dc {fine >= 51 ? vdd : 0} pwl(0 {fine >= 51 ? vdd : 0} {step_fine} {fine >= 51 ? vdd : 0} {step_fine+80p} {fine >= 50 ? vdd : 0})
vu52 lu52 0 dc {fine >= 52 ? vdd : 0} pwl(0 {fine >= 52 ? vdd : 0} {step_fine} {fine >= 52 ? vdd : 0} {step_fine+80p} {fine >= 51 ? vdd : 0})
vu53 lu53 0 dc {fine >= 53 ? vdd : 0} pwl(0 {fine >= 53 ? vdd : 0} {step_fine} {fine >= 53 ? vdd : 0} {step_fine+80p} {fine >= 52 ? vdd : 0})
vu54 lu54 0 dc {fine >= 54 ? vdd : 0} pwl(0 {fine >= 54 ? vdd : 0} {step_fine} {fine >= 54 ? vdd : 0} {step_fine+80p} {fine >= 53 ? vdd : 0})
vu55 lu55 0 dc {fine >= 55 ? vdd : 0} pwl(0 {fine >= 55 ? vdd : 0} {step_fine} {fine >= 55 ? vdd : 0} {step_fine+80p} {fine >= 54 ? vdd : 0})
vu56 lu56 0 dc {fine >= 56 ? vdd : 0} pwl(0 {fine >= 56 ? vdd : 0} {step_fine} {fine >= 56 ? vdd : 0} {step_fine+80p} {fine >= 55 ? vdd : 0})
vu57 lu57 0 dc {fine >= 57 ? vdd : 0} pwl(0 {fine >= 57 ? vdd : 0} {step_fine} {fine >= 57 ? vdd : 0} {step_fine+80p} {fine >= 56 ? vdd : 0})
vu58 lu58 0 dc {fine >= 58 ? vdd : 0} pwl(0 {fine >= 58 ? vdd : 0} {step_fine} {fine >= 58 ? vdd : 0} {step_fine+80p} {fine >= 57 ? vdd : 0})
vu59 lu59 0 dc {fine >= 59 ? vdd : 0} pwl(0 {fine >= 59 ? vdd : 0} {step_fine} {fine >= 59 ? vdd : 0} {step_fine+80p} {fine >= 58 ? vdd : 0})
vu60 lu60 0 dc {fine >= 60 ? vdd : 0} pwl(0 {fine >= 60 ? vdd : 0} {step_fine} {fine >= 60 ? vdd : 0} {step_fine+80p} {fine >= 59 ? vdd : 0})
vu61 lu61 0 dc {fine >= 61 ? vdd : 0} pwl(0 {fine >= 61 ? vdd : 0} {step_fine} {fine >= 61 ? vdd : 0} {step_fine+80p} {fine >= 60 ? vdd : 0})
vu62 lu62 0 dc {fine >= 62 ? vdd : 0} pwl(0 {fine >= 62 ? vdd : 0} {step_fine} {fine >= 62 ? vdd : 0} {step_fine+80p} {fine >= 61 ? vdd : 0})
vu63 lu63 0 dc {fine >= 63 ? vdd : 0} pwl(0 {fine >= 63 ? vdd : 0} {step_fine} {fine >= 63 ? vdd : 0} {step_fine+80p} {fine >= 62 ? vdd : 0})
ru1 lu1 unit1 1k
ru2 lu2 unit2 1k
ru3 lu3 unit3 1k
ru4 lu4 unit4 1k
ru5 lu5 unit5 1k
ru6 lu6 unit6 1k
ru7 lu7 unit7 1k
ru8 lu8 unit8 1k
ru9 lu9 unit9 1k
ru10 lu10 unit10 1k
ru11 lu11 unit11 1k
ru12 lu12 unit12 1k
ru13 lu13 unit13 1k
ru14 lu14 unit14 1k
ru15 lu15 unit15 1k
ru16 lu16 unit16 1k
ru17 lu17 unit17 1k
ru18 lu18 unit18 1k
ru19 lu19 unit19 1k
ru20 lu20 unit20 1k
ru21 lu21 unit21 1k
ru22 lu22 unit22 1k
ru23 lu23 unit23 1k
ru24 lu24 unit24 1k
ru25 lu25 unit25 1k
ru26 lu26 unit26 1k
ru27 lu27 unit27 1k
ru28 lu28 unit28 1k
ru29 lu29 unit29 1k
ru30 lu30 unit30 1k
ru31 lu31 unit31 1k
ru32 lu32 unit32 1k
ru33 lu33 unit33 1k
ru34 lu34 unit34 1k
ru35 lu35 unit35 1k
ru36 lu36 unit36 1k
ru37 lu37 unit37 1k
ru38 lu38 unit38 1k
ru39 lu39 unit39 1k
ru40 lu40 unit40 1k
ru41 lu41 unit41 1k
ru42 lu42 unit42 1k
ru43 lu43 unit43 1k
ru44 lu44 unit44 1k
ru45 lu45 unit45 1k
ru46 lu46 unit46 1k
ru47 lu47 unit47 1k
ru48 lu48 unit48 1k
ru49 lu49 unit49 1k
ru50 lu50 unit50 1k
ru51 lu51 unit51 1k
ru52 lu52 unit52 1k
ru53 lu53 unit53 1k
ru54 lu54 unit54 1k
ru55 lu55 unit55 1k
ru56 lu56 unit56 1k
ru57 lu57 unit57 1k
ru58 lu58 unit58 1k
ru59 lu59 unit59 1k
ru60 lu60 unit60 1k
ru61 lu61 unit61 1k
ru62 lu62 unit62 1k
ru63 lu63 unit63 1k

* BIAS
ven en_level 0 {vdd}
ren en_level en 1k
xbias en iref_bias vdd 0 mandl_bias
viref iref iref_bias 0

* CURRENT AS THE LINE SEES IT
* Copies of a cell's starving nfet on vbn and starving pfet on vbp, with their drains held at
* mid-supply through ammeters.
xcopyn drain_n vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.42 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcopyp drain_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.42 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vmeasn middle drain_n 0
vmeasp drain_p middle 0
vmiddle middle 0 {vdd/2}

* OPERATING POINT
* With the reference low the line and its readers sit at the rails, and the bias in its working
* state. From zero the solver fell back to gmin stepping on every run at ff, with the divider at
* mid-rail, so nodesets give those levels, and the divider's dynamic nodes low as in the line rig,
* by nets that the schematic and the extracted line share. The list nodesets holds them for the
* read-back after the first operating point.
.nodeset v(pad)=0 v(in)=0 v(xinbuf.mid)={vdd} v(clk_logic)=0
.nodeset v(xdiv4.state1)=0 v(xdiv4.state2)=0 v(xdiv4.state1_n)={vdd} v(xdiv4.latch1)={vdd} v(xdiv4.latch2)=0 v(xdiv4.precharge1)={vdd} v(xdiv4.precharge2)={vdd}
.nodeset v(xline.tap0)=0 v(xline.tap1)=0 v(xline.tap2)=0 v(xline.tap3)=0 v(xline.tap4)=0 v(xline.tap5)=0 v(xline.tap6)=0 v(xline.tap7)=0 v(xline.tap8)=0 v(xline.tail)=0
.nodeset v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0
.nodeset v(xread0.mid)={vdd} v(xread1.mid)={vdd} v(xread2.mid)={vdd} v(xread3.mid)={vdd} v(xread4.mid)={vdd} v(xread5.mid)={vdd} v(xread6.mid)={vdd} v(xread7.mid)={vdd} v(xread8.mid)={vdd}
.nodeset v(read0)=0 v(read1)=0 v(read2)=0 v(read3)=0 v(read4)=0 v(read5)=0 v(read6)=0 v(read7)=0 v(read8)=0
.nodeset v(xbias.sense)=0.66 v(xbias.gate)=1.3 v(xbias.vbp)=1.15 v(xbias.tap)=0.55

.control
set nodesets = ( pad in xinbuf.mid clk_logic
+ xdiv4.state1 xdiv4.state2 xdiv4.state1_n xdiv4.latch1 xdiv4.latch2 xdiv4.precharge1 xdiv4.precharge2
+ xline.tap0 xline.tap1 xline.tap2 xline.tap3 xline.tap4 xline.tap5 xline.tap6 xline.tap7 xline.tap8 xline.tail
+ p0 p1 p2 p3 p4 p5 p6 p7 p8
+ xread0.mid xread1.mid xread2.mid xread3.mid xread4.mid xread5.mid xread6.mid xread7.mid xread8.mid
+ read0 read1 read2 read3 read4 read5 read6 read7 read8
+ xbias.sense xbias.gate xbias.vbp xbias.tap )
set noaskquit
set numdgt=12
echo "incomplete run" > dac_currents.txt
echo "incomplete run" > dac_settle.txt
let trial_delay = vector(4)*0
let current_n = vector(64)*0
let current_p = vector(64)*0
let switch_figures = vector(3)*0

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
if iref_ua < 5
  echo "error: the bias has not started"
  quit 1
end
foreach node $nodesets
  let found = v($node)
end
let supply = v(vdd)
set supply = "$&supply"
let stop_level = 0.9*v(vdd)
set stop_level = "$&stop_level"
destroy all

* COARSE SEARCH
* The search of the logic, on single edges at fine 32: a coarse bit is kept where the line is
* still long. On a running clock the line is about 40 ps longer than from a single edge, which
* moves the lock by a few fine codes but not the coarse band.
let lock_coarse = fixed_coarse
if lock_coarse >= 0
  if lock_coarse > 15 or lock_coarse ne floor(lock_coarse)
    echo "error: coarse_at $&lock_coarse is not a coarse code"
    quit 1
  end
  echo "coarse code $&lock_coarse set, not searched"
  echo "lock $&lock_coarse" > dac_currents.txt
else
  let lock_coarse = 0
  let bit = 8
  let trial = 0
  while bit >= 1
    let code = 64*(lock_coarse + bit) + 32
    alterparam code = $&code
    reset
    stop when v(p8) > $stop_level
    tran 10p 12n
    delete all
    let half = v(vdd)[0]/2
    if vecmax(v(p8)) < half
      echo "error: no edge at p8 with coarse code $&code"
      quit 1
    end
    meas tran linedelay trig v(p0) val=$&half rise=1 targ v(p8) val=$&half rise=1
    let trial_delay[trial] = linedelay*1e12
    destroy all
    if trial_delay[trial] >= 2500
      let lock_coarse = lock_coarse + bit
    end
    let bit = bit/2
    let trial = trial + 1
  end
  echo "lock $&lock_coarse" > dac_currents.txt
  let trial = 0
  let bit = 8
  while bit >= 1
    let delay = trial_delay[trial]
    echo "trial $&bit $&delay" >> dac_currents.txt
    let bit = bit/2
    let trial = trial + 1
  end
end

* SETTLING
* One fine LSB up and then one coarse step up, both from fine 32, with the reference held low so
* that no edge runs down the line. The relative tolerance is tightened to resolve 1% of one LSB
* on vbn and vbp.
echo "steps 5e-9 25e-9 45e-9" >> dac_currents.txt
let code = 64*lock_coarse + 32
alterparam code = $&code
alterparam edge_at = 1
alterparam step_fine = 5n
alterparam step_coarse = 25n
reset
option reltol=1e-5
tran 10p 45n
set wr_singlescale
set wr_vecnames
wrdata dac_settle.txt v(vbn) v(vbp)
destroy all

* DAC SWEEP
* Units are turned on one at a time from fine 0, with an operating point at each code.
let code = 64*lock_coarse
alterparam code = $&code
alterparam edge_at = 200p
alterparam step_fine = 1
alterparam step_coarse = 1
reset
option reltol=1e-7
let unit = 0
while unit <= 63
  if unit > 0
    alter vu$&unit dc = $supply
  end
  op
  let current_n[unit] = i(vmeasn)
  let current_p[unit] = i(vmeasp)
  if unit eq 63
    let switch_figures[0] = v(xdac.nu63) - v(vbn)
    let switch_figures[1] = 1e6*@m.xdac.xmu63.msky130_fd_pr__pfet_01v8[id]
    let switch_figures[2] = 1e6*@m.xdac.xmsu63.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  destroy all
  let unit = unit + 1
end
let unit = 0
while unit <= 63
  let in = current_n[unit]
  let ip = current_p[unit]
  echo "code $&unit $&in $&ip" >> dac_currents.txt
  let unit = unit + 1
end

* SWITCH AT FINE 63
* The drop across unit 63's switch to vbn with every unit on, and the current of the unit and of
* that switch. They are printed only at a set coarse code, to keep them out of the searched
* runs' figures.
if fixed_coarse >= 0
  let drop = switch_figures[0]
  let unit_current = switch_figures[1]
  let switch_current = switch_figures[2]
  echo "switch_drop_v = $&drop"
  echo "unit_current_ua = $&unit_current"
  echo "switch_current_ua = $&switch_current"
end
.endc
