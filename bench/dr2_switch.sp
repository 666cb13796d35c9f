* feltap pass switch on-resistance at the top tap, code 63
.include bench/fixture.sp

xstring VREFH VREFL T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44
+ T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19
+ T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL 0 feltap_string
xcore T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL D5 D4 D3 D2 D1 D0 TOUT VDD 0 feltap_core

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
print top_tap_v ron_level1_kohm ron_level2_kohm ron_level3_kohm ron_level4_kohm ron_level5_kohm ron_level6_kohm
.endc
.end
