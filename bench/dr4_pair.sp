* feltap input pair headroom at code 0, trim words 16, 0 and 31
.include ip/feltap.sp
.include bench/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap
cload out 0 {cload}

* code 0, word 16 first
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
vpd pd_drive 0 0

.control
let supply = 0
op
let const.supply = v(vdd)
let vsd_pair_a_w16 = v(xdut.xamp.tail) - v(xdut.la)
let vsd_pair_b_w16 = v(xdut.xamp.tail) - v(xdut.lb)
let vlb_minus_vla_w16 = v(xdut.lb) - v(xdut.la)
print vsd_pair_a_w16 vsd_pair_b_w16 vlb_minus_vla_w16

* word 0
alter vtrim4 dc = 0
op
let vsd_pair_a_w0 = v(xdut.xamp.tail) - v(xdut.la)
let vsd_pair_b_w0 = v(xdut.xamp.tail) - v(xdut.lb)
let vlb_minus_vla_w0 = v(xdut.lb) - v(xdut.la)
print vsd_pair_a_w0 vsd_pair_b_w0 vlb_minus_vla_w0

* word 31
alter vtrim4 dc = $&const.supply
alter vtrim3 dc = $&const.supply
alter vtrim2 dc = $&const.supply
alter vtrim1 dc = $&const.supply
alter vtrim0 dc = $&const.supply
op
let vsd_pair_a_w31 = v(xdut.xamp.tail) - v(xdut.la)
let vsd_pair_b_w31 = v(xdut.xamp.tail) - v(xdut.lb)
let vlb_minus_vla_w31 = v(xdut.lb) - v(xdut.la)
print vsd_pair_a_w31 vsd_pair_b_w31 vlb_minus_vla_w31
.endc
.end
