# feltap datasheet

feltap converts a 6-bit code into a voltage between VREFL and VREFH for the slicer threshold of a burst-mode optical receiver. The code pins drive the switch tree directly, so a new code reaches OUT with no clock. In power-down the buffer and its bias are off, the IBIAS input draws no current, and OUT is clamped to VREFL, so the next burst starts from a known level.

Each figure says where it comes from. "Extracted core" means a simulation of the drawn and extracted switch-tree core (capacitance extracted by Magic) together with the schematics of the string, buffer, trim and bias, which carry junction areas and estimated wire loads. Every bench simulates the macro this way, so no figure comes from the schematic core alone. "Model" means the Python model of `feltap/model.py`, fitted in the same run. The figures by corner are from the signoff run of `signoff/feltap.toml` named in the README, and the others name their own run.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground (also the substrate and the rppd body) |
| VREFH, VREFL | in | string ends, 0.40 V and 0.10 V |
| IBIAS | in | 10 uA reference current sunk by the macro while active, none in power-down |
| D[5:0] | in | code, straight binary, CMOS levels |
| TRIM[4:0] | in | offset trim word, 0 to 31, 16 is mid-scale |
| PD | in | power-down, active high |
| OUT | out | 0.100 to 0.395 V into 1 pF, pulled to VREFL in power-down |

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

All figures in this table are from the extracted core except the model rows.

| figure | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| staircase error, trim word 16 (LSB) | 0.253 | 0.237 | 0.268 | 2 |
| INL, end-point fit (LSB) | 0.062 | 0.062 | 0.055 | 0.5 |
| zero-code error before trim (mV) | -1.87 to 2.52 | -1.77 to 2.64 | -1.98 to 2.42 | ±20 |
| zero-code error after trim (mV) | -0.82 to 0.71 | -0.80 to 0.91 | -0.97 to 0.55 | ±4 |
| full-scale error after trim (LSB) | -0.39 to -0.05 | -0.38 to 0.01 | -0.40 to -0.07 | ±0.5 |
| worst settling to 0.5 LSB (ns) | 63.4 | 70.1 | 60.7 | 300 |
| wake-up to 0.5 LSB (ns) | 366.0 | 385.1 | 351.3 | 1000 |
| overshoot of OUT on release to code 63 (LSB) | 0.07 | 0.02 | 0.65 | |
| phase margin, worst of codes 0, 32, 63 at words 0, 16, 31 (deg) | 73.1 | 77.9 | 67.6 | 55 |
| OUT - VREFL just before PD release (LSB) | 0.001 | 0.0001 | 0.039 | 0.5 |
| active power (uW) | 90.4 | | 103.6 | 150 at typical |
| power-down current (uA) | 0.007 | | 0.134 | 1 at fast_hot |
| VREFH current, active and power-down (uA) | 9.36 | 8.61 | 10.24 | |
| output noise, 1 kHz to 10 MHz (uV rms) | 89.8 | | | 300 |
| model INL less transistor INL, largest over codes (LSB), model | 0.0050 | 0.0020 | 0.0095 | 0.2 |
| output noise, 1 kHz to 10 MHz (uV rms), model | 87.4 to 88.4 | 74.3 to 75.1 | 99.2 to 100.5 | |
| worst settling of the settle bench's transitions at word 16 (ns), model | 55.7 to 59.4 | 61.1 to 66.1 | 50.5 to 53.3 | |
| the same on transistors in the model bench (ns) | 50.4 to 54.1 | 55.7 to 60.1 | 48.8 to 54.1 | |

Active power counts VDD x (I(VDD) + I(IBIAS)), because a system draws the reference from the same rail. At fast_hot the VDD pin carries 0.134 uA in power-down. `make dr6` prints that current device by device: 97.7 nA in the code drivers and the pass-switch gates they hold high (about half of it gate tunnelling, 0.83 nA a gate), 15.8 nA in the buffer, 15.3 nA in the bias and 5.7 nA in the trim.

## Reference currents

IBIAS is sunk only while the macro is active. The string stays connected to VREFH and VREFL in power-down, so that wake-up needs no string settling, and a system designer must budget its current in both states: 9.36 uA at typical, 8.61 uA at slow_cold and 10.24 uA at fast_hot (power bench, the same within 1 nA in both windows).

## Settling

The worst transitions are the full-scale steps and those next to them, where the buffer slews for most of the 0.3 V. `make transitions` runs every one of the 4032 ordered code transitions at slow_cold, word 16, with the extracted core, at 250 ns a code. Its ten slowest were:

| from | to | settling (ns) |
|---|---|---|
| 0 | 63 | 56.7 |
| 1 | 63 | 56.1 |
| 0 | 62 | 55.8 |
| 2 | 63 | 55.5 |
| 63 | 0 | 55.3 |
| 1 | 62 | 55.2 |
| 0 | 61 | 54.9 |
| 3 | 63 | 54.8 |
| 2 | 62 | 54.5 |
| 63 | 1 | 54.4 |

The settle bench of the signoff run holds the first five of these, together with 31 to 32, 32 to 31, 0 to 31, 31 to 0, 0 to 32 and 63 to 32 (where every tree node holds the charge of the far end of its subtree), at trim words 0, 16 and 31. Word 0 is the slowest, because the trim sinks then draw the most from the tail that slews the Miller capacitor.

![Settling of the full-scale steps at word 16](settling.png)

The map shows every transition of `make transitions`. The full-scale corners are the slowest, and the small steps across a carry of a high bit take 30 to 40 ns, because every node of the tree changes tap there and the string has to recharge them.

![Settling of every ordered transition at slow_cold, word 16](transitions.png)

## Staircase

![All 64 codes at 300 ns a code](staircase.png)

## Power-down and wake-up

OUT falls to VREFL within a few ns of PD going high, because the clamp is a low-resistance NMOS switch to VREFL. On release BN and BP recharge first. The macro then holds OUT on VREFL for about 300 to 330 ns more, with the buffer's mirror tied, so that its first stage brings the second stage's gate to bias before OUT is let go. OUT then settles with at most 0.65 LSB of overshoot, the same after a long sleep as after 2 us of power-down. Released to code 0, OUT first sits up to about 20 mV above VREFL during the hold, so it can rise 2 to 8 LSB above its word-0 value at slow_cold (a run outside the bench, `doc/notes.md`).

![Power-down from code 63 and release at trim word 0](wakeup.png)

## Trim

Raising the trim word by one raises OUT by 1.26 mV at typical, so the 32 words span about -20 to +20 mV. The trim bench reads that step as code 0 at word 17 less word 16 on every part of the signoff run. At 27 C and 1.2 V it is 1.22 to 1.28 mV at typical, 1.25 to 1.31 mV at slow_cold and 1.19 to 1.25 mV at fast_hot. It grows with temperature, because the unit current over the pair's gm does (1.01 to 1.07 mV at -40 C and 1.40 to 1.46 mV at 85 C at typical). The production test reads codes 0 and 63 at 27 C and 1.2 V with the trim pins at word 16 and writes a tester file:

```
# feltap tester readings
part = S0001
temp_c = 27.0
vdd_v = 1.200
trim_word = 16
vrefl_v = 0.100
vrefh_v = 0.400
code_0_v = 0.10213
code_63_v = 0.39711
```

`python3 -m feltap.trim FILE` prints the word, 16 less the zero-code error in steps of 1.26 mV, rounded half away from zero and held to 0 to 31. It refuses a file taken at any other word or at other conditions, and a file with a missing, repeated, unknown or garbled entry. It also refuses an empty, truncated or unreadable file, and a file whose references or whose code 0 and code 63 readings are exchanged. Every refusal names the file and the fault.

| key | meaning |
|---|---|
| part | part name, any text |
| temp_c, vdd_v | test conditions, 27 ± 1 C and 1.2 V ± 6 mV |
| trim_word | word on the trim pins during the readings, must be 16 |
| vrefl_v, vrefh_v | reference voltages applied, each within 1 % of 0.10 and 0.40 V |
| code_0_v, code_63_v | OUT at codes 0 and 63, code 0 within 40 mV of VREFL and the span within 5 % of 63 LSB |

The file must end with a newline, and lines starting with `#` are comments. The trim bench of the signoff run writes such a file for every sample from the transistors, trims it with `feltap/trim.py` and reads the part again at the corner's supply and temperature.

The trim span was read on the `trim_sweep` bench (`make plots`, no mismatch, extracted core, code 0 at every word). One word moves the zero-code output by 1.27 mV at typical, 1.11 mV at slow_cold and 1.40 mV at fast_hot, and the 31 steps span 39.5, 34.4 and 43.2 mV. A zero-code error of ±17 mV can therefore be trimmed at every corner.

![Zero-code error against trim word](trim_sweep.png)

## Model

`feltap/model.py` holds the DAC's errors and noise in a few equations, so that records too long for transistors can be run on it. The string has 64 units R_k = R_u (1 + g x_k + e_k), with a linear gradient g along the string and a unit error e_k. The buffer adds its offset, the trim step per word and an input-range error r(VIN), a cubic in VIN for the finite gain and common-mode error, so OUT = VIN + offset + (word - 16) step + r(VIN) - r(VREFL). For settling, the string and the whole tree are one RC network (126 nodes) with each level's on-resistance at the tap it carries, the extracted wiring capacitance and the switches' own capacitance. Each code change starts from the voltages the previous code left on every node, and each level's two gate lines move at their own delay and hand over their switches' charge during their edge. TOUT then drives the buffer, one pole with slew limits. Noise is 4kT of the tap's source resistance and the path's switches, plus the buffer's input noise, through the buffer's closed-loop gain.

The model bench (`bench/model.py`) fits the model in one ngspice session per mismatch sample. It reads the whole circuit's taps and OUT at every code, so the model's string is the same draw as the circuit it is compared with. Block simulations in the same session give the rest: a DC sweep, AC, .noise and a step of the buffer alone, and the core alone on an ideal tap ladder for the on-resistance, the switch capacitance and charge, and the gate lines' delays and edges. The model's INL then differs from the transistors' by at most 0.0095 LSB over the 30 samples of the signoff run.

| parameter (model bench, 10 samples) | typical | slow_cold | fast_hot |
|---|---|---|---|
| unit error sigma (%) | 0.50 to 0.67 | 0.49 to 0.66 | 0.51 to 0.69 |
| gradient g (%) | -0.11 to 0.63 | -0.07 to 0.66 | -0.58 to 0.15 |
| trim step, word 17 less word 16 at code 0 (mV) | 1.22 to 1.28 | 1.05 to 1.11 | 1.34 to 1.40 |
| input-range error, VREFH less VREFL (mV) | -0.64 to -0.55 | -0.49 to -0.35 | -0.91 to -0.85 |
| buffer bandwidth (MHz) | 19.5 to 21.1 | 18.5 to 20.2 | 21.7 to 23.2 |
| slew rise, fall (V/us) | 7.5 to 8.5, 7.4 to 7.8 | 6.5 to 7.5, 6.3 to 6.8 | 8.5 to 9.3, 8.3 to 8.8 |
| buffer input capacitance (fF) | 18.7 to 18.8 | 19.1 to 19.2 | 18.7 |
| largest switch on-resistance (kohm) | 1.08 to 1.11 | 1.79 to 1.91 | 0.94 to 0.95 |
| switch charge as its gate rises (fC) | 5.7 to 5.9 | 4.3 to 4.4 | 7.3 to 7.5 |
| slowest gate line delay (ns) | 2.3 to 2.4 | 3.2 to 3.4 | 1.8 to 1.9 |
| slowest gate line edge (ns) | 1.5 to 1.6 | 1.9 to 2.2 | 1.3 to 1.4 |

![INL of the transistors and the model](inl.png)

The model bench also runs the settle bench's transitions at word 16 on the transistors, so both sides of each transition come from the same sample. The model's worst transition is within about 10 % of the transistors' worst at every corner. Single transitions differ by up to about 15 ns. The largest gaps are 63 to 0 at typical, which some samples settle in 41 ns against the model's 56 ns, and the mid-scale steps up from code 0 at fast_hot, which the transistors settle in about 45 ns and the model in 32 to 36 ns. The cause of the second has not been looked into. Across the mid-scale carry the model gives 31 to 32 within 4.5 ns of the transistors and 32 to 31 3 to 6 ns short (30.9 to 33.6 ns against 36.9 to 37.8 ns at slow_cold). Its noise is within 3 % of .noise, a little low above 1 MHz.

![Output noise at code 32, transistors and model](noise.png)

### Long records

`make records` runs the model and trim benches at the three corners with 10 samples, fits a population to them and draws 10,000 model parts a corner (seeds 1001, 1002 and 1003). Each part's tester file at 27 C and 1.2 V is written by the model and trimmed by `feltap/trim.py`, and its zero-code error is then taken at -40, 27 and 85 C with the offset drift of the transistor trim bench. Yields are out of 10,000.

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

The model's settling ranks the 4032 transitions at slow_cold with a rank correlation of 0.92 against `make transitions` (both without mismatch, word 16). Its ten slowest hold the transistors' slowest, 0 to 63, which it ranks second behind 63 to 0 (63.3 ns in the model, 56.7 ns on transistors). The ten slowest of each side are in `doc/records.md`.

## Layout

The switch-tree core (`feltap_core`) is drawn by `ip/layout/feltap_core.py`. Its outline is 37.0 x 198.6 um (7445 um² by signoff's count of the drawn shapes). The 64 taps enter on Metal3 at the left edge in string order at a 3 um pitch, so a drawn string can abut them. The six levels stand in columns 6 um apart, each switch midway between the two it joins, so every path from a tap to TOUT has the same devices and wiring. Each level's true and complement gate lines run the full height of its column on Metal2 from the drivers at the bottom. TOUT leaves on Metal3 at the right edge and the code pins on Metal2 at the bottom. Substrate tie strips run beside columns 1, 3 and 5 and under the drivers.

The signoff run of `signoff/feltap_core.toml` gives zero DRC errors, an LVS match, 479 fF of extracted wiring capacitance and a largest switch on-resistance of 1.80 kohm at slow_cold (1.08 kohm at typical, 0.94 kohm at fast_hot) against 3 kohm. Our own rule script (`python3 -m feltap.rules`) reads 3.58 um from the farthest N+ to a substrate tie against 20 um (LU.b). The core has two Metal1 lines wider than 0.3 um (the rails) with no line facing them within the search distance, and no wide line on Metal2 to Metal5 or TopMetal2.

![The drawn core, taps on the left, drivers at the bottom](core_layout.png)
