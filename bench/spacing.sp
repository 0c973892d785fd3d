mandl phase spacing at the running-clock 400 MHz lock code of one mismatch sample
.include ../spice/mandl_line.spice

.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* A running 400 MHz clock at 50% duty, set again from the supply before each run
vref src 0 pulse(0 {vdd} 200p 60p 60p 1.19n 2.5n)

.include bench/line_rig.spice
.include bench/line_nodesets.spice

.control
set noaskquit
echo "incomplete run" > spacing_edges.txt

* LONG RUN
* The long run ends after the fifth P8 fall. It takes steps of up to 10 ps, because at 25 ps the
* spacings moved by up to 0.7 ps against a 5 ps run, and at 10 ps by 0.05 ps. Edges three to five
* give every spacing within 0.032 ps of edges three to six in the 30 samples of the CI run of
* commit 775f571, so the sixth cycle is not run.
set searchtable = spacing_edges.txt
let front = 0.8e-9
let last = 5
let longstop = 0
let longstep = 10e-12
let rises = vector(30)*0
let falls = vector(30)*0
.endc

.include bench/lock_search.spice

.control
* EDGE TABLE
* Edges three to five of every tap are taken from the pad's edges of the same count.
meas tran padfirst when v(pad)=$&half rise=$&settled
meas tran padlast when v(pad)=$&half rise=$&last
let padperiod = (padlast - padfirst)*1e12/(last - settled)
let cycle = settled
while cycle <= last
  meas tran padrise when v(pad)=$&half rise=$&cycle
  meas tran padfall when v(pad)=$&half fall=$&cycle
  let slot = 10*(cycle - settled)
  foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8
    meas tran taprise when v($node)=$&half rise=$&cycle
    meas tran tapfall when v($node)=$&half fall=$&cycle
    let rises[slot] = (taprise - padrise)*1e12
    let falls[slot] = (tapfall - padfall)*1e12
    let slot = slot + 1
  end
  let cycle = cycle + 1
end
echo "period $&padperiod" >> spacing_edges.txt
let tap = 0
while tap < 9
  let first = rises[tap]
  let second = rises[tap + 10]
  let third = rises[tap + 20]
  echo "rise $&tap $&first $&second $&third" >> spacing_edges.txt
  let first = falls[tap]
  let second = falls[tap + 10]
  let third = falls[tap + 20]
  echo "fall $&tap $&first $&second $&third" >> spacing_edges.txt
  let tap = tap + 1
end
echo "search runs: $&runs"
.endc
