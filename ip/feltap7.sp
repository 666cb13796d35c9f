* feltap7 top level, the 7-bit mode
.subckt feltap7 VDD VSS VREFH VREFL IBIAS D6 D5 D4 D3 D2 D1 D0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD OUT

* string, 128 units
xstring VREFH VREFL T127 T126 T125 T124 T123 T122 T121 T120 T119 T118 T117 T116 T115 T114 T113 T112
+ T111 T110 T109 T108 T107 T106 T105 T104 T103 T102 T101 T100 T99 T98 T97 T96 T95 T94 T93 T92 T91
+ T90 T89 T88 T87 T86 T85 T84 T83 T82 T81 T80 T79 T78 T77 T76 T75 T74 T73 T72 T71 T70 T69 T68 T67
+ T66 T65 T64 T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43
+ T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19
+ T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSS feltap7_string

* segmented switch tree
xcore VDD VSS D6 D5 D4 D3 D2 D1 D0 TOUT VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64
+ T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88
+ T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110
+ T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 feltap7_core

* buffer, trim and bias of feltap, unchanged
xamp TOUT OUT OUT LA LB BP PD PDB VDD VSS feltap_amp
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD VSS feltap_trim
xbias IBIAS PD PDB BN BP LB OUT VREFL VDD VSS feltap_bias

* antenna diodes on the code pins, as in feltap
xant_d6 D6 VDD dpantenna w=0.78u l=0.78u
xant_d5 D5 VDD dpantenna w=0.78u l=0.78u
xant_d4 D4 VDD dpantenna w=0.78u l=0.78u
xant_d3 D3 VDD dpantenna w=0.78u l=0.78u
xant_d2 D2 VDD dpantenna w=0.78u l=0.78u
xant_d1 D1 VDD dpantenna w=0.78u l=0.78u
xant_d0 D0 VDD dpantenna w=0.78u l=0.78u
.ends feltap7
