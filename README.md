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

feltap7 is the 7-bit mode for a second threshold over the same span (one LSB is 2.34375 mV, code 127 gives 0.3977 V). It uses the buffer, trim and bias as drawn, with a 128-unit string of its own and a segmented tree: 8 segments of 16 taps, each with a 4-level subtree on D3 to D0, joined to TOUT by segment switches that a one-hot decoder of D6 to D4 drives. Its string and core are drawn and signed off, and `signoff/feltap7.toml` holds it to every row of the specification at its own LSB. Its assembled macro, LEF, model and datasheet come in a later step.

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

The clean-clone run of fb4b880, with feltap7's configurations beside these, gave the same figure for every row. Outside CI, the wakeup bench with 10 mismatch samples at slow_cold and fast_hot woke in at most 223.5 ns (`doc/datasheet.md`).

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

## Results of feltap7

Figures from the signoff run of `signoff/feltap7.toml` made by `.ci/run` on a clean clone of fb4b880, which ends in SIGNOFF OPEN with model_agreement as its only open item. Every bench simulated the extracted 7-bit string and core with the extracted buffer, trim and bias. The LSB is feltap7's own (2.34375 mV), and the mismatch rows ran 10 samples at each corner.

| row | limit | worst figure | where |
|---|---|---|---|
| function_typical, staircase error over 128 codes | at most 2 LSB | 0.498 LSB | typical |
| function_corners | at most 2 LSB | 0.566 LSB | fast_hot |
| inl, end-point fit with mismatch | at most 0.5 LSB | 0.202 LSB | fast_hot |
| zero_code_trimmed | within ±4 mV | -0.97 mV | fast_hot, 85 C |
| settling, worst transition to 0.5 LSB (1.17 mV) | at most 300 ns | 79.2 ns | slow_cold, word 0, 127 to 0 |
| wakeup, PD release to code 127, worst window | at most 1000 ns | 222.4 ns | slow_cold |
| active_power | at most 150 uW | 110.0 uW | typical |
| pd_current | at most 1 uA | 0.237 uA | fast_hot |
| phase_margin | at least 55 deg | 67.2 deg | fast_hot |
| model_agreement | at most 0.2 LSB | not run, open | the 7-bit model comes later |
| zero_code_untrimmed (stretch) | within ±20 mV | 5.11 mV | slow_cold, 85 C |
| noise (stretch) | at most 300 uV rms | 88.7 uV rms | typical |
| full_scale_trimmed (stretch) | within ±0.5 LSB | -0.886 LSB, missed | fast_hot, 85 C |
| wakeup_fast (own row) | at most 250 ns | 222.4 ns | slow_cold |
| pd_clamp (own row) | at most 0.5 LSB | 0.020 LSB | fast_hot |
| wakeup_overshoot, releases to codes 0 and 64 included (own stretch row) | at most 2 LSB | 6.75 LSB, missed | slow_cold |

The full-scale stretch row misses as the plan foresaw: the buffer's input-range error at the top code is about -0.8 LSB of 7 bits after trim, and an offset trim can't remove it. The wake-up overshoot is feltap's, twice as many LSB at 7 bits. Both are in `signoff/pending`. The power-down current is 0.1 uA above feltap's, the decoder's leakage at fast_hot. The planted fault `tests/faults/core7_decoder_swapped.patch`, which gives each of two decoder rows the other's code lines in the drawn core so that segments 2 and 3 swap places, is caught by function_typical at 16.4 LSB, and by LVS of the core's own configuration.

| configuration | row | limit | worst figure |
|---|---|---|---|
| `signoff/feltap7_string.toml` | largest tap error against the end-point line, 10 samples a corner | at most 0.25 LSB | 0.107 LSB (slow_cold) |
| `signoff/feltap7_core.toml` | largest switch on-resistance on the path from T127 at code 127 | at most 3 kohm | 1.83 kohm (slow_cold) |
| | break-before-make, old segment switch off to new one on, over the decoder bench's segment changes | at least 0 ns | 0.69 ns (fast_hot) |

Both block configurations end in SIGNOFF PASS with zero DRC errors in the kit's deck and an LVS match. Our rule script and the kit's antenna deck run on both drawings in `make check`: LU.b 4.1 um on the core and no N+ in the string, and no antenna error on either. `doc/design_review.rst` has DR8 and DR12 to DR15 with where each stands, the two findings made while building feltap7, and feltap7 at the corner crossings. `doc/datasheet.md` describes the two blocks and gives the settling run of `make transitions7`.

![The drawn 7-bit core: taps on the left, the eight subtrees, the segment switches and decoder beside TOUT](doc/core7_layout.png)

## Ports

The ports, the pins of the LEF and the operating conditions are in `doc/datasheet.md`. In short: VDD and VSS, the string ends VREFH and VREFL, the 10 uA reference IBIAS, the code D5 to D0, the trim word TRIM4 to TRIM0, PD (active high) and OUT into 1 pF. The LEF, the GDS labels and `ip/feltap.v` all name the bus bits as separate pins (D0, TRIM0), as the SPICE netlist does.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and its shared library, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, KLayout with the kit's PCells, OpenROAD with the ORFS platform ihp-sg13g2 under `$FLOW_HOME`, and Python 3.11 with numpy, pytest and the klayout module. Only a run whose last line reads SIGNOFF PASS is signed off. Nine of the ten configurations end in SIGNOFF PASS today. feltap7's ends in SIGNOFF OPEN, because its model_agreement row waits for the 7-bit model. Of the rows left in `signoff/pending`, two are gaps of the kit's DRC deck, for which our own rule script stands in, one is a refusal of `signoff sim` over several corners on the strings' benches, two are the overshoot of the release to code 0 in each macro, which misses the 2 LSB aim of its stretch row, one is feltap7's full-scale error after trim, another stretch row, and four are the parts of feltap7 that come in a later step (its model row, its assembled macro, its datasheet and the model's ranking of its transitions).

| command | what it does |
|---|---|
| `make` | types out the regular netlists, draws every block and the macro and runs the whole DAC at typical (the staircase), printing its figures |
| `make layout` | draws the five blocks and feltap7's string and core into `build/gds/` and assembles the macro into `build/gds/feltap.gds` and `build/lef/feltap.lef` |
| `make lef` | copies the LEF just written to `lef/feltap.lef`, after a change of the drawing (the macro's configuration fails while the two differ) |
| `make rules` | measures LU.b and the wide-line space rules on every block and on the macro with our own script |
| `make antenna` | the kit's antenna deck on the macro, as drawn and with a 500 um Metal2 stub on every input, and on feltap7's drawn core and string |
| `make integrate` | places the committed LEF in a small OpenROAD top of the ORFS platform (`flow/`), builds the platform's power grid onto its straps, routes it on one thread and fails on any violation or unconnected supply, in a few seconds |
| `make check` | draws everything, runs the rule script, the antenna check, the integration run, the Python tests and `signoff run` on every configuration in `signoff/`, side by side, the two whole DACs' first and each with a job for every core |
| `make dr2`, `make dr4`, `make dr6` | the design-review runs (switch on-resistance, pair headroom, power-down current by branch), outside CI |
| `make fault_model` | the model bench at typical on a copy of the project with the string fault planted, printing the transistor INL and the model's INL, outside CI |
| `make transitions` | settling of all 4032 ordered code transitions at slow_cold, eight chunks side by side, outside CI |
| `make transitions7` | feltap7's settling at slow_cold over every transition into and out of codes 0 and 127, the steps across the segment edges and 500 more drawn with a fixed seed, eight chunks side by side, outside CI |
| `make crossings` | each block's shortest bench and the settle bench at the three corner crossings, for both macros, outside CI |
| `make records` | the model's long records: 10,000 model parts a corner trimmed by `feltap/trim.py`, the model bench with the transistor settle block (`model_settling`), the model's ranking of every transition, and its noise spectrum, outside CI |
| `make plots` | the trim-word sweep, the datasheet curves from the last `make check` and the layout pictures (needs matplotlib) |
| `.ci/run` | installs what CI uses, runs `make check`, prints `signoff/pending`, and fails on SIGNOFF FAIL or a failing test |

A whole `.ci/run` on a clean clone of fb4b880 with an empty HOME, with the configurations of both whole DACs, of the assembled macro and of the seven drawn blocks side by side, took 1418 s of wall time and 148.6 minutes of CPU time on this machine's 8 cores, against the 1800 s that a CI run may take. feltap's configuration ended after 16.3 minutes and feltap7's after 22.7. Every configuration ended in SIGNOFF PASS, except feltap7's, which ended OPEN on its model row alone, and every row's figure was the same as in feltap's run at 8a3d628 and feltap7's run alone at 21ed625. `.ci/run` prints the wall and CPU time. A second clean-clone run, on af26305, after the 7-bit core's drawing took the 6-bit core's drawing helpers (the same GDS of both cores by XOR), took 1407 s and 145.4 CPU minutes and gave the same figure for every row.

Before feltap7 joined, a whole `.ci/run` on a clean clone of 8a3d628 with an empty HOME took 677 s of wall time and 79.5 minutes of CPU time, every configuration ending in SIGNOFF PASS. The aim was at most 15 minutes and 90 CPU minutes for this macro alone, so that a second macro's configuration fits beside it in 30 minutes. The run on bcec0ed, before the lean bias, took 1659 s and 183 CPU minutes. Two later clean-clone runs took 777 s and 91.7 CPU minutes (62a4d32, which changed only the documents) and 797 s and 94.6 CPU minutes (676985e, with the sweeps below at 10 points a code, every row's figure the same as at 8a3d628). A fourth, on 2199f50, which changed only the documents again, took 802 s and 95.2 CPU minutes. The machine had slowed meanwhile: one ngspice run of the inl bench's deck took 12.6 s of CPU time alone on the idle machine before the first run and 16.1 to 19.1 s after the third. The wall time stayed under 15 minutes in all four, and the CPU time over 90 minutes in the last three stood in `signoff/pending` until fb4b880. There, with the code sweeps at 5 points a code, `signoff run signoff/feltap.toml -j 8` alone on the idle machine took 45.8 CPU minutes (365 s of wall time), and the configurations of its five blocks and of the assembled macro 11.3 CPU minutes more, run side by side, 57.1 minutes in all against the 90 minute aim.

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

feltap7's configuration alone, `signoff run signoff/feltap7.toml -j 8` at 21ed625 with nothing else on the machine, took 1014 s of wall time and 94.7 CPU minutes, and ended OPEN as in CI. The CPU time of one run of each of its benches at typical, from `signoff sim signoff/feltap7.toml BENCH --corner typical --samples 2 -j 1` at 07b893a, the eight run side by side, each divided by the runs it made, with its extraction:

| bench | runs in a CI run | CPU time a run (s) | CPU minutes in a CI run |
|---|---|---|---|
| inl | 30 | 58.2 | 29.1 |
| trim | 90 | 13.7 | 20.6 |
| settle | 3 | 285.1 | 14.3 |
| staircase | 3, and 1 under the decoder fault | 197.8 | 13.2 |
| wakeup | 3 | 249.9 | 12.5 |
| stability | 3 | 53.3 | 2.7 |
| power | 2 | 60.2 | 2.0 |
| noise | 1 | 8.4 | 0.1 |

These add up to 94.5 CPU minutes. The settle deck then walked 14 transitions a block, six fewer than since 21ed625. The inl benches of both macros now sweep at 5 points a code instead of 10, which gave the same levels to 50 pV and took 30 s a run against 47 s for feltap7 (`signoff sim` of both decks side by side at typical and fast_hot, two samples each, at 2389476). feltap's model bench sweeps at 5 points too, and printed the same figures to the last digit on two samples at typical.

The datasheet plots are made by `doc/plots.py`, which needs matplotlib (not used by CI).

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, the top levels `feltap.sp` and `feltap7.sp` and the Verilog port view `feltap.v`; `generate.py` types out both strings and both cores |
| `ip/layout/` | one layout script per block (the string script draws both strings) and the assembly script of the macro, `feltap.py` |
| `lef/` | the macro's LEF, written by `ip/layout/feltap.py` |
| `flow/` | the OpenROAD script of `make integrate` and its Verilog top |
| `bench/` | ngspice testbenches, the shared fixture and code sweep (`fixture.sp`, `code_sweep.sp`), the command benches `trim.py`, `model.py` and `dr6_branch.py` with their shared ngspice session (`session.py`), the records script `records.py`, the configurations of the all-transitions runs and the crossings, and feltap7's decks in `bench/feltap7/`; `sequences.py` types out every deck that the two macros differ in only by their codes, for both, and the all-transitions decks into `build/` |
| `feltap/` | measurement code (`measure.py`), the production trim procedure (`trim.py`), the error, settling and noise model (`model.py`), the layout rule script (`rules.py`) and the antenna check (`antenna.py`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of both whole DACs, of each drawn block and of the macro, the locked limits and the pending list |
| `doc/` | datasheet, model records, design review, design notes, and `plots.py`, which makes the datasheet's curves and pictures |

## Open items

`signoff/pending` holds two gaps of the kit's DRC deck, which our rule script (`make rules`) stands in for. The kit's LU.b flags only N+ areas that lie wholly beyond 20 um of every tie, and its wide-line space rules miss two wide lines facing each other. `signoff sim` refuses the strings' tap benches over two or more corners because their decks use no {vdd}, while `signoff run` accepts them, so the strings' corners are simulated one at a time while designing. The list also holds feltap7's two missed stretch rows (Results of feltap7), and the parts of feltap7 that come with its model and macro in a later step: model_agreement, which has no bench yet and leaves `signoff/feltap7.toml` OPEN, the assembled macro with its LEF and integration run, its datasheet, and the model's ranking of every 7-bit transition with the transistor run of its 500 slowest.

Released from power-down to code 0, OUT rises 3.23, 3.36 and 2.99 LSB above its final value at typical, slow_cold and fast_hot (wakeup bench, CI run above), and up to 3.78 LSB over 10 samples at slow_cold. The stretch row `wakeup_overshoot` aims at 2 LSB and gates nothing, so it is listed in `signoff/pending` with these figures. A wider clamp and a slower release of the hold did not bring it under 2 LSB (`doc/notes.md`).

The model's settling is a ranking tool and no row depends on it. It reads the mid-scale carries up to 6 ns short of the transistors and the mid-scale steps up from code 0 at fast_hot 11 to 14 ns short (`doc/datasheet.md`, figures from the revision with only the core drawn).

The unit test in which a model of another transistor sample must fail the 0.2 LSB agreement is a listed miss (a strict xfail in `tests/test_model.py`). The drawn units match to about 0.55 %, so two samples differ by far less than 0.2 LSB.
