* feltap_bias start-up hold, PD released with BN and BP loaded by their next stages
.include ip/feltap_trim.sp

xdut ibias pd pdb bn bp out vrefl vdd 0 feltap_bias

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

* BN drives the trim's 31 units, word 16, with LA and LB held at 0.3 V
xtrim vdd 0 0 0 0 la lb bn vdd 0 feltap_trim
vla la 0 0.3
vlb lb 0 0.3

* BP drives the buffer's tail and second-stage source, drains near their levels when active
xtail tail bp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
xsource source bp vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=23.2p ad=23.2p ps=160.58u pd=160.58u
vtail tail 0 0.7
vsource source 0 0.3

* OUT on the slicer load, pulled towards the top tap through 100 kohm
vtap tap 0 {vrefl + 63 * (vrefh - vrefl) / 64}
rtap tap out 100k
cload out 0 {cload}

* PD high from time zero, released at 1 us with a 0.5 ns edge through 1 kohm
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
rpd pd_drive pd 1k

.control
set num_threads=1
save v(pd) v(half) v(xdut.hold) v(bn) v(out) i(vibias)
tran 1n 3u
meas tran pd_fall when v(pd)=v(half) fall=1
meas tran hold_fall when v(xdut.hold)=v(half) fall=1
meas tran ibias_end avg i(vibias) from=2.9u to=3u
meas tran bn_end find v(bn) at=3u
let hold_ns = (hold_fall - pd_fall) * 1e9
let bn_current_ua = ibias_end * 1e6
let bn_v = bn_end
print hold_ns bn_current_ua bn_v
.endc
.end
