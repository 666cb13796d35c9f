* feltap buffer loop gain, loop broken at INM, codes 0, 32 and 63 at trim words 0, 16 and 31
* typed out by bench/sequences.py
.include ip/feltap.sp
.include bench/fixture.sp

* the macro's blocks as in the top level, with the follower loop opened at INM
xstring VREFH VREFL T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43
+ T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18
+ T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 feltap_string
xcore T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL D5 D4 D3 D2 D1 D0 TOUT VDD 0 feltap_core
xamp TOUT INM OUT LA LB BP PD PDB VDD 0 feltap_amp
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD 0 feltap_trim
xbias IBIAS PD PDB BN BP LB OUT VREFL VDD 0 feltap_bias
cload out 0 {cload}

* DC closed through the choke, AC driven at INM
lbreak out inm 1g
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* code and trim pins, set per run
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
set wr_singlescale
set wr_vecnames

* Before the first analysis the const plot is current, and a later let can
* only write const vectors made here.
let supply = 0
let low = 0
let level = 0
op
let const.supply = v(vdd)

* The trim moves both first-stage currents, so every word is a different loop.
* Words 0, 16 and 31 and codes 0, 32 and 63 share a pattern, the top bit
* alone for the middle value and every bit for the last.
foreach word 0 16 31
  if $word ge 16
    alter vtrim4 dc = $&const.supply
  else
    alter vtrim4 dc = $&const.low
  end
  if $word eq 31
    let const.level = const.supply
  else
    let const.level = const.low
  end
  alter vtrim3 dc = $&const.level
  alter vtrim2 dc = $&const.level
  alter vtrim1 dc = $&const.level
  alter vtrim0 dc = $&const.level

  foreach code 0 32 63
    if $code ge 32
      alter vd5 dc = $&const.supply
    else
      alter vd5 dc = $&const.low
    end
    if $code eq 63
      let const.level = const.supply
    else
      let const.level = const.low
    end
    alter vd4 dc = $&const.level
    alter vd3 dc = $&const.level
    alter vd2 dc = $&const.level
    alter vd1 dc = $&const.level
    alter vd0 dc = $&const.level

    ac dec 20 1k 1g
    let gain_db = db(-v(out) / v(inm))
    let phase_deg = 180 / pi * cph(-v(out) / v(inm))
    wrdata loop_w{$word}_c{$code}.txt gain_db phase_deg
  end
end
.endc
.end
