* feltap7 output noise at code 64, 1 kHz to 10 MHz
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* code 64, word 16
vd6 d6_drive 0 {vdd}
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU gives wrong .noise results in this ngspice
.option sparse

.control
* input source only names the gain reference, output noise is the figure
alter vrefh_source ac = 1
noise v(out) vrefh_source dec 20 1k 10meg
setplot noise2
let vn_rms_uv = onoise_total * 1e6
print vn_rms_uv
.endc
.end
