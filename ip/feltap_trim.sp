* feltap_trim, binary sink array steering current between LA and LB
.subckt feltap_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LA LB BN VDD VSS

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

* estimated wire loads until layout
cwire_bn BN VSS 20f
cwire_g0 G0 VSS 7f
cwire_g1 G1 VSS 9f
cwire_g2 G2 VSS 13f
cwire_g3 G3 VSS 21f
cwire_g4 G4 VSS 37f
.ends feltap_trim
