* feltap_core, typed out by ip/generate.py
.subckt feltap_core T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 D5 D4 D3 D2 D1 D0 TOUT VDD VSS

* code drivers, first inverter gives the complement line and the second the true line
* both sized for the 32 gates of level 1, about 0.3 pF, a few ns edge
xdrive0_bn DB0 D0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive0_bp DB0 D0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive0_tn DT0 DB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive0_tp DT0 DB0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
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
xdrive4_bn DB4 D4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive4_bp DB4 D4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive4_tn DT4 DB4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive4_tp DT4 DB4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive5_bn DB5 D5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive5_bp DB5 D5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive5_tn DT5 DB5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdrive5_tp DT5 DB5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u

* pass switches W=2.0u L=0.3u, LSB at the leaves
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
* level 4, D3
xs4_0 N3_0 DB3 N4_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_1 N3_1 DT3 N4_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_2 N3_2 DB3 N4_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_3 N3_3 DT3 N4_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_4 N3_4 DB3 N4_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_5 N3_5 DT3 N4_2 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_6 N3_6 DB3 N4_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs4_7 N3_7 DT3 N4_3 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* level 5, D4
xs5_0 N4_0 DB4 N5_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs5_1 N4_1 DT4 N5_0 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs5_2 N4_2 DB4 N5_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs5_3 N4_3 DT4 N5_1 VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* level 6, D5
xs6_0 N5_0 DB5 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs6_1 N5_1 DT5 TOUT VSS sg13_lv_nmos w=2.0u l=0.3u as=0.580p ad=0.580p ps=4.58u pd=4.58u
.ends feltap_core
