# feltap datasheet

feltap converts a 6-bit code into a voltage between VREFL and VREFH for the slicer threshold of a burst-mode optical receiver. The code pins drive the switch tree directly, so a new code reaches OUT with no clock. In power-down the buffer and its bias are off, the IBIAS input draws no current, and OUT is clamped to VREFL, so the next burst starts from a known level.

Every figure here comes from simulation of the drawn and extracted switch-tree core (capacitance extracted by Magic) together with the schematics of the string, buffer, trim and bias, which carry junction areas and estimated wire loads. The row figures are from the signoff run of `signoff/feltap.toml` named in the README. The others name their own run.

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

`python3 -m feltap.trim FILE` prints the word, 16 less the zero-code error in steps of 1.26 mV, rounded half away from zero and held to 0 to 31. It refuses a file taken at any other word or at other conditions, and a file with a missing, repeated, unknown or garbled entry.

## Layout

The switch-tree core (`feltap_core`) is drawn by `ip/layout/feltap_core.py`. Its outline is 37.0 x 198.6 um (7445 um² by signoff's count of the drawn shapes). The 64 taps enter on Metal3 at the left edge in string order at a 3 um pitch, so a drawn string can abut them. The six levels stand in columns 6 um apart, each switch midway between the two it joins, so every path from a tap to TOUT has the same devices and wiring. Each level's true and complement gate lines run the full height of its column on Metal2 from the drivers at the bottom. TOUT leaves on Metal3 at the right edge and the code pins on Metal2 at the bottom. Substrate tie strips run beside columns 1, 3 and 5 and under the drivers.

The signoff run of `signoff/feltap_core.toml` gives zero DRC errors, an LVS match, 479 fF of extracted wiring capacitance and a largest switch on-resistance of 1.80 kohm at slow_cold (1.08 kohm at typical, 0.94 kohm at fast_hot) against 3 kohm. Our own rule script (`python3 -m feltap.rules`) reads 3.58 um from the farthest N+ to a substrate tie against 20 um (LU.b). The core has two Metal1 lines wider than 0.3 um (the rails) with no line facing them within the search distance, and no wide line on Metal2 to Metal5 or TopMetal2.

![The drawn core, taps on the left, drivers at the bottom](core_layout.png)
