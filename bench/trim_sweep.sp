* feltap zero-code error against trim word, operating point at each word 0 to 31, code 0
.include ip/feltap.sp
.include bench/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap
cload out 0 {cload}

* code 0, active
vd5 d5_drive 0 0
vd4 d4_drive 0 0
vd3 d3_drive 0 0
vd2 d2_drive 0 0
vd1 d1_drive 0 0
vd0 d0_drive 0 0
vpd pd_drive 0 0

* trim pins, set from the loop below
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0

.control
* loop state lives in the const plot, because every op opens a new plot
let word = vector(32)
let level = vector(32)
let k = 0
let bit = 0
let supply = 0
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let h4 = 0
op
let const.supply = v(vdd)

* one operating point a word, bits from the loop count
while const.k < 32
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
  alter vtrim0 dc = $&const.h0
  alter vtrim1 dc = $&const.h1
  alter vtrim2 dc = $&const.h2
  alter vtrim3 dc = $&const.h3
  alter vtrim4 dc = $&const.h4
  op
  let const.level[const.k] = v(out)
  let const.k = const.k + 1
end

setplot new
let word = const.word
let out = const.level
setscale word
set wr_singlescale
set wr_vecnames
wrdata trim_sweep.txt out

* mean of the 31 steps, which is the span over 31
let zero_span_mv = (out[31] - out[0]) * 1e3
let zero_step_mv = mean(out[1,31] - out[0,30]) * 1e3
print zero_step_mv zero_span_mv
.endc
.end
