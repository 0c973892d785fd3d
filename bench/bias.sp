mandl_bias start-up and enable testbench

.param t_ramp=1u t_edge=2u

* SUPPLIES
vsupply_a vdda 0 {vdd}
vsupply_b vddb 0 pwl(0 0 {t_ramp} {vdd})
vsupply_c vddc 0 {vdd}

* CURRENT METERS
vpin_a vdda pina 0
vpin_c vddc pinc 0
viref_a loada nda 0
viref_b loadb ndb 0
viref_c loadc ndc 0

* Every copy drives its own DAC at coarse 8 and fine 32 (units 32 to 1 on), with
* the code inputs tied to that copy's supply or to ground.

* COPY A, OPERATING POINT
* The operating point is the current this copy carries at a steady supply after
* the solver starts it from the nodeset below, which is the working state.
* start_ratio and en_start_ratio are the final currents of copies b and c over it.
renable_a vdda ena 200
xbias_a ena nda pina 0 mandl_bias
xdac_a vdda 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ loada vbna vbpa vdda 0 mandl_dac
.nodeset v(xbias_a.sense)=0.66 v(xbias_a.gate)=1.3 v(xbias_a.vbp)=1.15 v(xbias_a.tap)=0.55

* COPY B, SUPPLY RAMP FROM 0 V
* en is tied to the ramped supply, so it rises with it.
renable_b vddb enb 200
xbias_b enb ndb vddb 0 mandl_bias
xdac_b vddb 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb
+ vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb vddb
+ loadb vbnb vbpb vddb 0 mandl_dac

* COPY C, EN EDGE AT A STEADY SUPPLY
* en is held low for 2 us so every internal node has discharged.
ven enc_drive 0 pulse(0 {vdd} {t_edge} 100p 100p 1 2)
renable_c enc_drive enc 200
xbias_c enc ndc pinc 0 mandl_bias
xdac_c vddc 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc
+ vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc
+ loadc vbnc vbpc vddc 0 mandl_dac

* Gear, because trap leaves a step-to-step ringing after the en edge that
* reads as a slow settle.
.option method=gear

.control
* ngspice drops a nodeset on a missing net with no error, so the run reads them back.
set nodesets = ( xbias_a.sense xbias_a.gate xbias_a.vbp xbias_a.tap )
tran 0.5n 5u 0 1n
foreach node $nodesets
  let found = v($node)
end
let iref_a = i(viref_a)
let iref_b = i(viref_b)
let iref_c = i(viref_c)
let supply_a = i(vpin_a)
let supply_c = i(vpin_c)
let en_c = v(enc)
let vbn_c = v(vbnc)
let vbp_c = v(vbpc)
set wr_singlescale
set wr_vecnames
wrdata bias_waves.txt iref_a iref_b iref_c supply_a supply_c en_c vbn_c vbp_c

* COLD AND HOT
* Operating points of copy a at both ends of the temperature range, at the corner's process and
* supply. Copies b and c are off here, as their supply and en start at 0 V.
set cold_temp = -40
set hot_temp = 105
echo temp iref_a > bias_temperature.txt
option temp=$cold_temp
op
let iref_cold = i(viref_a)
echo $cold_temp $&iref_cold >> bias_temperature.txt
option temp=$hot_temp
op
let iref_hot = i(viref_a)
echo $hot_temp $&iref_hot >> bias_temperature.txt
.endc

.end
