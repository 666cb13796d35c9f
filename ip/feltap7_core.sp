* feltap7_core, typed out by ip/generate.py
* The supplies and T0 come first: ngspice 45 leaves a port unconnected when it stands past
* about the 98th place and the instance's node there has the name of a .param of the deck,
* as VDD and VREFL have in every bench.
.subckt feltap7_core VDD VSS D6 D5 D4 D3 D2 D1 D0 TOUT T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13
+ T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37
+ T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61
+ T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85
+ T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107
+ T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126
+ T127

* subtree code drivers, complement line first and true line from it
* D0's lines each carry 64 switch gates, about 0.6 pF, so its inverters are twice the others
xdrive0_bn DB0 D0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive0_bp DB0 D0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive0_tn DT0 DB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive0_tp DT0 DB0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive1_bn DB1 D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive1_bp DB1 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive1_tn DT1 DB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive1_tp DT1 DB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive2_bn DB2 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive2_bp DB2 D2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive2_tn DT2 DB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive2_tp DT2 DB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive3_bn DB3 D3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive3_bp DB3 D3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive3_tn DT3 DB3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive3_tp DT3 DB3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u

* decoder inputs, each line into four NAND gates over about 200 um of wire
* DT lags DB by one stage, and a segment left on DT alone (7 to 6, 7 to 0) is released
* that much late, so these inverters are twice the minimum, as D0's, to shorten the lag.
xdrive4_bn DB4 D4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive4_bp DB4 D4 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive4_tn DT4 DB4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive4_tp DT4 DB4 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive5_bn DB5 D5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive5_bp DB5 D5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive5_tn DT5 DB5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive5_tp DT5 DB5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive6_bn DB6 D6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive6_bp DB6 D6 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdrive6_tn DT6 DB6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive6_tp DT6 DB6 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u

* one-hot decoder of D6..D4, a NAND3 and an inverter a segment
* Break-before-make comes from the sizing: a deselected gate G falls through the
* NAND's single PMOS and a wide NMOS, while a selected one rises through three NMOS
* in series and a 3 um long PMOS. With a 0.5 um long one the new gate rose before the
* old one fell at 7 to 6 and 7 to 0, where the old segment waits for the late DT lines.
* segment 0, taps 0 to 15
xnand0_n6 SB0 DB6 NA0 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand0_n5 NA0 DB5 NB0 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand0_n4 NB0 DB4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand0_p6 SB0 DB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand0_p5 SB0 DB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand0_p4 SB0 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate0_n G0 SB0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate0_p G0 SB0 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 1, taps 16 to 31
xnand1_n6 SB1 DB6 NA1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand1_n5 NA1 DB5 NB1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand1_n4 NB1 DT4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand1_p6 SB1 DB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand1_p5 SB1 DB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand1_p4 SB1 DT4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate1_n G1 SB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate1_p G1 SB1 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 2, taps 32 to 47
xnand2_n6 SB2 DB6 NA2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand2_n5 NA2 DT5 NB2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand2_n4 NB2 DB4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand2_p6 SB2 DB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand2_p5 SB2 DT5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand2_p4 SB2 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate2_n G2 SB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate2_p G2 SB2 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 3, taps 48 to 63
xnand3_n6 SB3 DB6 NA3 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand3_n5 NA3 DT5 NB3 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand3_n4 NB3 DT4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand3_p6 SB3 DB6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand3_p5 SB3 DT5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand3_p4 SB3 DT4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate3_n G3 SB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate3_p G3 SB3 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 4, taps 64 to 79
xnand4_n6 SB4 DT6 NA4 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand4_n5 NA4 DB5 NB4 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand4_n4 NB4 DB4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand4_p6 SB4 DT6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand4_p5 SB4 DB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand4_p4 SB4 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate4_n G4 SB4 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate4_p G4 SB4 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 5, taps 80 to 95
xnand5_n6 SB5 DT6 NA5 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand5_n5 NA5 DB5 NB5 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand5_n4 NB5 DT4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand5_p6 SB5 DT6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand5_p5 SB5 DB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand5_p4 SB5 DT4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate5_n G5 SB5 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate5_p G5 SB5 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 6, taps 96 to 111
xnand6_n6 SB6 DT6 NA6 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand6_n5 NA6 DT5 NB6 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand6_n4 NB6 DB4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand6_p6 SB6 DT6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand6_p5 SB6 DT5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand6_p4 SB6 DB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate6_n G6 SB6 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate6_p G6 SB6 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* segment 7, taps 112 to 127
xnand7_n6 SB7 DT6 NA7 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand7_n5 NA7 DT5 NB7 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand7_n4 NB7 DT4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xnand7_p6 SB7 DT6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand7_p5 SB7 DT5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnand7_p4 SB7 DT4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xgate7_n G7 SB7 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgate7_p G7 SB7 VDD VDD sg13_lv_pmos w=0.5u l=3.0u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* pass switches W=2.0u L=0.3u, LSB at the leaves, as in feltap_core
* level 1, D0
xs1_0 T0 DB0 N1_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_1 T1 DT0 N1_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_2 T2 DB0 N1_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_3 T3 DT0 N1_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_4 T4 DB0 N1_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_5 T5 DT0 N1_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_6 T6 DB0 N1_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_7 T7 DT0 N1_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_8 T8 DB0 N1_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_9 T9 DT0 N1_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_10 T10 DB0 N1_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_11 T11 DT0 N1_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_12 T12 DB0 N1_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_13 T13 DT0 N1_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_14 T14 DB0 N1_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_15 T15 DT0 N1_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_16 T16 DB0 N1_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_17 T17 DT0 N1_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_18 T18 DB0 N1_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_19 T19 DT0 N1_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_20 T20 DB0 N1_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_21 T21 DT0 N1_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_22 T22 DB0 N1_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_23 T23 DT0 N1_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_24 T24 DB0 N1_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_25 T25 DT0 N1_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_26 T26 DB0 N1_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_27 T27 DT0 N1_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_28 T28 DB0 N1_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_29 T29 DT0 N1_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_30 T30 DB0 N1_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_31 T31 DT0 N1_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_32 T32 DB0 N1_16 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_33 T33 DT0 N1_16 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_34 T34 DB0 N1_17 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_35 T35 DT0 N1_17 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_36 T36 DB0 N1_18 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_37 T37 DT0 N1_18 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_38 T38 DB0 N1_19 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_39 T39 DT0 N1_19 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_40 T40 DB0 N1_20 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_41 T41 DT0 N1_20 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_42 T42 DB0 N1_21 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_43 T43 DT0 N1_21 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_44 T44 DB0 N1_22 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_45 T45 DT0 N1_22 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_46 T46 DB0 N1_23 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_47 T47 DT0 N1_23 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_48 T48 DB0 N1_24 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_49 T49 DT0 N1_24 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_50 T50 DB0 N1_25 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_51 T51 DT0 N1_25 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_52 T52 DB0 N1_26 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_53 T53 DT0 N1_26 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_54 T54 DB0 N1_27 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_55 T55 DT0 N1_27 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_56 T56 DB0 N1_28 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_57 T57 DT0 N1_28 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_58 T58 DB0 N1_29 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_59 T59 DT0 N1_29 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_60 T60 DB0 N1_30 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_61 T61 DT0 N1_30 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_62 T62 DB0 N1_31 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_63 T63 DT0 N1_31 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_64 T64 DB0 N1_32 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_65 T65 DT0 N1_32 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_66 T66 DB0 N1_33 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_67 T67 DT0 N1_33 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_68 T68 DB0 N1_34 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_69 T69 DT0 N1_34 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_70 T70 DB0 N1_35 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_71 T71 DT0 N1_35 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_72 T72 DB0 N1_36 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_73 T73 DT0 N1_36 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_74 T74 DB0 N1_37 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_75 T75 DT0 N1_37 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_76 T76 DB0 N1_38 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_77 T77 DT0 N1_38 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_78 T78 DB0 N1_39 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_79 T79 DT0 N1_39 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_80 T80 DB0 N1_40 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_81 T81 DT0 N1_40 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_82 T82 DB0 N1_41 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_83 T83 DT0 N1_41 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_84 T84 DB0 N1_42 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_85 T85 DT0 N1_42 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_86 T86 DB0 N1_43 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_87 T87 DT0 N1_43 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_88 T88 DB0 N1_44 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_89 T89 DT0 N1_44 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_90 T90 DB0 N1_45 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_91 T91 DT0 N1_45 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_92 T92 DB0 N1_46 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_93 T93 DT0 N1_46 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_94 T94 DB0 N1_47 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_95 T95 DT0 N1_47 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_96 T96 DB0 N1_48 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_97 T97 DT0 N1_48 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_98 T98 DB0 N1_49 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_99 T99 DT0 N1_49 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_100 T100 DB0 N1_50 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_101 T101 DT0 N1_50 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_102 T102 DB0 N1_51 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_103 T103 DT0 N1_51 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_104 T104 DB0 N1_52 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_105 T105 DT0 N1_52 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_106 T106 DB0 N1_53 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_107 T107 DT0 N1_53 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_108 T108 DB0 N1_54 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_109 T109 DT0 N1_54 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_110 T110 DB0 N1_55 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_111 T111 DT0 N1_55 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_112 T112 DB0 N1_56 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_113 T113 DT0 N1_56 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_114 T114 DB0 N1_57 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_115 T115 DT0 N1_57 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_116 T116 DB0 N1_58 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_117 T117 DT0 N1_58 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_118 T118 DB0 N1_59 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_119 T119 DT0 N1_59 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_120 T120 DB0 N1_60 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_121 T121 DT0 N1_60 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_122 T122 DB0 N1_61 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_123 T123 DT0 N1_61 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_124 T124 DB0 N1_62 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_125 T125 DT0 N1_62 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_126 T126 DB0 N1_63 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs1_127 T127 DT0 N1_63 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* level 2, D1
xs2_0 N1_0 DB1 N2_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_1 N1_1 DT1 N2_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_2 N1_2 DB1 N2_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_3 N1_3 DT1 N2_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_4 N1_4 DB1 N2_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_5 N1_5 DT1 N2_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_6 N1_6 DB1 N2_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_7 N1_7 DT1 N2_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_8 N1_8 DB1 N2_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_9 N1_9 DT1 N2_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_10 N1_10 DB1 N2_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_11 N1_11 DT1 N2_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_12 N1_12 DB1 N2_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_13 N1_13 DT1 N2_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_14 N1_14 DB1 N2_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_15 N1_15 DT1 N2_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_16 N1_16 DB1 N2_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_17 N1_17 DT1 N2_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_18 N1_18 DB1 N2_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_19 N1_19 DT1 N2_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_20 N1_20 DB1 N2_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_21 N1_21 DT1 N2_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_22 N1_22 DB1 N2_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_23 N1_23 DT1 N2_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_24 N1_24 DB1 N2_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_25 N1_25 DT1 N2_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_26 N1_26 DB1 N2_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_27 N1_27 DT1 N2_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_28 N1_28 DB1 N2_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_29 N1_29 DT1 N2_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_30 N1_30 DB1 N2_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_31 N1_31 DT1 N2_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_32 N1_32 DB1 N2_16 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_33 N1_33 DT1 N2_16 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_34 N1_34 DB1 N2_17 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_35 N1_35 DT1 N2_17 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_36 N1_36 DB1 N2_18 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_37 N1_37 DT1 N2_18 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_38 N1_38 DB1 N2_19 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_39 N1_39 DT1 N2_19 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_40 N1_40 DB1 N2_20 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_41 N1_41 DT1 N2_20 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_42 N1_42 DB1 N2_21 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_43 N1_43 DT1 N2_21 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_44 N1_44 DB1 N2_22 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_45 N1_45 DT1 N2_22 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_46 N1_46 DB1 N2_23 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_47 N1_47 DT1 N2_23 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_48 N1_48 DB1 N2_24 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_49 N1_49 DT1 N2_24 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_50 N1_50 DB1 N2_25 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_51 N1_51 DT1 N2_25 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_52 N1_52 DB1 N2_26 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_53 N1_53 DT1 N2_26 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_54 N1_54 DB1 N2_27 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_55 N1_55 DT1 N2_27 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_56 N1_56 DB1 N2_28 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_57 N1_57 DT1 N2_28 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_58 N1_58 DB1 N2_29 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_59 N1_59 DT1 N2_29 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_60 N1_60 DB1 N2_30 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_61 N1_61 DT1 N2_30 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_62 N1_62 DB1 N2_31 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs2_63 N1_63 DT1 N2_31 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* level 3, D2
xs3_0 N2_0 DB2 N3_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_1 N2_1 DT2 N3_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_2 N2_2 DB2 N3_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_3 N2_3 DT2 N3_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_4 N2_4 DB2 N3_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_5 N2_5 DT2 N3_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_6 N2_6 DB2 N3_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_7 N2_7 DT2 N3_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_8 N2_8 DB2 N3_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_9 N2_9 DT2 N3_4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_10 N2_10 DB2 N3_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_11 N2_11 DT2 N3_5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_12 N2_12 DB2 N3_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_13 N2_13 DT2 N3_6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_14 N2_14 DB2 N3_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_15 N2_15 DT2 N3_7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_16 N2_16 DB2 N3_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_17 N2_17 DT2 N3_8 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_18 N2_18 DB2 N3_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_19 N2_19 DT2 N3_9 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_20 N2_20 DB2 N3_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_21 N2_21 DT2 N3_10 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_22 N2_22 DB2 N3_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_23 N2_23 DT2 N3_11 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_24 N2_24 DB2 N3_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_25 N2_25 DT2 N3_12 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_26 N2_26 DB2 N3_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_27 N2_27 DT2 N3_13 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_28 N2_28 DB2 N3_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_29 N2_29 DT2 N3_14 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_30 N2_30 DB2 N3_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3_31 N2_31 DT2 N3_15 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* level 4, D3
xs4_0 N3_0 DB3 S0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_1 N3_1 DT3 S0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_2 N3_2 DB3 S1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_3 N3_3 DT3 S1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_4 N3_4 DB3 S2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_5 N3_5 DT3 S2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_6 N3_6 DB3 S3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_7 N3_7 DT3 S3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_8 N3_8 DB3 S4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_9 N3_9 DT3 S4 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_10 N3_10 DB3 S5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_11 N3_11 DT3 S5 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_12 N3_12 DB3 S6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_13 N3_13 DT3 S6 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_14 N3_14 DB3 S7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_15 N3_15 DT3 S7 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* segment switches, one on at a time
xseg0 S0 G0 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg1 S1 G1 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg2 S2 G2 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg3 S3 G3 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg4 S4 G4 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg5 S5 G5 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg6 S6 G6 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xseg7 S7 G7 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
.ends feltap7_core
