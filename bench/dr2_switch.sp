* feltap pass switch on-resistance at the top tap, code 63
.include bench/fixture.sp

* top tap from the string's Thevenin equivalent at code 63, every other tap on VREFL
vtop top_drive 0 {vrefl + 63 * (vrefh - vrefl) / 64}
rtop top_drive t63 492
xcore t63 vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl
+ vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl
+ vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl
+ vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl vrefl
+ d5 d4 d3 d2 d1 d0 tout vdd 0 feltap_core

* 1 uA drawn through the path, small against the string current
itest tout 0 1u

vd5 d5_drive 0 {vdd}
vd4 d4_drive 0 {vdd}
vd3 d3_drive 0 {vdd}
vd2 d2_drive 0 {vdd}
vd1 d1_drive 0 {vdd}
vd0 d0_drive 0 {vdd}
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0
rtrim_load trim4 0 1meg
rpd_load pd 0 1meg
ribias_load ibias 0 100k

.control
op
let ron_level1_kohm = (v(t63) - v(xcore.n1_31)) / 1e-6 / 1e3
let ron_level2_kohm = (v(xcore.n1_31) - v(xcore.n2_15)) / 1e-6 / 1e3
let ron_level3_kohm = (v(xcore.n2_15) - v(xcore.n3_7)) / 1e-6 / 1e3
let ron_level4_kohm = (v(xcore.n3_7) - v(xcore.n4_3)) / 1e-6 / 1e3
let ron_level5_kohm = (v(xcore.n4_3) - v(xcore.n5_1)) / 1e-6 / 1e3
let ron_level6_kohm = (v(xcore.n5_1) - v(tout)) / 1e-6 / 1e3
let top_tap_v = v(t63)
let ron_max_kohm = max(ron_level1_kohm, max(ron_level2_kohm, max(ron_level3_kohm, max(ron_level4_kohm, max(ron_level5_kohm, ron_level6_kohm)))))
print top_tap_v ron_level1_kohm ron_level2_kohm ron_level3_kohm ron_level4_kohm ron_level5_kohm ron_level6_kohm ron_max_kohm
.endc
.end
