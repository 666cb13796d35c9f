* feltap_bias start-up, BN's rise and the hold with the buffer and trim as its loads, and the clamp in power-down
.include ip/feltap_amp.sp
.include ip/feltap_trim.sp

xdut ibias pd pdb bn bp lb out vrefl vdd 0 feltap_bias

vdd vdd 0 {vdd}
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive vrefl 10
vhalf half 0 {vdd / 2}

* IBIAS from a PMOS mirror on its own supply, as in the macro's fixture
vbench bench 0 {vdd}
ireference mirror 0 {ibias}
xmirror_in mirror mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmirror_out ibias_drive mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vibias ibias_drive ibias 0

* buffer as a follower on the top tap, behind the string's resistance at code 63
vtap tap_drive 0 {vrefl + 63 * (vrefh - vrefl) / 64}
rtap tap_drive tap 492
xamp tap out out la lb bp pd pdb vdd 0 feltap_amp
cload out 0 {cload}

* trim word 16 on BN
xtrim vdd 0 0 0 0 la lb bn vdd 0 feltap_trim

* OUT also pulled towards the top tap through 100 kohm, so that an open clamp shows in power-down
rpull tap_drive out 100k

* PD high from time zero, released at 1 us with a 0.5 ns edge through 1 kohm
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
rpd pd_drive pd 1k

.option klu

.control
set num_threads=1
save v(pd) v(half) v(xdut.hold) v(bn) v(out) v(vrefl) v(tap_drive) i(vibias)
tran 1n 2.5u

* clamp just before release, in LSB of the 6-bit string
meas tran out_pd find v(out) at=0.998u
meas tran vrefl_pd find v(vrefl) at=0.998u
meas tran tap_pd find v(tap_drive) at=0.998u
let pd_out_error_lsb = abs(out_pd - vrefl_pd) / ((tap_pd - vrefl_pd) / 63)

* A failed meas keeps the old value, so these start from 1 s, which gives no pass.
let pd_fall = 1
let hold_fall = 1
let bn_settled = 1
meas tran pd_fall when v(pd)=v(half) fall=1
meas tran hold_fall when v(xdut.hold)=v(half) fall=1 from=1u
meas tran bn_end find v(bn) at=2.5u
let bn_band = abs(v(bn) - bn_end) - 0.01 * bn_end
meas tran bn_settled when bn_band=0 cross=last from=1u to=2.5u
meas tran ibias_end avg i(vibias) from=2.4u to=2.5u

let hold_ns = (hold_fall - pd_fall) * 1e9
let bn_rise_ns = (bn_settled - pd_fall) * 1e9
let hold_after_bn_ns = hold_ns - bn_rise_ns
let ibias_ua = ibias_end * 1e6
let bn_v = bn_end
print pd_out_error_lsb hold_ns bn_rise_ns hold_after_bn_ns ibias_ua bn_v
.endc
.end
