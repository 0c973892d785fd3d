.subckt mandl_dutyflop p0 p1 p2 p3 p4 p5 p6 p7 p8 pd_data high vdd vss

* CLOCK
* P4 reaches the duty flop through two clkbufs, as P0 reaches the bank through xbufclk and
* xbufbank. The first stage takes the place of P4's dummy clkbuf, so P4 keeps one clkbuf reader.
xbufduty p4 duty_mid vdd vss mandl_clkbuf
xbufdutyclk duty_mid duty_clk vdd vss mandl_clkbuf

* DATA
* P8 arrives through the detector's data buffer, which drives pd_data, and the clkbuf that stood
* behind pd_data as its dummy, so pd_data keeps its load.
xbufdutydata pd_data duty_data vdd vss mandl_clkbuf

* FLOP
* high is P8 still high at the P4 edge, so the high time of P8 is over T/2.
xduty duty_data duty_clk high vdd vss mandl_samp

.ends mandl_dutyflop
