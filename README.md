# feltap

feltap is a 6-bit voltage-output resistor-string DAC, a hard macro in IHP SG13G2 on sg13_lv devices. It sets the slicer threshold of a burst-mode optical receiver, so it must settle to 0.5 LSB within 300 ns on the worst code change and wake from power-down within 1 us. A 64-unit rppd string between VREFL (0.10 V) and VREFH (0.40 V) gives the taps, a binary tree of NMOS pass switches decoded directly by the code pins picks one, and a two-stage PMOS-input Miller buffer drives the 1 pF slicer input. One LSB is 4.6875 mV and code 63 gives 0.3953 V. A 5-bit current trim in the buffer's first-stage load cancels the zero-code error after a production test at 27 C and 1.2 V.

```
 VREFH ─┐
        R64     ┌──────────── feltap_core ────────────┐
 T63 ───┤  ...  │ 64 taps ─► 6-level NMOS binary tree │─ TOUT ─►┌ feltap_amp ┐── OUT ── 1 pF
        R1      │ D[5:0] ─► true/complement drivers   │         │ + feltap_trim (TRIM[4:0])
 VREFL ─┴ T0    └─────────────────────────────────────┘         └────────────┘
 feltap_string              IBIAS, PD ─► feltap_bias ─► BN, BP, start-up hold, clamp (OUT to VREFL)
```

Every block is transistors. There is no synthesised logic, because the code, the trim word and power-down are pins and the tree decodes the code itself. The core (the tree and its drivers) is drawn by a klayout.db script and every bench simulates its extracted netlist. On release from power-down a start-up hold keeps OUT clamped for about 300 ns while the buffer biases itself, so OUT does not overshoot.

## Results

Figures from the signoff run of `signoff/feltap.toml` made by `.ci/run` on a clean clone of this revision (verdict SIGNOFF PASS). Every bench simulated the extracted switch-tree core together with the schematics of the string, buffer, trim and bias, which carry junction areas and estimated wire loads. signoff reports such a mix as "met on the schematic", because four of the five blocks are not drawn. Rows with mismatch ran 10 samples at each of the three corners, and the trim rows also at -40, 27 and 85 C.

| row | limit | worst figure | where |
|---|---|---|---|
| function_typical, staircase error | at most 2 LSB | 0.253 LSB | typical |
| function_corners, staircase error | at most 2 LSB | 0.268 LSB | fast_hot |
| inl, end-point fit with mismatch | at most 0.5 LSB | 0.062 LSB | slow_cold |
| zero_code_trimmed | within ±4 mV | -0.97 mV | fast_hot, -40 C |
| settling, worst transition to 0.5 LSB | at most 300 ns | 70.1 ns | slow_cold, word 0, 0 to 63 |
| wakeup, PD release to code 63 | at most 1000 ns | 385.1 ns | slow_cold, after a long sleep |
| active_power | at most 150 uW | 90.4 uW | typical |
| pd_current | at most 1 uA | 0.134 uA | fast_hot |
| phase_margin | at least 55 deg | 67.6 deg | fast_hot, word 0, code 32 |
| model_agreement, model INL against transistor INL | at most 0.2 LSB | 0.0095 LSB | fast_hot |
| zero_code_untrimmed (stretch) | within ±20 mV | 2.64 mV | slow_cold, 85 C |
| noise, 1 kHz to 10 MHz (stretch) | at most 300 uV rms | 89.8 uV rms | typical |
| full_scale_trimmed (stretch) | within ±0.5 LSB | -0.396 LSB | fast_hot, 85 C |
| pd_clamp, OUT against VREFL before release (own row) | at most 0.5 LSB | 0.039 LSB | fast_hot |

The core's own configuration, `signoff/feltap_core.toml`, signs off its layout: zero DRC errors, an LVS match, and the largest switch on-resistance at code 63 at 1.80 kohm (slow_cold) against its own limit of 3 kohm, from the extracted netlist. `doc/datasheet.md` has the ports, the figures by corner, the model and its long records, the trim procedure, the main curves and the layout, and `doc/design_review.rst` the design-review runs. The model's figures are marked as such there.

Both configurations also apply planted faults, each a patch on a copy, and every one was caught in the same run:

| patch | slip | caught by |
|---|---|---|
| `tests/faults/miller_on_diode.patch` | Miller capacitor and nulling resistor tied to the mirror diode instead of the first-stage output | phase_margin |
| `tests/faults/clamp_gate_low.patch` | power-down clamp gate tied to VSS | pd_clamp |
| `tests/faults/string_unit_long.patch` | string unit 3 drawn at 7.2 um, two units long | inl. The model moves with it: on a patched copy at typical without mismatch (outside CI) the model bench read 0.865 LSB of INL on the transistors and 0.867 LSB in the model, whose unit errors then have a sigma of 11 % |
| `tests/faults/core_gate_swapped.patch` | switch 5 of level 3 in the drawn core strapped to DB2 instead of DT2 | lvs of `feltap_core` |

## Ports

The ports and operating conditions are in `doc/datasheet.md`. In short: VDD and VSS, the string ends VREFH and VREFL, the 10 uA reference IBIAS, the code D[5:0], the trim word TRIM[4:0], PD (active high) and OUT into 1 pF.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and its shared library, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, KLayout with the kit's PCells, and Python 3.11 with numpy, pytest and the klayout module. Only a run whose last line reads SIGNOFF PASS is signed off. Both configurations end in SIGNOFF PASS today. The two rows left in `signoff/pending` are gaps of the kit's DRC deck, for which our own rule script stands in.

| command | what it does |
|---|---|
| `make` | types out the regular netlists, draws the core and runs the whole DAC at typical (the staircase), printing its figures |
| `make layout` | draws the core into `build/gds/feltap_core.gds` |
| `make rules` | measures LU.b and the wide-line space rules on the drawn core with our own script |
| `make check` | draws the core, runs the rule script, the Python tests and `signoff run` on each configuration in `signoff/` |
| `make dr2`, `make dr4`, `make dr6` | the design-review runs (switch on-resistance, pair headroom, power-down current by branch), outside CI |
| `make transitions` | settling of all 4032 ordered code transitions at slow_cold, eight chunks side by side, outside CI (about 7 min) |
| `make crossings` | each block's shortest bench and the settle bench at the three corner crossings, outside CI |
| `make records` | the model's long records: 10,000 model parts a corner trimmed by `feltap/trim.py`, the model's ranking of every transition, and its noise spectrum, outside CI (about 12 min) |
| `make plots` | the trim-word sweep and the datasheet curves from the last `make check` (needs matplotlib) |
| `.ci/run` | installs what CI uses, runs `make check`, prints `signoff/pending`, and fails on SIGNOFF FAIL or a failing test |

A whole `.ci/run` on a clean clone with an empty HOME took 704 s of wall time on this machine's 8 cores (64 min of CPU time), with the extracted core in every bench. The model bench, one ngspice session of about a minute for each of its 30 samples, takes the largest share.

The datasheet plots are made by `doc/plots.py`, which needs matplotlib (not used by CI).

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block and the top level `feltap.sp`; `generate.py` types out the string and the core |
| `ip/layout/` | the layout script of the core |
| `bench/` | ngspice testbenches, the shared fixture, the command benches `trim.py`, `model.py` and `dr6_branch.py` with their shared ngspice session (`session.py`), the records script `records.py`, and the configurations of the all-transitions run and the crossings; `sequences.py` types out the settle and all-transitions decks |
| `feltap/` | measurement code (`measure.py`), the production trim procedure (`trim.py`), the error, settling and noise model (`model.py`) and the layout rule script (`rules.py`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | datasheet, model records, design review, design notes, and `plots.py`, which makes the datasheet's curves |

## Open items

`signoff/pending` holds two gaps of the kit's DRC deck, which our rule script (`make rules`) stands in for. The kit's LU.b flags only N+ areas that lie wholly beyond 20 um of every tie, and its wide-line space rules miss two wide lines facing each other.

The model's settling is a ranking tool and no row depends on it. It reads the mid-scale carries up to 6 ns short of the transistors and the mid-scale steps up from code 0 at fast_hot 11 to 14 ns short (`doc/datasheet.md`).

The unit test in which a model of another transistor sample must fail the 0.2 LSB agreement is a listed miss (a strict xfail in `tests/test_model.py`). The drawn units match to about 0.55 %, so two samples differ by far less than 0.2 LSB.
