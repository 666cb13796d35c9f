* feltap INL, operating point at each code, trim word 16
.include ip/feltap.sp
.include bench/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap
cload out 0 {cload}

* code pins, set from the loop below
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0

* word 16, active
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

* The kit's compiled MOS models carry no voltage limiting, so the first Newton pass of every
* operating point fails on the whole DAC and ngspice falls back to gmin stepping from zero.
* We skip that pass and step gmin by 3 instead of 10, with at most 20 iterations a step,
* which halves the time and gives the same levels to 1e-10 V.
.option noopiter gminfactor=3 itl2=20

.control
* loop state lives in the const plot, because every op opens a new plot
let code = vector(64)
let level = vector(64)
let k = 0
let bit = 0
let supply = 0
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let h4 = 0
let h5 = 0
op
let const.supply = v(vdd)

* one operating point a code, bits from the loop count
while const.k < 64
  let const.bit = const.k
  let const.h0 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  let const.h1 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  let const.h2 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  let const.h3 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  let const.h4 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  let const.h5 = (const.bit - 2 * floor(const.bit / 2)) * const.supply
  let const.bit = floor(const.bit / 2)
  alter vd0 dc = $&const.h0
  alter vd1 dc = $&const.h1
  alter vd2 dc = $&const.h2
  alter vd3 dc = $&const.h3
  alter vd4 dc = $&const.h4
  alter vd5 dc = $&const.h5
  op
  let const.level[const.k] = v(out)
  let const.k = const.k + 1
end

setplot new
let code = const.code
let out = const.level
setscale code
set wr_singlescale
set wr_vecnames
wrdata inl.txt out
.endc
.end
