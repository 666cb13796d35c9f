* feltap_trim, binary sink array steering current between LA and LB
.subckt feltap_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD VSS

* antenna diodes beside the TRIM pads
* A TRIM pin's first gates (0.182 um2) allow only 36 um2 of metal at the kit's Ant.b ratio of 200.
* The diodes are the kit's P+ in NWell kind, on VDD. The kit's dantenna stops ngspice transients
* (timestep too small) as its junction nears zero bias, which every TRIM edge brings about.
* Its model pairs a 0.7 us transit time with a soft breakdown.
xant_trim4 TRIM4 VDD dpantenna w=0.78u l=0.78u
xant_trim3 TRIM3 VDD dpantenna w=0.78u l=0.78u
xant_trim2 TRIM2 VDD dpantenna w=0.78u l=0.78u
xant_trim1 TRIM1 VDD dpantenna w=0.78u l=0.78u
xant_trim0 TRIM0 VDD dpantenna w=0.78u l=0.78u

* local inverters for the LB side, minimum size as they are static
xinv0_n TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv0_p TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv1_n TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv1_p TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv2_n TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv2_p TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv3_n TB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv3_p TB3 TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv4_n TB4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv4_p TB4 TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* steering switches, bit high sends the group to LA
* a raised word therefore raises OUT, by about 1.26 mV a word at typical on the trim bench
xsteer0_a LA TRIM0 G0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer0_b LB TB0 G0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer1_a LA TRIM1 G1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer1_b LB TB1 G1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer2_a LA TRIM2 G2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer2_b LB TB2 G2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer3_a LA TRIM3 G3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer3_b LB TB3 G3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer4_a LA TRIM4 G4 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer4_b LB TB4 G4 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* sink units, about 74 nA each at typical
* 0.4u x 14u by Pelgrom area for a 2.2 % current sigma at typical, 2.6 % at slow_cold
* each unit is its own instance so every one draws its own mismatch
* group 0, 1 unit
xunit1 G0 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* group 1, 2 units
xunit2 G1 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit3 G1 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* group 2, 4 units
xunit4 G2 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit5 G2 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit6 G2 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit7 G2 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* group 3, 8 units
xunit8 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit9 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit10 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit11 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit12 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit13 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit14 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit15 G3 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* group 4, 16 units
xunit16 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit17 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit18 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit19 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit20 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit21 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit22 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit23 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit24 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit25 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit26 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit27 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit28 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit29 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit30 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xunit31 G4 BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* spare position of the 4 x 8 array, opposite the single unit, gate on the row's BN line
* The dummy rows above and below the array are tied wholly to VSS and need no instance.
xspare VSS BN VSS VSS sg13_lv_nmos w=0.4u l=14u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends feltap_trim
