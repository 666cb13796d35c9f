# feltap datasheet

feltap converts a 6-bit code into a voltage between VREFL and VREFH for the slicer threshold of a burst-mode optical receiver. The code pins drive the switch tree directly, so a new code reaches OUT with no clock. In power-down the buffer and its bias are off, the IBIAS input draws no current, and OUT is clamped to VREFL, so the next burst starts from a known level.

Each figure says where it comes from. "Extracted" means a simulation of the drawn and extracted blocks (capacitance extracted by Magic): every bench of the signoff runs simulates the string, the core, the buffer, the trim and the bias that way, and the macro's own configuration simulates the extracted whole macro. "Model" means the Python model of `feltap/model.py`, fitted in the same run. The figures by corner are from the signoff runs made by `.ci/run` on a clean clone of 8a3d628. The all-transitions table is from a run of `make transitions` with every block extracted, and names its commit. The curves were drawn by `doc/plots.py` from the signoff runs of that CI run (the transitions map from `make transitions` at 7de28bc), and the layout pictures from its drawing. The trim sweep and the model's long records were made on the revision with only the core drawn (the other blocks as schematics with estimated wire loads) and were not run again. Each of those sections says so.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground (also the substrate and the rppd body) |
| VREFH, VREFL | in | string ends, 0.40 V and 0.10 V |
| IBIAS | in | 10 uA reference current sunk by the macro while active, none in power-down |
| D5 to D0 | in | code, straight binary, CMOS levels |
| TRIM4 to TRIM0 | in | offset trim word, 0 to 31, 16 is mid-scale |
| PD | in | power-down, active high |
| OUT | out | 0.100 to 0.395 V into 1 pF, pulled to VREFL in power-down |

## Pins

The macro is 191.52 x 238.14 um, which is 399 sites by 63 rows of the CoreSite (0.48 x 3.78 um) of the ORFS platform ihp-sg13g2. `lef/feltap.lef` gives every signal pin as a 0.3 um wide strip, 2 um long, that crosses the band outside the supply rings from the macro's edge. Each strip is centred on a routing track of its layer, counted from the macro's origin with the platform's pitches (0.42 um on Metal2 and Metal4, 0.48 um on Metal3), and a short jog just inside the band joins it to the wire from its block's pad. The GDS repeats every pin shape on the kit's pin datatype (Metal2 10/2, Metal3 30/2, Metal4 50/2, Metal5 67/2, TopMetal1 126/2) under its label.

VDD and VSS are the two Metal5 rings (VDD outside, 3 um wide each, 1 um apart). A TopMetal1 strap, 2.2 um wide, is centred over each ring and joined to it by two rows of TopVia1 along every side, so the straps stand 1.8 um apart against the 1.64 um of TM1.b. Each ring also has a 2 um wide tab to the left edge (VDD at y = 120.56 um on Metal5, VSS at y = 130.56 um on Metal4). Inside the band the LEF obstructs Metal1 to Metal5 everywhere, and TopMetal1 only over the buffer's Miller capacitor and the bias's two timer capacitors, each taken as its bounding box grown by 1.64 um, so the straps themselves are never obstructed. The antenna figures are the gate and diffusion area on each pin's net, taken from the drawing by the assembly script. Every D, TRIM and PD input has a P+ in NWell antenna diode (0.78 x 0.78 um) beside it.

| pin | layer | edge | gate area (um²) | diffusion area (um²) |
|---|---|---|---|---|
| D0 to D5 | Metal2 | bottom, x = 20.58, 26.46, 32.34, 38.64, 44.52, 50.40 um | 0.234 | 0.608 |
| VREFL | Metal3 | bottom, x = 14.88 um | | 2.800 |
| VREFH | Metal3 | top, x = 14.88 um | | |
| TRIM0 to TRIM4 | Metal4 | top, x = 60.48, 64.26, 75.60, 79.38, 90.30 um | 0.182 | 0.608 |
| IBIAS | Metal4 | top, x = 128.10 um | | 1.360 |
| PD | Metal4 | top, x = 150.36 um | 0.450 | 0.608 |
| OUT | Metal4 | right, y = 136.50 um | 40.0 | 31.92 |
| VDD | TopMetal1 strap over the Metal5 ring | ring, tab on the left on Metal5 | | |
| VSS | TopMetal1 strap over the Metal5 ring | ring, tab on the left on Metal4 | | |

### Placing the macro

We place the macro FIRM with its origin on a multiple of 3.36 um in x and of 3.78 um in y from the die's origin, where the platform's tracks start. Its pins then lie on their tracks and its edges on the rows. The width is a whole number of 3.36 um, so this also holds with the macro mirrored. The rows are cut around it with a halo of 6.72 um by 7.56 um (`cut_rows`), and the chip's grid supplies it from above. We source the platform's own `pdn.tcl`, then add a macro grid for the instance with `-grid_over_boundary` and `add_pdn_connect -layers {TopMetal1 TopMetal2}`, so the platform's TopMetal2 stripes run across the macro and drop TopVia2 onto both straps. A grid that gets stripes of its own instead stops at the macro's edge and is left as an island (design notes, Integration). OUT must reach the slicer with no buffer on it, so its net gets `set_dont_touch` and is kept out of `buffer_ports`.

`make integrate` does exactly this with the platform's files where they are installed. Its top (`flow/feltap_top.v`) drives D0 to D5, TRIM0 to TRIM4 and PD through one sg13g2_buf_1 each and takes VREFH, VREFL, IBIAS and OUT straight to ports. The script routes on Metal2 to Metal5 on one thread and fails on any figure other than the one expected, on a missing file and on any tool error. In the run of `make integrate` in the CI run at 8a3d628 the detailed router left 0 violations and every net was routed. check_antennas found 0 violations on each of the macro's 16 signal nets and 0 in the whole top, after repair_antennas had put one diode on the long wire from the D4 port to its buffer. All 16 pins were on a track of their layer, OUT joined the macro to its port with nothing in between, and check_power_grid found VDD and VSS each connected in one piece, macro included. The run took 1.9 s inside OpenROAD.

`ip/feltap.v` is the Verilog port view of the macro, a black box with the same pin names.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| VREFL, VREFH | 0.10 V, 0.40 V |
| IBIAS | 10 uA sunk while active, none in power-down |
| load on OUT | 1 pF |
| LSB | 4.6875 mV |
| output range | VREFL to VREFL + 63 LSB (0.100 to 0.395 V) |

## Figures by corner

Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Mismatch rows give the range over 10 samples, and the trim rows the range over -40, 27 and 85 C as well.

All figures in this table are extracted except the model rows.

| figure | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| staircase error, trim word 16 (LSB) | 0.249 | 0.217 | 0.283 | 2 |
| INL, end-point fit (LSB) | 0.067 | 0.066 | 0.084 | 0.5 |
| zero-code error before trim (mV) | -0.38 to 2.34 | -0.37 to 2.38 | -0.40 to 2.33 | ±20 |
| zero-code error after trim (mV) | -0.40 to 0.77 | -0.77 to 0.74 | -0.45 to 0.73 | ±4 |
| full-scale error after trim (LSB) | -0.31 to 0.00 | -0.38 to 0.03 | -0.34 to -0.02 | ±0.5 |
| worst settling to 0.5 LSB (ns) | 61.0 | 69.0 | 62.4 | 300 |
| worst settling, extracted whole macro (ns) | 62.4 | 69.8 | 63.9 | 300 |
| wake-up to 0.5 LSB, worst of six releases (ns) | 186.3 | 216.2 | 168.5 | 1000, and 250 (own row) |
| BN within 1 % of its final value after PD's fall (ns) | 144.8 | 153.1 | 150.0 | |
| start-up hold, PD's fall to HOLD's fall (ns) | 132.3 | 157.1 | 120.2 | |
| overshoot of OUT on release to code 63 (LSB) | 0.04 | 0.03 | 0.99 | |
| overshoot of OUT on release to code 0 (LSB) | 3.23 | 3.36 | 2.99 | 2 (stretch aim) |
| phase margin, worst of codes 0, 32, 63 at words 0, 16, 31 (deg) | 71.7 | 76.4 | 66.0 | 55 |
| OUT - VREFL just before PD release (LSB) | 0.0004 | 0.0001 | 0.010 | 0.5 |
| active power (uW) | 110.0 | | 131.9 | 150 at typical |
| power-down current (uA) | 0.007 | | 0.132 | 1 at fast_hot |
| VREFH current, active and power-down (uA) | 9.36 | 8.56 to 8.58 | 10.24 | |
| output noise, 1 kHz to 10 MHz (uV rms) | 89.8 | | | 300 |
| model INL less transistor INL, largest over codes (LSB), model | 0.0055 | 0.0034 | 0.0148 | 0.2 |
| output noise, 1 kHz to 10 MHz (uV rms), model | 87.0 to 88.8 | 74.9 to 76.6 | 97.7 to 99.6 | |
| the same from .noise in the model bench (uV rms) | 88.1 to 90.5 | 76.0 to 78.2 | 98.9 to 101.4 | |
| worst settling of the settle bench's transitions at word 16 (ns), model | 53.2 to 58.8 | 61.3 to 70.2 | 47.1 to 50.2 | |

The VREFH current at slow_cold is from the string's own configuration (10 samples), which the power bench does not run at that corner. The wake-up row takes the worst of all six releases of the wakeup bench, and the 250 ns row (`wakeup_fast`) is our own, beside the specification's 1 us. BN's rise and the hold are printed by the wakeup bench; the bias block's own bench, with the trim, the buffer and the follower's load as schematics, reads BN's rise at 140.1, 148.9 and 140.6 ns and the hold at 128.6, 151.3 and 117.7 ns (typical, slow_cold, fast_hot), against its own 170 ns rows.

Active power counts VDD x (I(VDD) + I(IBIAS)), because a system draws the reference from the same rail. At fast_hot the VDD pin carries 0.132 uA in power-down. `make dr6` printed that current device by device at 8a3d628, with every block extracted, and its branches add up to the pin within 0.01 nA: 97.7 nA in the code drivers and the pass-switch gates they hold high, 15.7 nA in the buffer, 5.6 nA in the trim and 13.4 nA in the bias. In the bias, 4.2 nA leaks through the 1u/0.13u PMOS that pulls BP to VDD, 2.1 nA through the PMOS of the HOLD inverter, 1.8 nA through the four fingers of the unit leg and 1.4 nA through the four of the kick source, both held off by BP at VDD, 1.1 nA through the KB gate's PMOS, 0.9 and 0.5 nA through the precharge PMOS of LOADED and DET, 0.5 nA each through the ENABLE inverter and the AOI gate's PMOS on PDB, and 0.6 nA in the rest.

## Reference currents

IBIAS is sunk only while the macro is active. The string stays connected to VREFH and VREFL in power-down, so that wake-up needs no string settling, and a system designer must budget its current in both states: 9.36 uA at typical and 10.24 uA at fast_hot (power bench, the same within 1 nA in both windows), and 8.56 to 8.58 uA at slow_cold (the string's own bench, 10 samples, in the same CI run).

feltap7's 128-unit string has the same 32 kohm and draws the same: 9.38 uA at typical and 10.22 uA at fast_hot in its power bench, and 8.56 to 8.58 uA at slow_cold over the 10 samples of its own bench (signoff run of `signoff/feltap7.toml` at 21ed625 and of `signoff/feltap7_string.toml`).

## Settling

The worst transitions are the full-scale steps and those next to them, where the buffer slews for most of the 0.3 V. `make transitions` runs every one of the 4032 ordered code transitions at slow_cold, word 16, at 250 ns a code, with every block extracted. Its last run, at 7de28bc (the same circuit as 8a3d628), took 142 CPU minutes, and its ten slowest were:

| from | to | settling (ns) |
|---|---|---|
| 63 | 0 | 57.9 |
| 63 | 1 | 56.8 |
| 62 | 0 | 56.6 |
| 0 | 63 | 56.5 |
| 63 | 2 | 56.1 |
| 1 | 63 | 55.8 |
| 0 | 62 | 55.5 |
| 62 | 1 | 55.5 |
| 61 | 0 | 55.5 |
| 2 | 63 | 55.2 |

The settle bench of the signoff run holds the first five of these, together with 31 to 32, 32 to 31, 0 to 31, 31 to 0, 0 to 32 and 63 to 32 (where every tree node holds the charge of the far end of its subtree), at trim words 0, 16 and 31. At those words the slowest reads 61.0, 69.0 and 62.4 ns at typical, slow_cold and fast_hot, all at word 0 (63 to 0 at slow_cold, 62.4 to 69.8 ns on the extracted whole macro). Word 0 is the slowest, because the trim sinks then draw the most from the tail that slews the Miller capacitor.

![Settling of the full-scale steps at word 16](settling.png)

The map shows every transition of that run of `make transitions`. The full-scale corners are the slowest, and the small steps across a carry of a high bit take 25 to 36 ns, because every node of the tree changes tap there and the string has to recharge them.

![Settling of every ordered transition at slow_cold, word 16](transitions.png)

## Staircase

![All 64 codes at 300 ns a code](staircase.png)

## Power-down and wake-up

OUT falls to VREFL within a few ns of PD going high, because the clamp is a low-resistance NMOS switch to VREFL. In power-down the bias's mirrors, the unit leg and the timers are switched off, BN and BP are pulled to their rails, and IBIAS carries no current.

On release the bias brings BN and BP up and then lets OUT go:

- BP comes up on its own: a 4u/1u ratio mirror from IBIAS feeds a 20u/1u diode, so BP carries only the tail-sized fingers of the buffer and the bias.
- BN carries the 148-finger unit diode, the 31 trim units, the timers' four sinks and 24 replica fingers, 208 fingers of the 0.4u/14u unit with 1,165 um² of gate and 583 fF of extracted wiring in the macro. A PMOS leg of BP with the tail's own 20u/1u fingers feeds the diode, so every trim unit keeps its current in a fixed ratio to the tail's. A second tail copy kicks BN until the 24 replica fingers on BN carry more than a 0.9u/1u pull-up from BP, about a quarter of their final current. BN is within 1 % of its final value 144.8, 153.1 and 150.0 ns after PD's fall at typical, slow_cold and fast_hot.
- A start-up hold keeps OUT clamped and the buffer's mirror tied, so that the first stage brings the second stage's gate to bias before OUT is let go. It ends once a replica of a load finger on LB carries a third of its share, but not before a short timer (MIN) has run down, and a longer timer (WAIT) ends it anyway. It lasts 132.3, 157.1 and 120.2 ns.

Released to code 63, OUT settles to 0.5 LSB 186.3, 216.2 and 168.5 ns after PD's fall at typical, slow_cold and fast_hot (wakeup bench, worst of its six releases). Outside CI, the wakeup bench with 10 mismatch samples (`signoff sim signoff/feltap.toml wakeup --corner slow_cold,fast_hot --samples 10` at 7de28bc) gave 199.2 to 223.5 ns at slow_cold and 160.6 to 171.3 ns at fast_hot, with BN's rise at 144.7 to 158.1 ns and the hold at 114.8 to 163.1 ns over both corners. The release to code 63 overshoots by at most 0.04, 0.03 and 0.99 LSB (fast_hot at word 31), the same after a long sleep as after 2 us of power-down. On the release edge itself OUT moved by up to -11 and +25 mV for a few ns at fast_hot with the earlier bias. That edge was not measured again on this one.

Released to code 0, OUT rises 3.23, 3.36 and 2.99 LSB above its final value at typical, slow_cold and fast_hot, and up to 3.78 LSB at slow_cold over the 10 samples of the run above. The second stage's source turns on before the first stage has brought up the output stage's gate and pushes its current through the clamp. At the end of the hold the gate must still step up to hold the output stage at 0.1 V of drain, which OUT sees through the Miller capacitor. A wider clamp and a slower fall of HOLD did not bring it under 2 LSB (design notes). It stays listed in `signoff/pending` against the 2 LSB aim of the stretch row `wakeup_overshoot`. Released to code 32 it is at most 1.24 LSB (fast_hot).

![Power-down from code 63 and release at trim word 0](wakeup.png)

## Trim

Raising the trim word by one raises OUT by 1.26 mV at typical, so the 32 words span about -20 to +20 mV. The trim bench reads that step as code 0 at word 17 less word 16 on every part of the signoff run. At 27 C and 1.2 V it is 1.19 to 1.28 mV at typical, 1.18 to 1.27 mV at slow_cold and 1.20 to 1.29 mV at fast_hot (CI run at 8a3d628), so the process corners agree within 0.02 mV, because the unit current keeps its ratio to the tail's. It grows with temperature, because the unit current over the pair's gm does (0.98 to 1.07 mV at -40 C and 1.38 to 1.46 mV at 85 C at typical). The production test reads codes 0 and 63 at 27 C and 1.2 V with the trim pins at word 16 and writes a tester file:

```
# feltap tester readings
part = S0001
temp_c = 27.0
vdd_v = 1.200
trim_word = 16
codes = 64
vrefl_v = 0.100
vrefh_v = 0.400
code_0_v = 0.10213
code_63_v = 0.39711
```

`python3 -m feltap.trim FILE` prints the word, 16 less the zero-code error in steps of 1.26 mV, rounded half away from zero and held to 0 to 31. It refuses a file taken at any other word or at other conditions, and a file with a missing, repeated, unknown or garbled entry. It also refuses an empty, truncated or unreadable file, and a file whose references or whose code 0 and full-scale readings are exchanged. Every refusal names the file and the fault.

The test flow knows which macro it trims and says so with `--codes` (64 for feltap, the default, and 128 for feltap7). A feltap7 file carries `codes = 128` and its full-scale reading as `code_127_v`. The procedure refuses a file whose code count differs from the one given, whose full-scale key is not the one of its count, or whose span does not fit. The count must be named because the two spans (295.3 and 297.7 mV) are only 0.8 % apart, well inside the 5 % span check, so a mislabelled file would otherwise be trimmed as the wrong part.

| key | meaning |
|---|---|
| part | part name, any text |
| temp_c, vdd_v | test conditions, 27 ± 1 C and 1.2 V ± 6 mV |
| trim_word | word on the trim pins during the readings, must be 16 |
| codes | code count of the part, 64 (feltap) or 128 (feltap7), must match `--codes` |
| vrefl_v, vrefh_v | reference voltages applied, each within 1 % of 0.10 and 0.40 V |
| code_0_v | OUT at code 0, within 40 mV of VREFL |
| code_63_v or code_127_v | OUT at the full-scale code of the part, the span from code 0 within 5 % of 63 or 127 LSB |

The file must end with a newline, and lines starting with `#` are comments. The trim bench of the signoff run writes such a file for every sample from the transistors, trims it with `feltap/trim.py` and reads the part again at the corner's supply and temperature.

At 27 C and 1.2 V, where the word is set, one word moves the zero-code output by 1.18 to 1.29 mV on every process corner (trim bench, CI run at 8a3d628), so a zero-code error of ±17 mV can be trimmed on every part. The step is smaller in the cold, 0.94 to 1.03 mV at slow_cold (model bench, same run).

The plot is from the `trim_sweep` bench (`make plots`, no mismatch, code 0 at every word 0 to 31).

![Zero-code error against trim word, on the revision with only the core drawn (b7dc2e3), not run again since](trim_sweep.png)

## Model

`feltap/model.py` holds the DAC's errors and noise in a few equations, so that records too long for transistors can be run on it. The string has 64 units R_k = R_u (1 + g x_k + e_k), with a linear gradient g along the string and a unit error e_k. The buffer adds its offset, the trim step per word and an input-range error r(VIN), a cubic in VIN for the finite gain and common-mode error, so OUT = VIN + offset + (word - 16) step + r(VIN) - r(VREFL). For settling, the string and the whole tree are one RC network (126 nodes) with each level's on-resistance at the tap it carries, the extracted wiring capacitance and the switches' own capacitance. Each code change starts from the voltages the previous code left on every node, and each level's two gate lines move at their own delay and hand over their switches' charge during their edge. TOUT then drives the buffer, one pole with slew limits. Noise is 4kT of the tap's source resistance and the path's switches, plus the buffer's input noise, through the buffer's closed-loop gain.

The model bench (`bench/model.py`) fits the model in one ngspice session per mismatch sample. It reads the whole circuit's taps and OUT at every code, so the model's string is the same draw as the circuit it is compared with. Block simulations in the same session give the rest: a DC sweep, AC, .noise and a step of the buffer alone, and the core alone on an ideal tap ladder for the on-resistance, the switch capacitance and charge, and the gate lines' delays and edges. The model's INL then differs from the transistors' by at most 0.0148 LSB over the 30 samples of the signoff run.

| parameter (model bench, 10 samples) | typical | slow_cold | fast_hot |
|---|---|---|---|
| unit error sigma (%) | 0.50 to 0.67 | 0.50 to 0.66 | 0.52 to 0.67 |
| gradient g (%) | -0.40 to 0.53 | -0.36 to 0.57 | -0.87 to 0.06 |
| trim step, word 17 less word 16 at code 0 (mV) | 1.19 to 1.28 | 0.94 to 1.03 | 1.39 to 1.48 |
| input-range error, VREFH less VREFL (mV) | -0.66 to -0.50 | -0.50 to -0.23 | -0.94 to -0.87 |
| buffer bandwidth (MHz) | 19.9 to 22.4 | 17.8 to 20.6 | 22.9 to 25.2 |
| slew rise, fall (V/us) | 7.5 to 9.0, 7.6 to 8.1 | 6.0 to 7.5, 6.1 to 6.7 | 8.9 to 10.4, 8.8 to 9.3 |
| buffer input capacitance (fF) | 21.2 to 21.4 | 21.5 to 21.7 | 21.2 to 21.4 |
| largest switch on-resistance (kohm) | 1.08 to 1.11 | 1.79 to 1.91 | 0.94 to 0.95 |
| switch charge as its gate rises (fC) | 5.7 to 5.9 | 4.3 to 4.4 | 7.3 to 7.5 |
| slowest gate line delay (ns) | 2.3 to 2.4 | 3.2 to 3.4 | 1.8 to 1.9 |
| slowest gate line edge (ns) | 1.5 to 1.6 | 1.9 to 2.2 | 1.3 to 1.4 |

![INL of the transistors and the model](inl.png)

The bench `model_settling`, which `make records` runs, is the model bench with the settle bench's transitions at word 16 also run on the transistors, so both sides of each transition come from the same sample. Its last run was on the revision with only the core drawn. The model's worst transition was then within about 10 % of the transistors' worst at every corner, and single transitions differed by up to about 15 ns. The largest gaps were 63 to 0 at typical, which some samples settled in 41 ns against the model's 56 ns, and the mid-scale steps up from code 0 at fast_hot, which the transistors settled in about 45 ns and the model in 32 to 36 ns. The cause of the second has not been looked into. Across the mid-scale carry the model gave 31 to 32 within 4.5 ns of the transistors and 32 to 31 3 to 6 ns short (30.9 to 33.6 ns against 36.9 to 37.8 ns at slow_cold). In the CI run at 8a3d628 the model's worst transition reads 53.2 to 58.8, 61.3 to 70.2 and 47.1 to 50.2 ns at typical, slow_cold and fast_hot, against 61.0, 69.0 and 62.4 ns for the settle bench's transistors at all three trim words. Its noise is within 3 % of .noise (75.0 to 99.6 against 76.0 to 101.4 uV rms over the three corners), a little low above 1 MHz.

![Output noise at code 32, transistors and model](noise.png)

### Long records

`make records` runs the model bench (`model_settling`) and the trim bench at the three corners with 10 samples, fits a population to them and draws 10,000 model parts a corner (seeds 1001, 1002 and 1003). The figures below are from its last run, on the revision with only the core drawn. Each part's tester file at 27 C and 1.2 V is written by the model and trimmed by `feltap/trim.py`, and its zero-code error is then taken at -40, 27 and 85 C with the offset drift of the transistor trim bench. Yields are out of 10,000.

| record | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| INL, largest over codes, worst part (LSB) | 0.149 | 0.144 | 0.122 | 0.5 |
| INL yield | 10000 | 10000 | 10000 | |
| trim words used | 12 to 19 | 12 to 19 | 11 to 19 | 0 to 31 |
| zero-code error after trim, worst over temperature (mV) | 1.34 | 1.60 | -1.42 | ±4 |
| zero-code yield after trim | 10000 | 10000 | 10000 | |
| full-scale error after trim, worst (LSB) | -0.392 | -0.409 | -0.513 | ±0.5 |
| full-scale yield after trim | 10000 | 10000 | 9998 | |

The two fast_hot parts outside the full-scale stretch limit are at -40 C. The transistor samples read at most -0.33 LSB there, and the tail has not been checked on transistors. The model trims linearly about word 16, so it leaves out the circuit's mid-scale carry (-0.16 to +0.37 mV), and it holds the input-range error at the corner's own temperature.

On that revision the model's settling ranked the 4032 transitions at slow_cold with a rank correlation of 0.92 against the run of `make transitions` made there (both without mismatch, word 16). Its ten slowest held that run's slowest, 0 to 63, which it ranked second behind 63 to 0 (63.3 ns in the model, 56.7 ns on transistors). The ten slowest of each side are in `doc/records.md`.

## Layout

Each block is drawn by a short klayout.db script in `ip/layout/` that places the kit's PCells one at a time, and each has its own configuration with zero DRC errors in the kit's deck and an LVS match (signoff runs of 8a3d628). The areas are signoff's count of the drawn shapes, and LU.b is our own rule script's farthest N+ from a substrate tie, against 20 um.

| block | outline (um) | drawn as | LU.b (um) |
|---|---|---|---|
| feltap_string | 7.5 x 201.0 | 64 rppd units of 2 x 3.6 um along x in one column at the core's 3 um tap pitch, current left to right, a dummy at each end, Metal1 links and a Metal3 sense line per tap that ends on the right edge, ptap strips on three sides | no N+ |
| feltap_core | 37.0 x 198.6 | the six tree levels in columns 6 um apart, each switch midway between the two it joins, gate lines on Metal2, the drivers at the bottom | 3.6 |
| feltap_amp | 66.2 x 28.5 | input pair as 16 fingers of 5 um, two at a time in ABBAABBA order, with a dummy at each end in its own well, mirror load interdigitated with dummies, second stage, the MIM Miller capacitor with its Metal5 bottom plate on OUT and the nulling rppd beside it | 4.8 |
| feltap_trim | 62.0 x 25.8 | the 31 units in a 4 x 8 common-centroid array with a dummy row above and below, group 4 as a checkerboard and the other groups in point-symmetric pairs, steering switches and inverters beneath | 6.8 |
| feltap_bias | 49.6 x 119.5 | the unit diode as two columns of 74 fingers of the trim unit and a third column with the timers' four sinks and the kick detector's 24 replica fingers, each column with a substrate tie up its left side; beneath them the mirrors, the kick, the hold's logic and pull-ups, the two timer MIMs and the clamp by the OUT pad | 15.2 |

`ip/layout/feltap.py` assembles the macro. The string abuts the core, so each tap line runs on into the core's. The buffer sits right of the core with its input level with TOUT, which crosses the 3 um gap on Metal3, clear of the gate lines. The trim sits above a 10 um channel and the bias, mirrored, below it beside the buffer, so every pad of the three blocks faces the channel. There each net has its own Metal5 track, reached by Metal4 risers from the pads, so two nets only ever cross on two layers. VREFL runs down the gap beside the core and under it to the string's foot. VSS and VDD form two 3 um Metal5 rings under their TopMetal1 straps, and the pins cross a 2 um band outside them. The macro is 191.52 x 238.14 um (45,609 um²) with 1.84 pF of extracted wiring capacitance in the signoff run of its configuration, which gives zero DRC errors, an LVS match, a LEF that the lef check accepts and that equals the one just built, and a worst settling of 69.8 ns on the extracted whole macro. Magic extracts it to 584 devices (645 with the earlier bias): 418 NMOS, 84 PMOS, 67 rppd resistors, 3 MIM capacitors and 12 antenna diodes. Of these the bias has 227, the unit diode's 148 fingers among them. The bias block takes 5,922 um² by signoff's count (7,260 um² with the earlier bias). BN's gates are 208 fingers of the 0.4u/14u unit, 1,165 um² in all: 176 in the bias (the 148-finger diode, the timers' four sinks and the detector's 24 replicas) and 32 in the trim (its 31 units and the spare cell of its array, drain on VSS). Our rule script reads 15.2 um for LU.b on the macro. The rings and the MIM plates are its wide lines, and the closest facing runs are 0.45 um on Metal5 and 0.42 um on Metal1, against 0.24 and 0.22 um.

![The macro: string and core on the left, buffer, trim and bias on the right, within the supply rings](macro_layout.png)

The core's own configuration also gives 479 fF of extracted wiring capacitance and a largest switch on-resistance of 1.80 kohm at slow_cold (1.08 kohm at typical, 0.94 kohm at fast_hot) against 3 kohm.

![The drawn core, taps on the left, drivers at the bottom](core_layout.png)

## feltap7, the 7-bit mode

feltap7 sets a second slicer threshold with 7 bits over the same 0.10 to 0.40 V span, so one LSB is 2.34375 mV and code 127 gives 0.3977 V. It uses feltap's buffer, trim and bias as drawn, with a string and a switch tree of its own. Its macro, LEF and full datasheet come in a later step. The blocks are drawn and signed off on their own, and the 7-bit configuration `signoff/feltap7.toml` simulates all five extracted.

| block | contents |
|---|---|
| feltap7_string | 128 rppd units of 2 x 1.66 um (249.5 ohm at typical, 0.85 % sigma in the kit's mismatch model) with a dummy at each end, drawn by the string script at feltap's 3 um tap pitch, 5.56 x 393.0 um. It draws what feltap's string draws: 9.38 uA at typical and 10.26 uA at fast_hot without mismatch. |
| feltap7_core | 8 segments of 16 taps. In each segment a 4-level subtree of 2u/0.3u NMOS switches on D3 to D0 picks a tap, and 8 segment switches join the segment outputs to TOUT, driven one-hot by a static CMOS 3-to-8 decoder of D6 to D4 that breaks before it makes. A tap reaches TOUT through 5 switches. 54.7 x 390.6 um, 356 drawn devices, 1.00 pF of extracted wiring. |

The code pins are D6 (MSB) to D0. The other ports are those of feltap. Every subtree follows D3 to D0, so a change of D6 to D4 alone finds the new segment's output already at its tap, and only the segment switch and TOUT move. The level-1 lines carry 64 switch gates each, so D0's inverters are twice the others. The decoder's outputs each run 1.65 um into one switch gate, and each gate's pull-up is 0.5u/3u, so a new segment's switch turns on at least 0.69 ns after the old one turns off (fast_hot).

### Settling

`make transitions7` runs the transitions that bound feltap7's settling at slow_cold, word 16, 250 ns a code, with the string and core extracted: every transition into and out of codes 0 and 127 (506), the 14 steps across the segment edges, and 500 more drawn at random with seed 7 from the rest. The walk through them takes 1228 code moves, 1212 distinct transitions, in 8 chunks side by side. Its run on the decks of 07b893a took about 10 minutes of wall time a chunk, with three other benches on the machine. The posts of that run were made again on its own waveforms once the window labels of a transition taken twice were numbered (2d29db3). All 1020 chosen transitions were measured. The slowest:

| from | to | settling (ns) |
|---|---|---|
| 127 | 0 | 66.2 |
| 127 | 1 | 65.4 |
| 126 | 0 | 65.3 |
| 0 | 127 | 65.1 |
| 127 | 2 | 64.9 |
| 125 | 0 | 64.8 |
| 1 | 127 | 64.6 |
| 0 | 126 | 64.4 |
| 2 | 127 | 64.3 |
| 127 | 3 | 64.0 |

The 14 segment-edge steps took 39.4 ns (111 to 112) to 52.1 ns (64 to 63), and the median of all 1212 was 40.4 ns. The settle bench of `signoff/feltap7.toml` holds the full-scale steps, the mid-scale carry (63 to 64 and back), the segment changes 15 to 16, 16 to 15 and 111 to 112, and the three slowest above that it did not hold already (127 to 1, 126 to 0, 127 to 2), at trim words 0, 16 and 31. The model's ranking of every transition comes with the 7-bit model.
