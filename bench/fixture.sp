* feltap bench fixture, included after the deck's own sources
* typed out by bench/sequences.py

* supply and references
vdd vdd 0 {vdd}
vrefh_source vrefh_drive 0 {vrefh}
rrefh vrefh_drive vrefh 10
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive vrefl 10

* IBIAS from a PMOS mirror on its own supply, so the VDD pin carries the macro alone
vbench bench 0 {vdd}
ireference mirror 0 {ibias}
xmirror_in mirror mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmirror_out ibias_drive mirror bench bench sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vibias ibias_drive ibias 0

* pin source resistance
rcode5 d5_drive d5 1k
rcode4 d4_drive d4 1k
rcode3 d3_drive d3 1k
rcode2 d2_drive d2 1k
rcode1 d1_drive d1 1k
rcode0 d0_drive d0 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
rpd pd_drive pd 1k
