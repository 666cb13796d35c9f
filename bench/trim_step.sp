* feltap_trim word steps, I(LA) - I(LB) at every word 0 to 31 with mismatch
xdut trim4 trim3 trim2 trim1 trim0 la lb bn vdd 0 feltap_trim

vdd vdd 0 {vdd}

* LA and LB held at 0.3 V, near the load drains' level when active
vla la 0 0.3
vlb lb 0 0.3

* BN from a diode of 134 trim units on IBIAS, as in the bias block, about 74 nA a unit at typical
iref vdd bn {ibias}
xdiode bn bn 0 0 sg13_lv_nmos w=53.6u l=14u ng=134 as=15.544p ad=15.544p ps=107.78u pd=107.78u

* trim pins, set from the loop below
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
set num_threads=1

* loop state lives in the const plot, because every op opens a new plot
let difference = vector(32)
let total = vector(32)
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
  * the sinks draw current out of the LA and LB sources
  let const.difference[const.k] = i(vlb) - i(vla)
  let const.total[const.k] = -i(vla) - i(vlb)
  let const.k = const.k + 1
end

setplot const
let unit = mean(total) / 31
let step = (difference[1,31] - difference[0,30]) / unit
let mean_step = mean(step)
let deviation = abs(step - mean_step)
let unit_current_na = unit * 1e9
let carry_step_units = step[15]
let step_error_units = vecmax(deviation)
print unit_current_na carry_step_units step_error_units
.endc
.end
