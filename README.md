# feltap

feltap is a 6-bit voltage-output resistor-string DAC, a hard macro in IHP SG13G2 on sg13_lv devices. It sets the slicer threshold of a burst-mode optical receiver, so it must settle to 0.5 LSB within 300 ns on the worst code change and wake from power-down within 1 us. A 64-unit rppd string between VREFL (0.10 V) and VREFH (0.40 V) gives the taps, a binary tree of NMOS pass switches decoded directly by the code pins picks one, and a two-stage PMOS-input Miller buffer drives the 1 pF slicer input. One LSB is 4.6875 mV and code 63 gives 0.3953 V. A 5-bit current trim in the buffer's first-stage load cancels the zero-code error after a production test at 27 C and 1.2 V.

```
 VREFH ─┐
        R64     ┌──────────── feltap_core ────────────┐
 T63 ───┤  ...  │ 64 taps ─► 6-level NMOS binary tree │─ TOUT ─►┌ feltap_amp ┐── OUT ── 1 pF
        R1      │ D[5:0] ─► true/complement drivers   │         │ + feltap_trim (TRIM[4:0])
 VREFL ─┴ T0    └─────────────────────────────────────┘         └────────────┘
 feltap_string              IBIAS, PD ─► feltap_bias ─► BN, BP, PD clamp (OUT to VREFL)
```

Every block is transistors. There is no synthesised logic, because the code, the trim word and power-down are pins and the tree decodes the code itself.

## Results

Figures from the schematic, with junction areas and estimated wire loads, from the signoff run of `signoff/feltap.toml` made with this revision (verdict SIGNOFF OPEN, the model row being open). Rows with mismatch ran 10 samples at each of the three corners, and the trim rows also at -40, 27 and 85 C.

| row | limit | worst figure | where |
|---|---|---|---|
| function_typical, staircase error | at most 2 LSB | 0.253 LSB | typical |
| function_corners, staircase error | at most 2 LSB | 0.268 LSB | fast_hot |
| inl, end-point fit with mismatch | at most 0.5 LSB | 0.062 LSB | slow_cold |
| zero_code_trimmed | within ±4 mV | -0.98 mV | fast_hot, -40 C |
| settling, worst transition to 0.5 LSB | at most 300 ns | 69.1 ns | slow_cold |
| wakeup, PD release to code 63 | at most 1000 ns | 264.6 ns | fast_hot |
| active_power | at most 150 uW | 90.4 uW | typical |
| pd_current | at most 1 uA | 0.127 uA | fast_hot |
| phase_margin | at least 55 deg | 67.9 deg | fast_hot |
| model_agreement | at most 0.2 LSB | not built yet | |
| zero_code_untrimmed (stretch) | within ±20 mV | 2.67 mV | slow_cold, 85 C |
| noise, 1 kHz to 10 MHz (stretch) | at most 300 uV rms | 89.7 uV rms | typical |
| full_scale_trimmed (stretch) | within ±0.5 LSB | -0.381 LSB | typical, 85 C |
| pd_clamp, OUT against VREFL before release (own row) | at most 0.5 LSB | 0.039 LSB | fast_hot |

The core is not drawn yet, so every figure is from the schematic. `doc/datasheet.md` has the figures by corner and the main curves.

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

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and its shared library, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, and Python 3.11 with numpy and pytest. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

| command | what it does |
|---|---|
| `make` | types out the regular netlists and runs the whole DAC at typical (the staircase), printing its figures |
| `make check` | runs the Python tests and `signoff run` on each configuration in `signoff/` |
| `make dr2`, `make dr4` | the design-review runs at slow_cold and fast_hot, outside CI |
| `.ci/run` | installs what CI uses, runs `make check`, prints `signoff/pending`, and fails on SIGNOFF FAIL or a failing test |

A whole `.ci/run` on a clean clone with an empty HOME took 285 s of wall time on this machine's 8 cores (31 min of CPU time).

The figures of the datasheet plots come from `python3 doc/plots.py` after a signoff run, which needs matplotlib (not used by CI).

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block and the top level `feltap.sp`; `generate.py` types out the string and the core |
| `bench/` | ngspice testbenches, the shared fixture, and the trim bench `trim.py` |
| `feltap/` | measurement code (`measure.py`) and the production trim procedure (`trim.py`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes |

## Open items

`signoff/pending` lists what is not done yet: the Python error model and its `model_agreement` row, the drawn core, and the two planted faults still owed (one that moves a model figure and one in the layout).
