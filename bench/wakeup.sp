* feltap wake-up, power-down entered from code 63 and released to it, trim words 0, 16 and 31
.include ip/feltap.sp
.include bench/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap
cload out 0 {cload}

* code 63 throughout
vd5 d5_drive 0 {vdd}
vd4 d4_drive 0 {vdd}
vd3 d3_drive 0 {vdd}
vd2 d2_drive 0 {vdd}
vd1 d1_drive 0 {vdd}
vd0 d0_drive 0 {vdd}

* words 0, 16, 31 from 0, 6 and 12 us
vtrim4 trim4_drive 0 pwl(0 0 6u 0 6.0005u {vdd})
vtrim3 trim3_drive 0 pwl(0 0 12u 0 12.0005u {vdd})
vtrim2 trim2_drive 0 pwl(0 0 12u 0 12.0005u {vdd})
vtrim1 trim1_drive 0 pwl(0 0 12u 0 12.0005u {vdd})
vtrim0 trim0_drive 0 pwl(0 0 12u 0 12.0005u {vdd})

* active 2 us, power-down 2 us, released for 2 us, in each block
vpd pd_drive 0 pwl(0 0 2u 0 2.0005u {vdd} 4u {vdd} 4.0005u 0
+ 8u 0 8.0005u {vdd} 10u {vdd} 10.0005u 0
+ 14u 0 14.0005u {vdd} 16u {vdd} 16.0005u 0)

.control
save v(out) v(vrefl) v(vrefh)
tran 1n 18u

* OUT must sit on VREFL before each release, since nothing forces it
meas tran out_w0 find v(out) at=3.998u
meas tran out_w16 find v(out) at=9.998u
meas tran out_w31 find v(out) at=15.998u
meas tran low find v(vrefl) at=3.998u
meas tran high find v(vrefh) at=3.998u
let lsb = (high - low) / 64
let pd_out_error_lsb = max(abs(out_w0 - low), max(abs(out_w16 - low), abs(out_w31 - low))) / lsb
print pd_out_error_lsb

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(out)
.endc
.end
