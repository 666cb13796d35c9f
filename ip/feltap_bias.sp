* feltap_bias, reference mirrors, start-up kick and hold, power-down control and output clamp
.subckt feltap_bias IBIAS PD PDB BN BP LB OUT VREFL VDD VSS

* antenna diode beside the PD pad, P+ in NWell as on the TRIM pins, since the kit's dantenna
* stops ngspice transients at PD's edges
xant_pd PD VDD dpantenna w=0.78u l=0.78u

* ENABLE opens the bias paths as soon as PD falls, 0.2 um PMOS for its leakage in power-down
xinv_n ENABLE PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_p ENABLE PD VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* short reference mirror, IBIAS into REF and 1:1 into the BP diode
* Its own ratio sets only the common level of every current, so 1u channels will do, and
* REF and BP come up within tens of ns of PD's fall.
xref_sw REF ENABLE IBIAS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xref REF REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xleg LEG REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xleg_sw BP ENABLE LEG VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* BP diode, same fingers as the tail
xdiode BP BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* unit diode on BN, fed by a copy of the tail from BP
* The trim step follows Iunit / Itail, so both come from like 5u/1u PMOS fingers on BP and the
* short mirror above cancels. 148 fingers of the trim unit keep BN's time constant near 30 ns
* and set the step to 1.26 mV. With 134 the step came to 1.39 mV, because the leg's drain sits
* at BN, about 0.3 V lower than the tail's, and so carries a few percent more.
xunit_leg ULEG BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* opened in power-down, where the leg alone leaked 3 nA into BN at fast_hot
xunit_sw BN PD ULEG VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* drawn as two columns of 74 fingers, so it is two instances of half the width
xunit_a BN BN VSS VSS sg13_lv_nmos w=29.6u l=14u ng=74 as=8.584p ad=8.584p ps=59.84u pd=59.84u
xunit_b BN BN VSS VSS sg13_lv_nmos w=29.6u l=14u ng=74 as=8.584p ad=8.584p ps=59.84u pd=59.84u

* power-down pulls
xpd_ref REF PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpd_bn BN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpd_bp BP ENABLE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* BN kick
* A second tail copy charges BN beside the unit leg until 24 replica units on BN carry more
* than the 0.9u/1u pull-up on BP, about a quarter of their final current, which leaves BN a
* few UT short of its level. Both currents come from BP, so the end point holds over corners.
* DET's 19 fF of wiring makes the detector slow, so it runs at 0.5 uA, where eight units ran
* the kick on for 40 ns and BN overshot by 38 mV at fast_hot. DET rests at VSS when active.
xkick_src KICK BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
xkick_sw BN KB KICK VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdet_pre DET ENABLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdet_src DET BP VDD VDD sg13_lv_pmos w=0.9u l=1u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xdet_rep DET BN FOOT VSS sg13_lv_nmos w=9.6u l=14u ng=24 as=2.784p ad=2.784p ps=33.12u pd=33.12u
* KB is low, so the kick runs, while ENABLE and DET are both high
xkb_p1 KB ENABLE VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xkb_p2 KB DET VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xkb_n1 KB ENABLE KBN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xkb_n2 KBN DET VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* start-up hold
* After PD falls, HOLD keeps the clamp closed and the buffer's mirror shorted, so that the
* first stage brings LA and the Miller capacitor to the output stage's bias before OUT is let
* go. The hold ends once a replica of a load finger on LB carries a third of its share, but not
* before MIN has discharged, which covers BN's rise. WAIT's longer discharge ends it anyway.
* Every sense node rests at VSS when active. One resting at VDD made the operating point fail
* to converge at slow_cold, because gmin stepping flipped HOLD on the way.

* latest end, two trim-unit fingers on BN discharge the MIM and its wiring
xwait_pre WAIT ENABLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xwait_sink WAIT BN FOOT VSS sg13_lv_nmos w=0.8u l=14u ng=2 as=0.232p ad=0.232p ps=2.76u pd=2.76u
xwait_cap WAIT VSS cap_cmim w=4.5u l=4.5u

* earliest end, the same two fingers on a smaller MIM, which ends the hold at slow_cold
xmin_pre MIN ENABLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmin_sink MIN BN FOOT VSS sg13_lv_nmos w=0.8u l=14u ng=2 as=0.232p ad=0.232p ps=2.76u pd=2.76u
xmin_cap MIN VSS cap_cmim w=1.8u l=1.8u

* load replica, half a load finger against about a third of its share from BP
* (10 uA less 31 units) / 4 fingers is 1.93 uA a load finger, 0.96 uA for this one. The
* ratio is of unlike widths and falls at slow_cold, where a pull-up for 70 % never tripped in
* one mismatch sample of ten, and one for half left LOADED hovering at 0.3 V.
* LOADED latches low once PDB rises, so LB's moves when active can't bring the hold back.
xload_pre LOADED ENABLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xload_src LOADED BP VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xload_rep LOADED LB FOOT VSS sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_latch LOADED PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* The long sinks of DET, WAIT, MIN and LOADED would each hold VDD in power-down, and a long
* NMOS leaks more than a short one, so a short switch opens their sources. It carries at most
* about 1 uA when active, a drop of a few mV.
xfoot FOOT ENABLE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* PDB falls when WAIT and either MIN or LOADED are high, HOLD is its sharpened inverse
* The PMOS of the logic are 0.2 um long, which leaks a third of what 0.13 um does in power-down.
xpdb_p1 PDB WAIT VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_p2 PDB MIN EITHER VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_p3 EITHER LOADED VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_n1 PDB WAIT BOTH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_n2 BOTH MIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpdb_n3 BOTH LOADED VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_n HOLD PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_p HOLD PDB VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output clamp to VREFL in PD and during the hold, sinks the output stage leakage
* 8 um, because BP and the output stage's source now come up long before LA, and at code 0
* the source's current runs through the clamp: a 2 um clamp let OUT sit up to 27 mV above VREFL.
xclamp OUT HOLD VREFL VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.74p ps=12.87u pd=12.87u

.ends feltap_bias
