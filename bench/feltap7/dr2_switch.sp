* feltap7 pass switch on-resistance at the top tap, code 127

vdd vdd 0 {vdd}
* taps on a node of their own name, since ngspice 45 cuts off a far port whose node has a .param's name
vlow low 0 {vrefl}

* top tap from the 7-bit string's Thevenin equivalent at code 127, every other tap on VREFL
vtop top_drive 0 {vrefl + 127 * (vrefh - vrefl) / 128}
rtop top_drive t127 248
xcore vdd 0 d6 d5 d4 d3 d2 d1 d0 tout
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low t127 feltap7_core

* 1 uA drawn through the path, small against the string current
itest tout 0 1u

vd6 d6 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}

.control
set num_threads=1
op
let ron_level1_kohm = (v(t127) - v(xcore.n1_63)) / 1e-6 / 1e3
let ron_level2_kohm = (v(xcore.n1_63) - v(xcore.n2_31)) / 1e-6 / 1e3
let ron_level3_kohm = (v(xcore.n2_31) - v(xcore.n3_15)) / 1e-6 / 1e3
let ron_level4_kohm = (v(xcore.n3_15) - v(xcore.s7)) / 1e-6 / 1e3
let ron_segment_kohm = (v(xcore.s7) - v(tout)) / 1e-6 / 1e3
let top_tap_v = v(t127)
let ron_max_kohm = max(ron_level1_kohm, max(ron_level2_kohm, max(ron_level3_kohm, max(ron_level4_kohm, ron_segment_kohm))))
print top_tap_v ron_level1_kohm ron_level2_kohm ron_level3_kohm ron_level4_kohm ron_segment_kohm ron_max_kohm
.endc
.end
