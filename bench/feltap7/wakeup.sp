* feltap7 wake-up at code 127 from a long sleep and from 2 us of power-down at trim words 0, 16 and 31, then at codes 0 and 64
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* code 127 until 19 us, code 0 until 23 us, then code 64
vd6 d6_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0 23u 0 23.0005u {vdd})
vd5 d5_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)
vd4 d4_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)
vd3 d3_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)
vd2 d2_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)
vd1 d1_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)
vd0 d0_drive 0 pwl(0 {vdd} 19u {vdd} 19.0005u 0)

* words 0, 16, 31 from 0, 6 and 12 us, back to 16 at 19 us
vtrim4 trim4_drive 0 pwl(0 0 6u 0 6.0005u {vdd})
vtrim3 trim3_drive 0 pwl(0 0 12u 0 12.0005u {vdd} 19u {vdd} 19.0005u 0)
vtrim2 trim2_drive 0 pwl(0 0 12u 0 12.0005u {vdd} 19u {vdd} 19.0005u 0)
vtrim1 trim1_drive 0 pwl(0 0 12u 0 12.0005u {vdd} 19u {vdd} 19.0005u 0)
vtrim0 trim0_drive 0 pwl(0 0 12u 0 12.0005u {vdd} 19u {vdd} 19.0005u 0)

* PD is high at time zero, so the transient starts from the power-down operating point
* with every floating node at its DC state, as after a long sleep, and is released at 0.5 us.
* Then each block is active 2 us, in power-down 2 us and released for 2 us.
* The code changes halfway through the last two power-down spells.
vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0 2u 0 2.0005u {vdd} 4u {vdd} 4.0005u 0
+ 8u 0 8.0005u {vdd} 10u {vdd} 10.0005u 0
+ 14u 0 14.0005u {vdd} 16u {vdd} 16.0005u 0
+ 18u 0 18.0005u {vdd} 20u {vdd} 20.0005u 0
+ 22u 0 22.0005u {vdd} 24u {vdd} 24.0005u 0)

* half the supply, for the hold's edge
vhalf half 0 {vdd / 2}

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
save v(out) v(vrefl) v(vrefh) v(xdut.xamp.tail) v(xdut.lb) v(xdut.bn) v(xdut.xbias.hold) v(half)
tran 1n 26u

* the long sleep holds its DC state until the release
meas tran tail_start find v(xdut.xamp.tail) at=0
meas tran tail_sleep find v(xdut.xamp.tail) at=0.498u
meas tran lb_start find v(xdut.lb) at=0
meas tran lb_sleep find v(xdut.lb) at=0.498u
let sleep_drift_mv = max(abs(tail_sleep - tail_start), abs(lb_sleep - lb_start)) * 1e3

* OUT must sit on VREFL before each release, since nothing forces it
meas tran out_sleep find v(out) at=0.498u
meas tran out_w0 find v(out) at=3.998u
meas tran out_w16 find v(out) at=9.998u
meas tran out_w31 find v(out) at=15.998u
meas tran out_c0 find v(out) at=19.998u
meas tran out_c64 find v(out) at=23.998u
meas tran low find v(vrefl) at=3.998u
meas tran high find v(vrefh) at=3.998u
let lsb = (high - low) / 128
let pd_out_error_lsb = max(max(abs(out_sleep - low), abs(out_w0 - low)), max(abs(out_w16 - low), abs(out_w31 - low)))
let pd_out_error_lsb = max(pd_out_error_lsb, max(abs(out_c0 - low), abs(out_c64 - low))) / lsb

* largest rise of OUT after each release above both its level at release and its final value
* At code 0 the clamp level VREFL lies above the final value at low trim words, which is no overshoot.
meas tran peak_sleep max v(out) from=0.5u to=1.998u
meas tran final_sleep find v(out) at=1.998u
meas tran peak_w0 max v(out) from=4u to=5.998u
meas tran final_w0 find v(out) at=5.998u
meas tran peak_w16 max v(out) from=10u to=11.998u
meas tran final_w16 find v(out) at=11.998u
meas tran peak_w31 max v(out) from=16u to=17.998u
meas tran final_w31 find v(out) at=17.998u
meas tran peak_c0 max v(out) from=20u to=21.998u
meas tran final_c0 find v(out) at=21.998u
meas tran peak_c64 max v(out) from=24u to=25.998u
meas tran final_c64 find v(out) at=25.998u
let overshoot_sleep_lsb = (peak_sleep - max(final_sleep, out_sleep)) / lsb
let overshoot_w0_lsb = (peak_w0 - max(final_w0, out_w0)) / lsb
let overshoot_w16_lsb = (peak_w16 - max(final_w16, out_w16)) / lsb
let overshoot_w31_lsb = (peak_w31 - max(final_w31, out_w31)) / lsb
let overshoot_c0_lsb = (peak_c0 - max(final_c0, out_c0)) / lsb
let overshoot_c64_lsb = (peak_c64 - max(final_c64, out_c64)) / lsb
let overshoot_lsb = max(max(overshoot_sleep_lsb, overshoot_w0_lsb), max(overshoot_w16_lsb, overshoot_w31_lsb))
let overshoot_lsb = max(overshoot_lsb, max(overshoot_c0_lsb, overshoot_c64_lsb))
print sleep_drift_mv pd_out_error_lsb overshoot_sleep_lsb overshoot_w0_lsb overshoot_w16_lsb overshoot_w31_lsb
print overshoot_c0_lsb overshoot_c64_lsb overshoot_lsb

* BN's rise, from release until BN stays within 1 % of its level at the window's end, and the hold
* A failed meas keeps the old value, so each starts from 1 s, which no window passes.
let bn_rise_ns = 0
let hold_ns = 0
foreach release 0.5 4 10 16 20 24
  let start = $release * 1e-6
  let stop = start + 1.498e-6
  let bn_settled = 1
  let hold_end = 1
  meas tran bn_final find v(xdut.bn) at=$&stop
  let bn_band = abs(v(xdut.bn) - bn_final) - 0.01 * bn_final
  meas tran bn_settled when bn_band=0 cross=last from=$&start to=$&stop
  meas tran hold_end when v(xdut.xbias.hold)=v(half) fall=1 from=$&start to=$&stop
  let bn_rise_ns = max(bn_rise_ns, (bn_settled - start) * 1e9)
  let hold_ns = max(hold_ns, (hold_end - start) * 1e9)
end
print bn_rise_ns hold_ns

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(out)
.endc
.end
