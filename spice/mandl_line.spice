.subckt mandl_line in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd vss

* DELAY CELLS
xd0 in tap0 vbn vbp vdd vss mandl_cell
xc1 tap0 tap1 vbn vbp vdd vss mandl_cell
xc2 tap1 tap2 vbn vbp vdd vss mandl_cell
xc3 tap2 tap3 vbn vbp vdd vss mandl_cell
xc4 tap3 tap4 vbn vbp vdd vss mandl_cell
xc5 tap4 tap5 vbn vbp vdd vss mandl_cell
xc6 tap5 tap6 vbn vbp vdd vss mandl_cell
xc7 tap6 tap7 vbn vbp vdd vss mandl_cell
xc8 tap7 tap8 vbn vbp vdd vss mandl_cell

* D9 only loads tap8 as a next cell would
xd9 tap8 tail vbn vbp vdd vss mandl_cell

* TAP BUFFERS
xb0 tap0 p0 vdd vss mandl_outbuf
xb1 tap1 p1 vdd vss mandl_outbuf
xb2 tap2 p2 vdd vss mandl_outbuf
xb3 tap3 p3 vdd vss mandl_outbuf
xb4 tap4 p4 vdd vss mandl_outbuf
xb5 tap5 p5 vdd vss mandl_outbuf
xb6 tap6 p6 vdd vss mandl_outbuf
xb7 tap7 p7 vdd vss mandl_outbuf
xb8 tap8 p8 vdd vss mandl_outbuf

.ends mandl_line
