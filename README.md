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

Every block is transistors. There is no synthesised logic, because the code, the trim word and power-down are pins and the tree decodes the code itself. Each of the five blocks is drawn by a short klayout.db script in `ip/layout/`, and `ip/layout/feltap.py` assembles them into the hard macro, with its VDD and VSS rings, its pins on the edges and its LEF (`lef/feltap.lef`). `ip/feltap.v` gives the macro's ports to a digital integrator. Every bench simulates the extracted netlists of the drawn blocks. On release from power-down the bias kicks its unit line BN up to its level, and a start-up hold keeps OUT clamped for about 120 to 160 ns while the buffer biases itself. The macro wakes to 0.5 LSB within 224 ns at worst (slow_cold, 10 mismatch samples).

## Results

Figures from the signoff runs of every configuration made by `.ci/run` on a clean clone of 8a3d628, each ending in SIGNOFF PASS. Every bench of `signoff/feltap.toml` simulated the extracted netlists of all five blocks (capacitance extracted by Magic), and signoff reports each row as met on the extracted netlists. Rows with mismatch ran 10 samples at each of the three corners, and the trim rows also at -40, 27 and 85 C.

| row | limit | worst figure | where |
|---|---|---|---|
| function_typical, staircase error | at most 2 LSB | 0.249 LSB | typical |
| function_corners, staircase error | at most 2 LSB | 0.283 LSB | fast_hot |
| inl, end-point fit with mismatch | at most 0.5 LSB | 0.084 LSB | fast_hot |
| zero_code_trimmed | within ±4 mV | 0.77 mV | typical, 85 C |
| settling, worst transition to 0.5 LSB | at most 300 ns | 69.0 ns | slow_cold, word 0, 63 to 0 |
| wakeup, PD release, worst window | at most 1000 ns | 216.2 ns | slow_cold |
| active_power | at most 150 uW | 110.0 uW | typical |
| pd_current | at most 1 uA | 0.132 uA | fast_hot |
| phase_margin | at least 55 deg | 66.0 deg | fast_hot |
| model_agreement, model INL against transistor INL | at most 0.2 LSB | 0.015 LSB | fast_hot |
| zero_code_untrimmed (stretch) | within ±20 mV | 2.38 mV | slow_cold, 85 C |
| noise, 1 kHz to 10 MHz (stretch) | at most 300 uV rms | 89.8 uV rms | typical |
| full_scale_trimmed (stretch) | within ±0.5 LSB | -0.377 LSB | slow_cold, 85 C |
| wakeup_fast, the same windows (own row) | at most 250 ns | 216.2 ns | slow_cold |
| pd_clamp, OUT against VREFL before release (own row) | at most 0.5 LSB | 0.010 LSB | fast_hot |
| wakeup_overshoot, release to code 0 (own stretch row) | at most 2 LSB | 3.36 LSB, missed | slow_cold |

Outside CI, the wakeup bench with 10 mismatch samples at slow_cold and fast_hot woke in at most 223.5 ns (`doc/datasheet.md`).

Each drawn block and the macro has a configuration of its own, with zero DRC errors in the kit's deck, an LVS match and its own rows on its extracted netlist:

| configuration | row | limit | worst figure |
|---|---|---|---|
| `signoff/feltap_string.toml` | largest tap error against the end-point line, 10 samples a corner | at most 0.25 LSB | 0.044 LSB (slow_cold) |
| `signoff/feltap_core.toml` | largest switch on-resistance at code 63 | at most 3 kohm | 1.80 kohm (slow_cold) |
| `signoff/feltap_amp.toml` | buffer alone, loop phase margin into 1 pF, bias from a bench diode | at least 55 deg | 68.9 deg (fast_hot) |
| `signoff/feltap_trim.toml` | largest word-step error, 10 samples a corner | at most 0.67 units | 0.47 units (slow_cold) |
| `signoff/feltap_bias.toml` | BN within 1 % of its final value after PD's fall, with the trim, buffer and load as schematics | at most 170 ns | 148.9 ns (slow_cold) |
| | start-up hold, PD's fall to the clamp's release | at most 170 ns | 151.3 ns (slow_cold) |
| | OUT against VREFL in power-down, entered from code 63 | at most 0.5 LSB | 0.083 LSB (slow_cold) |
| `signoff/feltap_macro.toml` | worst transition of the settle bench on the extracted whole macro | at most 300 ns | 69.8 ns (slow_cold) |

The macro's configuration also checks `lef/feltap.lef` against the drawing and holds it equal to the one the assembly script has just written. The macro is 191.5 x 238.1 um, 399 sites by 63 rows of the ORFS ihp-sg13g2 platform's CoreSite, with its signal pins on the platform's tracks and TopMetal1 straps over its supply rings for the chip's grid. `make integrate` places it in a small OpenROAD top of that platform, joins it to the platform's power grid and routes it, with no routing or antenna violation and both supplies connected in the CI run above. `make antenna` runs the kit's antenna deck on it as our own check, since signoff does not check antennas: no error as drawn, and none with a 500 um Metal2 stub on each of the 12 inputs. Our rule script reads 15.2 um from the farthest N+ to a substrate tie (LU.b, limit 20 um). `doc/datasheet.md` has the ports and pins, the figures by corner, the model and its long records, the trim procedure, the main curves and the layout, and `doc/design_review.rst` the design-review runs. The model's figures are marked as such there.

The configurations also apply planted faults, each a patch on a copy, and every one was caught. Each fault is aimed at the shortest bench its slip fails, because a fault reruns its row at every corner and sample. The figures are from the CI run above:

| patch | slip | caught by |
|---|---|---|
| `tests/faults/miller_on_diode.patch` | in the buffer's drawing, the nulling resistor's end jogged onto the mirror diode LB instead of LA | amp_phase_margin of the buffer alone: 22.4, 24.3 and 17.6 deg at typical, slow_cold and fast_hot |
| `tests/faults/clamp_gate_low.patch` | in the bias's drawing, the clamp's gate strapped to VSS instead of HOLD | bias_pd_clamp of the bias alone: 62.6, 63.0 and 48.8 LSB at typical, slow_cold and fast_hot |
| `tests/faults/string_unit_long.patch` | in the string's drawing, unit 3 drawn 7.2 um long, two units | tap_error of the string alone: 0.855 to 0.885 LSB over the 30 samples. The model moves with it: `make fault_model` (outside CI) runs the model bench on a patched copy at typical without mismatch, and at 8a3d628 it read 0.865 LSB of INL on the transistors and 0.867 LSB in the model, whose unit errors then have a sigma of 11 % |
| `tests/faults/core_gate_swapped.patch` | switch 5 of level 3 in the drawn core strapped to DB2 instead of DT2 | lvs of `feltap_core` |

## Ports

The ports, the pins of the LEF and the operating conditions are in `doc/datasheet.md`. In short: VDD and VSS, the string ends VREFH and VREFL, the 10 uA reference IBIAS, the code D5 to D0, the trim word TRIM4 to TRIM0, PD (active high) and OUT into 1 pF. The LEF, the GDS labels and `ip/feltap.v` all name the bus bits as separate pins (D0, TRIM0), as the SPICE netlist does.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and its shared library, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, KLayout with the kit's PCells, OpenROAD with the ORFS platform ihp-sg13g2 under `$FLOW_HOME`, and Python 3.11 with numpy, pytest and the klayout module. Only a run whose last line reads SIGNOFF PASS is signed off. All seven configurations end in SIGNOFF PASS today. Of the rows left in `signoff/pending`, two are gaps of the kit's DRC deck, for which our own rule script stands in, one is the overshoot of the release to code 0, which misses the 2 LSB aim of its stretch row, one is the CI's CPU time, over its 90 minute aim in three of four runs, and one is the 7-bit mode, which is not built yet.

| command | what it does |
|---|---|
| `make` | types out the regular netlists, draws every block and the macro and runs the whole DAC at typical (the staircase), printing its figures |
| `make layout` | draws the five blocks into `build/gds/` and assembles the macro into `build/gds/feltap.gds` and `build/lef/feltap.lef` |
| `make lef` | copies the LEF just written to `lef/feltap.lef`, after a change of the drawing (the macro's configuration fails while the two differ) |
| `make rules` | measures LU.b and the wide-line space rules on every block and on the macro with our own script |
| `make antenna` | the kit's antenna deck on the macro, as drawn and with a 500 um Metal2 stub on every input |
| `make integrate` | places the committed LEF in a small OpenROAD top of the ORFS platform (`flow/`), builds the platform's power grid onto its straps, routes it on one thread and fails on any violation or unconnected supply, in a few seconds |
| `make check` | draws everything, runs the rule script, the antenna check, the integration run, the Python tests and `signoff run` on every configuration in `signoff/`, side by side, the whole DAC's first and with a job for every core |
| `make dr2`, `make dr4`, `make dr6` | the design-review runs (switch on-resistance, pair headroom, power-down current by branch), outside CI |
| `make fault_model` | the model bench at typical on a copy of the project with the string fault planted, printing the transistor INL and the model's INL, outside CI |
| `make transitions` | settling of all 4032 ordered code transitions at slow_cold, eight chunks side by side, outside CI |
| `make crossings` | each block's shortest bench and the settle bench at the three corner crossings, outside CI |
| `make records` | the model's long records: 10,000 model parts a corner trimmed by `feltap/trim.py`, the model bench with the transistor settle block (`model_settling`), the model's ranking of every transition, and its noise spectrum, outside CI |
| `make plots` | the trim-word sweep, the datasheet curves from the last `make check` and the layout pictures (needs matplotlib) |
| `.ci/run` | installs what CI uses, runs `make check`, prints `signoff/pending`, and fails on SIGNOFF FAIL or a failing test |

A whole `.ci/run` on a clean clone of 8a3d628 with an empty HOME took 677 s of wall time and 79.5 minutes of CPU time on this machine's 8 cores, every configuration ending in SIGNOFF PASS. `.ci/run` prints both. The aim is at most 15 minutes and 90 CPU minutes for this macro alone, so that a second macro's configuration fits beside it in 30 minutes. The run on bcec0ed, before the lean bias, took 1659 s and 183 CPU minutes. Two later clean-clone runs took 777 s and 91.7 CPU minutes (62a4d32, which changed only the documents) and 797 s and 94.6 CPU minutes (676985e, with the sweeps below at 10 points a code, every row's figure the same as at 8a3d628). A fourth, on 2199f50, which changed only the documents again, took 802 s and 95.2 CPU minutes. The machine had slowed meanwhile: one ngspice run of the inl bench's deck took 12.6 s of CPU time alone on the idle machine before the first run and 16.1 to 19.1 s after the third. The wall time stays under 15 minutes in all four, and the CPU time over 90 minutes in the last three is listed in `signoff/pending`.

The savings since then are below. The design notes (Benches and measurement) give what each one moved: the operating-point levels by under 1e-10 V, the model's slews by up to 0.6 % and its worst settling by up to 0.2 ns.

- Each planted fault fails a row of its own block's configuration, the shortest bench its slip fails, instead of rerunning the whole DAC's inl, stability or wakeup bench at every corner and sample.
- The bias puts 148 unit fingers on BN instead of 268, so the macro extracts to 584 devices instead of 645.
- The inl and model benches take their 64 codes from one DC sweep that moves the code pins from code to code, instead of an operating point a code that fell back to gmin stepping every time. The inl bench took 50 s of CPU time a sample at typical before (884f8ee) and 15 s after (7de28bc), and the model bench 39 s after. At 10 points a code instead of 20 the inl bench's deck took 12.6 s against 14.3 s. The model bench's buffer step takes steps of up to 0.5 ns with interpolated crossings.
- The trim bench solves each of its points once, and the staircase starts on its first level.
- `make check` starts the whole DAC's configuration first, with a job for every core.

The CPU time of one run of each bench of the whole DAC at typical, from `signoff sim signoff/feltap.toml BENCH --corner typical --samples 2 -j 1` at bcec0ed (before) and at 0a8e99e (after the fault moves, the gmin options, the trim and the staircase changes, still with the earlier bias), each divided by the runs it made, with its extraction:

| bench | runs in a CI run | CPU time before (s) | CPU time after (s) |
|---|---|---|---|
| model | 30 | 105 | 46 |
| inl | 30, and 30 more under the string fault before | 69 | 30 |
| trim | 90 | 11.2 | 3.8 |
| staircase | 3 | 142 | 67 |
| settle | 3, and 3 in the macro's configuration | 175 | not run again |
| wakeup | 3, and 3 under the clamp fault before | 152 | not run again |
| power | 2 | 35 | not run again |
| stability | 3, and 3 under the Miller fault before | 23 | not run again |
| noise | 1 | 4 | not run again |

The datasheet plots are made by `doc/plots.py`, which needs matplotlib (not used by CI).

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, the top level `feltap.sp` and the Verilog port view `feltap.v`; `generate.py` types out the string and the core |
| `ip/layout/` | one layout script per block and the assembly script of the macro, `feltap.py` |
| `lef/` | the macro's LEF, written by `ip/layout/feltap.py` |
| `flow/` | the OpenROAD script of `make integrate` and its Verilog top |
| `bench/` | ngspice testbenches, the shared fixture and code sweep (`fixture.sp`, `code_sweep.sp`), the command benches `trim.py`, `model.py` and `dr6_branch.py` with their shared ngspice session (`session.py`), the records script `records.py`, and the configurations of the all-transitions run and the crossings; `sequences.py` types out the settle and all-transitions decks |
| `feltap/` | measurement code (`measure.py`), the production trim procedure (`trim.py`), the error, settling and noise model (`model.py`), the layout rule script (`rules.py`) and the antenna check (`antenna.py`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole DAC, of each drawn block and of the macro, the locked limits and the pending list |
| `doc/` | datasheet, model records, design review, design notes, and `plots.py`, which makes the datasheet's curves and pictures |

## Open items

`signoff/pending` holds two gaps of the kit's DRC deck, which our rule script (`make rules`) stands in for. The kit's LU.b flags only N+ areas that lie wholly beyond 20 um of every tie, and its wide-line space rules miss two wide lines facing each other. It also lists the 7-bit mode, whose locked limits are in `signoff/feltap7.limits.toml` and which no configuration runs yet, and the CI's CPU time, over its 90 minute aim in three of four clean-clone runs (above).

Released from power-down to code 0, OUT rises 3.23, 3.36 and 2.99 LSB above its final value at typical, slow_cold and fast_hot (wakeup bench, CI run above), and up to 3.78 LSB over 10 samples at slow_cold. The stretch row `wakeup_overshoot` aims at 2 LSB and gates nothing, so it is listed in `signoff/pending` with these figures. A wider clamp and a slower release of the hold did not bring it under 2 LSB (`doc/notes.md`).

The model's settling is a ranking tool and no row depends on it. It reads the mid-scale carries up to 6 ns short of the transistors and the mid-scale steps up from code 0 at fast_hot 11 to 14 ns short (`doc/datasheet.md`, figures from the revision with only the core drawn).

The unit test in which a model of another transistor sample must fail the 0.2 LSB agreement is a listed miss (a strict xfail in `tests/test_model.py`). The drawn units match to about 0.55 %, so two samples differ by far less than 0.2 LSB.
