* feltap_bias, reference mirror, power-down control and output clamp
.subckt feltap_bias IBIAS PD PDB BN BP OUT VREFL VDD VSS

* PDB for the whole macro
xinv_n PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_p PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reference diode, 134 fingers of the trim unit so the unit ratio holds over corners
* the switch sits on the drain side, where BN stays low enough to keep it on at slow_cold
xref_sw BN PDB IBIAS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xref BN BN VSS VSS sg13_lv_nmos w=53.6u l=14u ng=134 as=15.544p ad=15.544p ps=107.78u pd=107.78u

* PMOS bias leg, 10 uA into the BP diode
* the long NMOS leaks more than a short one, so a short switch opens the leg in PD
xleg LEG BN VSS VSS sg13_lv_nmos w=53.6u l=14u ng=134 as=15.544p ad=15.544p ps=107.78u pd=107.78u
xleg_sw BP PDB LEG VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* BP diode, same fingers as the tail
xdiode BP BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* power-down pulls
xpd_bn BN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpd_bp BP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output clamp to VREFL in PD, sinks the output stage leakage
xclamp OUT PD VREFL VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* estimated wire loads until layout
cwire_bn BN VSS 30f
cwire_bp BP VSS 30f
cwire_pdb PDB VSS 10f
.ends feltap_bias
