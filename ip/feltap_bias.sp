* feltap_bias, reference mirror, power-down control and output clamp
.subckt feltap_bias IBIAS PD PDB BN BP OUT VREFL VDD VSS

* antenna diode beside the PD pad, P+ in NWell as on the TRIM pins, since the kit's dantenna
* stops ngspice transients at PD's edges
xant_pd PD VDD dpantenna w=0.78u l=0.78u

* ENABLE opens the bias paths as soon as PD falls
xinv_n ENABLE PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_p ENABLE PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reference diode, 134 fingers of the trim unit so the unit ratio holds over corners
* the switch sits on the drain side, where BN stays low enough to keep it on at slow_cold
xref_sw BN ENABLE IBIAS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* drawn as two columns of 67 fingers, so it is two instances of half the width
xref_a BN BN VSS VSS sg13_lv_nmos w=26.8u l=14u ng=67 as=7.772p ad=7.772p ps=54.18u pd=54.18u
xref_b BN BN VSS VSS sg13_lv_nmos w=26.8u l=14u ng=67 as=7.772p ad=7.772p ps=54.18u pd=54.18u

* PMOS bias leg, 10 uA into the BP diode
* the long NMOS leaks more than a short one, so a short switch opens the leg in PD
* drawn as two columns of 67 fingers beside the reference, two instances as for xref
xleg_a LEG BN VSS VSS sg13_lv_nmos w=26.8u l=14u ng=67 as=7.772p ad=7.772p ps=54.18u pd=54.18u
xleg_b LEG BN VSS VSS sg13_lv_nmos w=26.8u l=14u ng=67 as=7.772p ad=7.772p ps=54.18u pd=54.18u
xleg_sw BP ENABLE LEG VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* BP diode, same fingers as the tail
xdiode BP BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* power-down pulls
xpd_bn BN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpd_bp BP ENABLE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* start-up hold
* After PD falls, HOLD keeps the clamp closed and the buffer's mirror shorted until WAIT
* has discharged, so that the first stage brings LA and the Miller capacitor to the output
* stage's bias before OUT is let go. Two trim-unit fingers on BN discharge the MIM and its
* wiring to the inverter threshold. The bias block's hold bench read 352 ns (fast_hot) to
* 400 ns (slow_cold) on the extracted layout.
* The hold scales with the MIM capacitance over the bias current.
* WAIT rests at VSS when active. A sense node resting at VDD instead made the operating
* point fail to converge at slow_cold, because gmin stepping flips HOLD on the way.
xwait_pre WAIT ENABLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwait_sink WAIT BN VSS VSS sg13_lv_nmos w=0.8u l=14u ng=2 as=0.232p ad=0.232p ps=2.76u pd=2.76u
xwait_cap WAIT VSS cap_cmim w=4.5u l=4.5u

* PDB is PD's complement delayed by the hold, HOLD its sharpened inverse
xpdb_n PDB WAIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_p PDB WAIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xhold_n HOLD PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_p HOLD PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* output clamp to VREFL in PD and during the hold, sinks the output stage leakage
xclamp OUT HOLD VREFL VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.ends feltap_bias
