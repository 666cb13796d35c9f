* feltap7 INL, operating point at each code, trim word 16
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* code pins from the sweep
* The kit's compiled MOS models carry no voltage limiting, so an operating point solved from
* scratch, or from the previous code's solution after a step of the code pins, fails its
* Newton pass on the whole DAC and falls back to gmin stepping, about 0.75 s a code. The
* codes therefore come from one DC sweep of X (bench/code_sweep.sp).
.include bench/code_sweep.sp
bd6 d6_drive 0 v = v(vdd) * pin(v(x), 64)
bd5 d5_drive 0 v = v(vdd) * pin(v(x), 32)
bd4 d4_drive 0 v = v(vdd) * pin(v(x), 16)
bd3 d3_drive 0 v = v(vdd) * pin(v(x), 8)
bd2 d2_drive 0 v = v(vdd) * pin(v(x), 4)
bd1 d1_drive 0 v = v(vdd) * pin(v(x), 2)
bd0 d0_drive 0 v = v(vdd) * pin(v(x), 1)

* word 16, active
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

* Where a point still fails, ngspice steps gmin, here by 3 instead of 10 with at most 20
* iterations a step, which took half the time.
.option noopiter gminfactor=3 itl2=20

.control
* 5 points a code, which took a third less time than 10 with the same levels to 50 pV.
* The sweep ends half a step past code 127, so that rounding can't drop its last point.
dc vx 0 127.1 0.2
let level = vector(128)
let k = 0
while k < 128
  let level[k] = v(out)[5 * k]
  let k = k + 1
end

setplot new
let code = vector(128)
let out = dc1.level
setscale code
set wr_singlescale
set wr_vecnames
wrdata inl.txt out
.endc
.end
