* feltap7 staircase, all 128 codes, trim word 16
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* codes step every 300 ns, edges 0.5 ns
* Code 0 is the operating point the transient starts from, so it needs no wait of its own.
vd0 d0_drive 0 pulse(0 {vdd} 0.3u 0.5n 0.5n 299.5n 600n)
vd1 d1_drive 0 pulse(0 {vdd} 0.6u 0.5n 0.5n 599.5n 1.2u)
vd2 d2_drive 0 pulse(0 {vdd} 1.2u 0.5n 0.5n 1.1995u 2.4u)
vd3 d3_drive 0 pulse(0 {vdd} 2.4u 0.5n 0.5n 2.3995u 4.8u)
vd4 d4_drive 0 pulse(0 {vdd} 4.8u 0.5n 0.5n 4.7995u 9.6u)
vd5 d5_drive 0 pulse(0 {vdd} 9.6u 0.5n 0.5n 9.5995u 19.2u)
vd6 d6_drive 0 pulse(0 {vdd} 19.2u 0.5n 0.5n 19.1995u 38.4u)

* word 16, active
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
* The levels are read at the end of each dwell, where the buffer has long settled, so the
* step is left to the error control with a 5 ns ceiling instead of the 1 ns print step.
save v(out)
tran 5n 38.4u
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(out)
.endc
.end
