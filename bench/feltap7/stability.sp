* feltap7 buffer loop gain, loop broken at INM, codes 0, 64 and 127 at trim words 0, 16 and 31
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* the macro's blocks as in the top level, with the follower loop opened at INM
xstring VREFH VREFL T127 T126 T125 T124 T123 T122 T121 T120 T119 T118 T117 T116 T115 T114 T113 T112 T111
+ T110 T109 T108 T107 T106 T105 T104 T103 T102 T101 T100 T99 T98 T97 T96 T95 T94 T93 T92 T91 T90 T89 T88
+ T87 T86 T85 T84 T83 T82 T81 T80 T79 T78 T77 T76 T75 T74 T73 T72 T71 T70 T69 T68 T67 T66 T65 T64 T63
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38
+ T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13
+ T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 0 feltap7_string
xcore VDD 0 D6 D5 D4 D3 D2 D1 D0 TOUT VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17
+ T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67
+ T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92
+ T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114
+ T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 feltap7_core
xamp TOUT INM OUT LA LB BP PD PDB VDD 0 feltap_amp
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD 0 feltap_trim
xbias IBIAS PD PDB BN BP LB OUT VREFL VDD 0 feltap_bias
cload out 0 {cload}

* DC closed through the choke, AC driven at INM
lbreak out inm 1g
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* code and trim pins, set per run
vd6 d6_drive 0 0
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
* Words 0, 16 and 31 and codes 0, 64 and 127 share a pattern, the top bit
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

  foreach code 0 64 127
    if $code ge 64
      alter vd6 dc = $&const.supply
    else
      alter vd6 dc = $&const.low
    end
    if $code eq 127
      let const.level = const.supply
    else
      let const.level = const.low
    end
    alter vd5 dc = $&const.level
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
