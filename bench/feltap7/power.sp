* feltap7 supply currents, active window then power-down window, fixed code 64 and trim word 16
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* code 64, word 16
vd6 d6_drive 0 {vdd}
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0

* power-down from 4 us, leakage read from 8 us
vpd pd_drive 0 pwl(0 0 4u 0 4.0005u {vdd})

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
save v(vdd) i(vdd) i(vibias) i(vrefh_source)
tran 2n 12u
meas tran supply avg v(vdd) from=2u to=4u
meas tran active_vdd avg i(vdd) from=2u to=4u
meas tran active_ibias avg i(vibias) from=2u to=4u
meas tran pd_vdd avg i(vdd) from=8u to=12u
meas tran pd_ibias avg i(vibias) from=8u to=12u
meas tran active_vrefh avg i(vrefh_source) from=2u to=4u
meas tran pd_vrefh avg i(vrefh_source) from=8u to=12u

* the VDD and VREFH sources feed the macro, so their own currents are negative
let active_vdd_ua = -active_vdd * 1e6
let active_ibias_ua = active_ibias * 1e6
let active_uw = supply * (active_vdd_ua + active_ibias_ua)
let pd_current_ua = -pd_vdd * 1e6
let pd_ibias_ua = pd_ibias * 1e6

* string current, which stays on in power-down so that wake-up needs no string settling
let active_vrefh_ua = -active_vrefh * 1e6
let pd_vrefh_ua = -pd_vrefh * 1e6
print active_vdd_ua active_ibias_ua active_uw pd_current_ua pd_ibias_ua active_vrefh_ua pd_vrefh_ua
.endc
.end
