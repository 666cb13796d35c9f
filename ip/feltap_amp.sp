* feltap_amp, two-stage Miller buffer with a PMOS input pair
.subckt feltap_amp INP INM OUT LA LB BP PD PDB VDD VSS

* tail, 10 uA from BP, same fingers as the bias diode
xtail TAIL BP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* input pair in its own well, bulk on TAIL
* 5u fingers keep the VSG low for tail headroom at slow_cold, and the 1u length
* lifts it enough for the pair VSD at code 0 at fast_hot
xpair_p LA INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xpair_m LB INM TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
* dummy fingers at both ends of the pair's row
* They have every terminal on TAIL, since a VDD diffusion in the TAIL well would be
* forward biased, so LVS drops them as shorted devices.
xpair_dummy_left TAIL TAIL TAIL TAIL sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xpair_dummy_right TAIL TAIL TAIL TAIL sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* mirror load, LA is the first-stage output (INP side), LB the diode (INM side)
* long channel at IC below 1 for a low VGS at code 0, both drains also take the trim sinks
xload_a LA LB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xload_b LB LB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* dummy fingers at both ends, wholly on LA
* A dummy with its gate and source on VSS leaks enough from LA at fast_hot to move the
* zero-code error, so these carry no current, and LVS drops them as shorted devices.
xload_dummy_left LA LA LA VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xload_dummy_right LA LA LA VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* second stage at the load's length and current density, about 40 uA
xdrive OUT LA VSS VSS sg13_lv_nmos w=80u l=1u ng=20 as=23.2p ad=23.2p ps=160.58u pd=160.58u
xsource OUT BP VDD VDD sg13_lv_pmos w=80u l=1u ng=16 as=23.2p ad=23.2p ps=160.58u pd=160.58u

* Miller capacitor, about 1 pF, bottom plate (second name) on the driven OUT
* nulling resistor, about 3.2 kohm, puts the zero in the left half plane
xcomp ZERO OUT cap_cmim w=25.8u l=25.8u
xnull ZERO LA VSS rppd w=1u l=12u

* power-down, first-stage output held low so the output stage is off
xpd_la LA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* start-up hold, LA tied to LB until the bias block raises PDB
* With the mirror shorted the first stage charges LA and the Miller capacitor to the
* load's bias while OUT is still clamped, so OUT need not overshoot to lift LA.
xhold_n HOLD PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xhold_p HOLD PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* about 2 kohm at slow_cold, under a third of the load diode's 1/gm
xtie LA HOLD LB VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends feltap_amp
