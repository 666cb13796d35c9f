# feltap datasheet

feltap converts a 6-bit code into a voltage between VREFL and VREFH for the slicer threshold of a burst-mode optical receiver. The code pins drive the switch tree directly, so a new code reaches OUT with no clock. In power-down the buffer and its bias are off, the IBIAS input draws no current, and OUT is clamped to VREFL, so the next burst starts from a known level.

Every figure here is from the schematic (junction areas and estimated wire loads, no extracted layout), taken from the signoff run of `signoff/feltap.toml` named in the README.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| VREFL, VREFH | 0.10 V, 0.40 V |
| IBIAS | 10 uA sunk while active |
| load on OUT | 1 pF |
| LSB | 4.6875 mV |
| output range | VREFL to VREFL + 63 LSB (0.100 to 0.395 V) |

## Figures by corner

Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). Mismatch rows give the worst of 10 samples, and the trim rows the worst over -40, 27 and 85 C as well.

| figure | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| staircase error, trim word 16 (LSB) | 0.253 | 0.237 | 0.268 | 2 |
| INL, end-point fit (LSB) | 0.062 | 0.062 | 0.055 | 0.5 |
| zero-code error before trim (mV) | -1.91 to 2.54 | -1.82 to 2.67 | -2.02 to 2.44 | ±20 |
| zero-code error after trim (mV) | -0.83 to 0.75 | -0.77 to 0.96 | -0.98 to 0.75 | ±4 |
| full-scale error after trim (LSB) | -0.38 to -0.04 | -0.38 to 0.02 | -0.35 to 0.02 | ±0.5 |
| worst settling to 0.5 LSB (ns) | 62.9 | 69.1 | 60.2 | 300 |
| wake-up to 0.5 LSB (ns) | 255.0 | 248.7 | 264.6 | 1000 |
| phase margin, worst of codes 0, 32, 63 (deg) | 73.6 | 78.5 | 67.9 | 55 |
| OUT - VREFL just before PD release (LSB) | 0.001 | 0.0001 | 0.039 | 0.5 |
| active power (uW) | 90.4 | | | 150 |
| power-down current (uA) | | | 0.127 | 1 |
| output noise, 1 kHz to 10 MHz (uV rms) | 89.7 | | | 300 |

Active power counts VDD x (I(VDD) + I(IBIAS)), because a system draws the reference from the same rail. At fast_hot the VDD pin carries 68.4 uA active and 0.127 uA in power-down, and IBIAS 10.1 uA active and 0.0105 uA in power-down.

## Settling

The worst transitions are the full-scale steps and those where every tree node still holds the charge of the far end of its subtree (31 to 32, 63 to 32, 0 to 31 and their reverses). The settle bench runs all of them at trim words 0, 16 and 31. The full-scale steps are the slowest, because the buffer slews for most of the 0.3 V.

![Settling of the full-scale steps at word 16](settling.png)

## Staircase

![All 64 codes at 300 ns a code](staircase.png)

## Power-down and wake-up

OUT falls to VREFL within a few ns of PD going high, because the clamp is a low-resistance NMOS switch to VREFL. On release BN and BP recharge first, then the buffer slews to the code. At slow_cold the output overshoots by about 80 mV at word 0 before it settles, which is inside the wake-up time but visible to a slicer that is already sampling.

![Power-down from code 63 and release at trim word 0](wakeup.png)

## Trim

Raising the trim word by one raises OUT by about 1.28 mV at typical, so the 32 words span about -20 to +20 mV. That step was read on a testbench of the buffer, trim and bias alone, which is not kept in the project. It moves with corner and temperature (about 1.11 mV at slow_cold and 1.41 mV at fast_hot on the same testbench), because the unit current over the pair's gm does. The production test reads codes 0 and 63 at 27 C and 1.2 V with the trim pins at word 16 and writes a tester file:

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

`python3 -m feltap.trim FILE` prints the word, 16 less the zero-code error in steps of 1.28 mV, rounded half away from zero and held to 0 to 31. It refuses a file taken at any other word or at other conditions, and a file with a missing, repeated, unknown or garbled entry.
