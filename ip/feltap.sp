* feltap top level
.subckt feltap VDD VSS VREFH VREFL IBIAS D5 D4 D3 D2 D1 D0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD OUT

* string
xstring VREFH VREFL T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48
+ T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26
+ T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ VSS feltap_string

* switch tree
xcore T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48
+ T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26
+ T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VREFL
+ D5 D4 D3 D2 D1 D0 TOUT VDD VSS feltap_core

* buffer as a follower
xamp TOUT OUT OUT LA LB BP PD PDB VDD VSS feltap_amp
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD VSS feltap_trim
xbias IBIAS PD PDB BN BP LB OUT VREFL VDD VSS feltap_bias

* antenna diodes on the code pins, drawn beside each pin, since a code pin's first gates
* (0.234 um2) allow only 47 um2 of metal under the kit's antenna ratio
* P+ in the drivers' NWell, as on the TRIM and PD pins, because the kit's dantenna stops
* ngspice transients near zero bias
xant_d5 D5 VDD dpantenna w=0.78u l=0.78u
xant_d4 D4 VDD dpantenna w=0.78u l=0.78u
xant_d3 D3 VDD dpantenna w=0.78u l=0.78u
xant_d2 D2 VDD dpantenna w=0.78u l=0.78u
xant_d1 D1 VDD dpantenna w=0.78u l=0.78u
xant_d0 D0 VDD dpantenna w=0.78u l=0.78u
.ends feltap
