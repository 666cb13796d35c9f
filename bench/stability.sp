* feltap buffer loop gain, loop broken at INM, codes 0, 32 and 63
.include ip/feltap.sp
.include bench/fixture.sp

* the macro's blocks as in the top level, with the follower loop opened at INM
xstring VREFH VREFL T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44
+ T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19
+ T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL 0 feltap_string
xcore T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL D5 D4 D3 D2 D1 D0 TOUT VDD 0 feltap_core
xamp TOUT INM OUT LA LB BP PD PDB VDD 0 feltap_amp
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD 0 feltap_trim
xbias IBIAS PD PDB BN BP OUT VREFL VDD 0 feltap_bias
cload out 0 {cload}

* DC closed through the choke, AC driven at INM
lbreak out inm 1g
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* code pins, set per run
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0

* word 16, active
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

.control
set wr_singlescale
set wr_vecnames
let supply = 0
op
let const.supply = v(vdd)

* code 0
ac dec 20 1k 1g
let gain_db = db(-v(out) / v(inm))
let phase_deg = 180 / pi * cph(-v(out) / v(inm))
wrdata loop_c0.txt gain_db phase_deg

* code 32
alter vd5 dc = $&const.supply
ac dec 20 1k 1g
let gain_db = db(-v(out) / v(inm))
let phase_deg = 180 / pi * cph(-v(out) / v(inm))
wrdata loop_c32.txt gain_db phase_deg

* code 63
alter vd4 dc = $&const.supply
alter vd3 dc = $&const.supply
alter vd2 dc = $&const.supply
alter vd1 dc = $&const.supply
alter vd0 dc = $&const.supply
ac dec 20 1k 1g
let gain_db = db(-v(out) / v(inm))
let phase_deg = 180 / pi * cph(-v(out) / v(inm))
wrdata loop_c63.txt gain_db phase_deg
.endc
.end
