Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the specification and the plan alone. The table keeps each finding with its failing case, severity, fix and the test or run that covers it. The figures of the first three tables were made on the revision with only the switch-tree core drawn, where every bench simulated the extracted core with the other four blocks from their schematics: the rows from the signoff run of ``signoff/feltap.toml`` of that revision, and the design-review runs from ``make dr2``, ``make dr4``, ``make dr6``, ``make transitions`` and ``make crossings``, each run once then. The first three tables' runs were not made again with every block drawn, and the figures of the same rows with every block extracted are in the README and ``doc/datasheet.md``. The fourth table's figures come from the runs with every block drawn, and the fifth table and the corner crossings each name their runs, all with every block drawn.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it gave
   * - DR1
     - A bench mirror on VDD keeps its 10 uA reference leg on the supply in power-down, so ``pd_current`` would read about 10.5 uA.
     - serious
     - IBIAS comes from a PMOS mirror on its own bench supply (``bench/fixture.sp``). ``pd_current`` is the VDD pin average in the power-down window and active power is VDD x (I(VDD) + I(IBIAS)).
     - The power bench prints both currents in both windows. At fast_hot: 68.36 uA and 10.11 uA active, 0.134 uA and 0.0105 uA in power-down.
   * - DR2
     - A minimum-size pass switch is nearly off at the top tap at slow_cold, so the top codes never settle.
     - serious
     - Switches are 2u/0.3u, chosen from an on-resistance sweep of one switch at 0.395 V and slow_cold.
     - ``make dr2`` (bench ``dr2_switch``, code 63, slow_cold, extracted core) draws 1 uA through the tree from the top tap at 0.3948 V. Each level's switch reads 1.70 to 1.80 kohm against 3 kohm, and the core's own row ``switch_on_resistance`` in ``signoff/feltap_core.toml`` holds the largest of them to 3 kohm at every corner. The settle bench's 0 to 63 steps settle in 70.1 ns or less at slow_cold.
   * - DR3
     - The model and the transistors compared on unrelated mismatch draws fail ``model_agreement`` on about one seed in eight.
     - serious
     - The model bench takes the tap voltages and OUT from the whole circuit's own run in the same ngspice session. Separate block simulations in that session give the buffer's input-range error, bandwidth, slew and noise, and the switches' on-resistance, capacitance, charge and line delays.
     - ``model_agreement`` in the signoff run: 0.0027 to 0.0050 LSB at typical, 0.0007 to 0.0020 LSB at slow_cold and 0.0070 to 0.0095 LSB at fast_hot over the 10 samples. In ``tests/test_model.py`` a model fitted to another draw of 1.5 % units (the spread this finding assumed) fails 0.2 LSB on 1 in 16 to 1 in 4 of 400 draws, and the same draw never does. The drawn units match to about 0.55 % (``unit_sigma_pct`` of the model bench), so two transistor samples differ by far less than 0.2 LSB. The test that a model of transistor sample 2 fails against sample 1 is kept as a strict xfail, a listed miss: the row alone can't tell a model of another draw at this matching.
   * - DR4
     - At code 0 at fast_hot the pair drains and the second stage sit near the edge of saturation, so the offset drifts after a 27 C trim.
     - serious
     - Pair at 1 um, NMOS load at an inversion coefficient near 0.45 on 1 um, second stage at the load's length and current density.
     - ``make dr4`` (bench ``dr4_pair``, code 0, fast_hot). Pair VSD is 0.173 and 0.187 V at word 0, 0.191 and 0.198 V at word 16, 0.203 and 0.208 V at word 31, against 0.15 V. V(LB) - V(LA) is -13.2, -7.8 and -5.0 mV. The trim bench at fast_hot at -40, 27 and 85 C gives a trimmed zero-code error of -0.98 to 0.75 mV.
   * - DR5
     - The slew budget left out the trim sinks' share of the tail current.
     - minor
     - The settle and wakeup benches run at trim words 0, 16 and 31.
     - Settle worst 70.1 ns (slow_cold, word 0, 0 to 63) and wakeup worst 385.1 ns (slow_cold, word 0, after a long sleep) over all three words.
   * - DR6
     - A long NMOS that holds VDD in power-down leaks more than a short one, which would eat the power-down budget.
     - minor
     - The BP leg is opened by a 0.13 um series switch, the IBIAS path by a series switch, and BN and BP are pulled off.
     - ``pd_current`` at fast_hot reads 0.134 uA against 1 uA. ``make dr6`` (bench ``dr6_branch``, fast_hot) finds every device with a terminal on VDD and prints its current in power-down: core 97.7 nA, buffer 15.8 nA, bias 15.3 nA, trim 5.7 nA, 134.43 nA in all against 134.44 nA at the pin. About half of the core's share is gate tunnelling of the pass switches whose gate lines are held high (0.83 nA a gate).
   * - DR7
     - Small trim units add up to 1.2 mV at the mid-scale carry.
     - minor
     - The 31 units are equal 0.4u/14u devices, each its own instance, about 2.2 % sigma by the Pelgrom estimate.
     - ``tests/test_trim.py`` holds offsets just either side of the carry, which land on the nearest word. The trim bench reads code 0 at words 15, 16 and 17 for every sample of the signoff run and prints the carry step less the trim step (``carry_error_mv``). Over the 10 samples at each corner it is -0.16 to +0.37 mV at 27 C and 1.2 V, inside the 0.43 mV budget line.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Answer
     - Test or run
   * - R2.1
     - Readings taken with the TRIM pins low (word 0) look 20 mV off to a procedure that assumes word 16, so the part ships trimmed to the wrong end.
     - Fixed. The tester file records ``trim_word``, and ``feltap/trim.py`` refuses a file with no word or any word but 16. The new word is computed from 16.
     - ``tests/test_trim.py`` refuses ``tests/cases/tester_word0.txt`` and ``tester_no_word.txt``. The trim bench writes its readings at word 16 into a tester file and trims through ``feltap/trim.py``.
   * - R2.2
     - No row checked that power-down pulls OUT to VREFL, so a clamp with its gate on VSS would pass every row.
     - Fixed. The wakeup bench enters power-down from active code 63 with OUT not forced, and the project's row ``pd_clamp`` requires OUT within 0.5 LSB of VREFL just before release.
     - ``pd_clamp`` reads 0.039 LSB at worst (fast_hot). The planted fault ``tests/faults/clamp_gate_low.patch`` ties the clamp gate to VSS and ``pd_clamp`` then reads 21 to 37 LSB at the three corners, a fail.

Review of the first cut
-----------------------

The first cut, built and signed off on the schematic, was reviewed against the specification. Each repair below has its failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - R3.1
     - Previous-code settling was shown on 9 of the 4032 ordered code transitions.
     - ``bench/sequences.py`` also types out a code sequence that visits every ordered pair of distinct codes once (an Eulerian circuit, 4033 codes at 250 ns, word 16), split into eight chunks that each start one code early. The three slowest transitions that the settle deck did not hold (1 to 63, 0 to 62, 2 to 63) joined it at words 0, 16 and 31.
     - ``make transitions`` at slow_cold with the extracted core measured 4032 transitions in 6.5 min of wall time. The slowest were 0 to 63 (56.7 ns), 1 to 63, 0 to 62, 2 to 63 and 63 to 0 (55.3 ns), all held by the settle deck, where the settling row reads 70.1 ns at worst (word 0).
   * - R3.2
     - Every wake-up window followed only 2 us of power-down, so no row covered a long sleep between bursts.
     - The wakeup bench starts with PD high at time zero from the power-down operating point and releases to code 63 at 0.5 us.
     - Window ``sleep_release``: 385.1, 366.0 and 349.2 ns at slow_cold, typical and fast_hot. The bench prints how far TAIL and LB move before the release (below 1 nV), so the start is the DC state.
   * - R3.3
     - On release at slow_cold OUT overshot by up to 22.5 LSB. LA starts from VSS in power-down and the first stage can only pull it down while OUT is below the tap, so only the Miller capacitor, dragged up by OUT, lifted it.
     - Start-up hold. After PD falls the clamp stays closed and a switch ties LA to LB until a timer node (WAIT, discharged from BN into a MIM capacitor) has run down, about 300 to 330 ns. The first stage charges LA and the Miller capacitor to the output stage's bias while OUT is still clamped.
     - ``overshoot_lsb`` of the wakeup bench: 0.023, 0.068 and 0.653 LSB at slow_cold, typical and fast_hot, and at most 0.64 LSB at the crossings. Wake-up grew from 264.6 to 385.1 ns at worst. Released to code 0 instead (a run outside the bench), OUT still rises 2 to 8 LSB above its word-0 value at slow_cold (``doc/notes.md``).
   * - R3.4
     - The trim step in the datasheet came from a testbench that was not kept.
     - The trim bench prints code 0 at word 17 less word 16 in the same session, at 27 C and 1.2 V and at the corner's own supply and temperature, and ``STEP_V`` in ``feltap/trim.py`` is the typical mean.
     - At 27 C and 1.2 V over 10 samples: 1.221 to 1.278 mV at typical (mean 1.258), 1.248 to 1.309 mV at slow_cold and 1.192 to 1.250 mV at fast_hot.
   * - R3.5
     - ngspice warned that the nulling resistor exceeded its model's vmax in the settle transient at slow_cold.
     - None needed. The kit's rppd card sets no vmax (the model's default is 9.9e9 V), and the warnings came only from Newton iterates before the operating point converged.
     - Settle and wakeup at slow_cold: at most 146 mV across the resistor and 0.38 V to its body, 43 uA in its 1 um width against the 1.2 mA/um of the process specification (Rppd section).
   * - R3.6
     - The loop gain was checked at trim word 16 only, while the trim moves both first-stage currents.
     - The stability bench runs codes 0, 32 and 63 at words 0, 16 and 31, and the row takes the worst of the nine loops.
     - ``phase_margin`` 67.6 deg at worst (fast_hot, word 0, code 32), 73.1 at typical and 77.9 at slow_cold.
   * - R3.7
     - The current that the string draws from VREFH in power-down was not stated.
     - The power bench prints the VREFH current in both windows.
     - 9.36 uA at typical, 8.61 uA at slow_cold and 10.24 uA at fast_hot, the same active and in power-down.

Review of the extracted core and the model
------------------------------------------

The design with the drawn core and the model was reviewed again before the other four blocks were drawn. Each repair below has its failing case, the fix and the run that covers it, and the figures come from the signoff runs of every configuration made by ``.ci/run`` at a49a88e, with every block drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - DR8
     - A whole CI run took 1023 s with two configurations run one after another, and drawing the other blocks adds five more configurations and slower benches.
     - ``make check`` starts the signoff run of every configuration side by side (the whole DAC with half as many jobs again as cores, each block and the macro on two) and fails if any fails. The model bench's transistor settle block moved to the bench ``model_settling``, which only ``make records`` runs. The operating-point and transient benches use the KLU solver (``doc/notes.md``), the whole DAC's run gets half as many jobs again as cores, and the model bench's buffer step waits 0.3 us a level instead of 1 us (the same slew to the last digit at slow_cold). No row, corner, sample count or fault changed.
     - The wall time that ``.ci/run`` prints on a clean clone of 32c7613: 1854 s on this machine's 8 cores with seven configurations, against 1800 s, so this item is not met and stays in ``signoff/pending``. The whole DAC's signoff run takes 1239 s for its rows and 561 s for its faults, most of it in the model bench and in the inl bench's 30 samples under the string fault. The first run with every block extracted, before these changes, took 50 min on six cores.
   * - R4.2
     - Released from power-down to code 0 at slow_cold and word 16, OUT rose about 20 mV (4.3 LSB) above its final value during and after the start-up hold. No bench released to any code but 63.
     - The wakeup bench also releases to code 0 and to code 32 at word 16, and prints the largest rise of OUT over every release, taken above both its level at release and its final value. Wider clamps (4 and 8 um) and softer releases of the clamp and of the mirror tie were tried on the schematic and none brought it under 2 LSB, because most of it is LA's step at the end of the hold, which reaches OUT through the Miller capacitor. The cause and the trials are in ``doc/notes.md``, and the clamp stays at 2 um.
     - ``overshoot_lsb`` of the wakeup bench: 3.03, 3.78 and 5.18 LSB at typical, slow_cold and fast_hot, all from the release to code 0. The wakeup row, the worst of all six windows, reads 470.8 ns at worst.
   * - DR10
     - The kit's cap_cmim takes its top plate first, so ``xcomp OUT ZERO cap_cmim`` put the top plate on OUT, and the drawn capacitor with its bottom plate on OUT would fail LVS.
     - ``xcomp ZERO OUT cap_cmim``, drawn with the Metal5 bottom plate on OUT. The Miller fault's patch moved to the buffer's layout script.
     - LVS of ``signoff/feltap_amp.toml`` matches. ``phase_margin`` reads 66.1 deg at worst, and the Miller fault reads 8.6, 14.3 and 0.05 deg at the three corners, a fail.
   * - DR11
     - T0 of the string touched only its estimated wire load, so without it the schematic's T0 was an empty port.
     - T0 left the string's ports in ``ip/generate.py``, ``ip/feltap.sp`` and the stability bench. The string's VREFL end is the tap-0 line that abuts the core's T0.
     - LVS of ``signoff/feltap_string.toml`` and of the macro match.
   * - DR9
     - A code pin's first gates (0.234 um²) allow 47 um² of metal under the kit's Ant.b ratio of 200, less than a wire across the core, and TRIM0 allows 36 um². Nothing checked antennas.
     - An antenna diode on every D, TRIM and PD input, in the schematics and the drawing: P+ in NWell (dpantenna), because the kit's dantenna stops ngspice transients (``doc/notes.md``). The LEF gives each input's gate and diffusion area from the drawing. ``make antenna``, which ``make check`` runs, runs the kit's antenna deck on the macro as drawn and on a copy with a 500 um Metal2 stub on each of the 12 inputs, and fails on any error or a deck that can't run.
     - ``make antenna`` in CI: 0 errors as drawn and 0 with the stubs. The drawn core alone with the same stubs on its six code pins and no diodes gave 72 errors (Ant.b, Metal2 to TopMetal2), a run made while writing the check.

Review of the drawn macro
-------------------------

The macro with every block drawn was read again as at a design review, placed by an integrator's OpenROAD run and put through runs outside CI, which gave the four findings R5.1 to R5.4. The plan's answer to them was reviewed in turn (DR16 to DR20). Each row has its failing case, the fix and the run or test that covers it. Unless a row names another run, its figures come from the signoff runs made by ``.ci/run`` on a clean clone of 8a3d628, with every block drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run, and what it gave
   * - R5.1
     - Serious. Once the bias was drawn, wake-up took 470.8 ns at slow_cold against 385 ns before. The start-up hold (352 to 400 ns) had to outlast BN's rise, and BN carried the reference and the BP leg as 268 fingers of the 0.4u/14u trim unit, the 31 trim units and the hold's sinks, about 1,690 um² of gate and 1.86 pF of extracted wiring, charged by 10 uA. Magic listed each finger as a device (268 of the macro's 645), which slowed every bench.
     - A new bias (``ip/feltap_bias.sp`` and its layout script). BP comes from a short 4u/1u ratio mirror into a 20u/1u diode, so only the unit diode (148 fingers) and its replicas stay on BN. A PMOS leg of BP with the tail's own 20u/1u fingers feeds the unit diode through a switch. A kick from a second tail copy charges BN until 24 replica units on BN carry more than a 0.9u/1u pull-up from BP. The hold ends once a replica of a load finger on LB carries a third of its share, but not before a short timer (MIN) has run down, and a longer one (WAIT) ends it anyway. BN now carries 208 fingers (1,165 um² of gate) and 583 fF of extracted wiring in the macro, 364 fF of it in the bias.
     - Wakeup bench, rows ``wakeup`` (1 us) and ``wakeup_fast`` (250 ns): 186.3, 216.2 and 168.5 ns at typical, slow_cold and fast_hot, both met. It prints BN's rise and the hold: BN within 1 % of its final value after 144.8, 153.1 and 150.0 ns, the hold 132.3, 157.1 and 120.2 ns. Outside CI, ``signoff sim signoff/feltap.toml wakeup --corner slow_cold,fast_hot --samples 10`` at 7de28bc gave 199.2 to 223.5 ns at slow_cold and 160.6 to 171.3 ns at fast_hot. The bias's own configuration holds BN's rise and the hold under 170 ns at every corner (``bn_rise`` 140.1 to 148.9 ns, ``hold_time`` 117.7 to 151.3 ns). The macro extracts to 584 devices.
   * - R5.2
     - Minor. Released to code 0, OUT rose 3.0, 3.8 and 5.2 LSB above its final value at typical, slow_cold and fast_hot, mostly LA's step at the end of the hold.
     - Partly mended. With the lean bias BP comes up long before LA, and with the 2u clamp the row read 5.2, 5.7 and 4.5 LSB on the schematic bias. The clamp is now 8u, which brought it to 2.8, 3.2 and 2.5 LSB there. A slower fall of HOLD gained under 0.2 LSB (design notes). LA's step at the end of the hold is left. The stretch row ``wakeup_overshoot`` prints it, and ``signoff/pending`` lists it.
     - ``wakeup_overshoot``, a stretch row, missed: 3.23, 3.36 and 2.99 LSB at typical, slow_cold and fast_hot; 2.85 to 3.78 LSB at slow_cold and 2.44 to 3.35 LSB at fast_hot over the 10 samples of the run named in R5.1.
   * - R5.3
     - Serious. The whole DAC's signoff run was 1613 s of the CI run's 1659 s (183 CPU minutes), its tail the inl bench's 30 samples under the string fault. A second macro of the same weight would take CI to about 50 minutes.
     - Each planted fault fails a row of its own block's configuration: the string fault the string's tap error, the Miller fault the buffer's loop phase margin, the clamp fault the bias's ``bias_pd_clamp``. The inl and model benches take their codes from a DC sweep that moves the pins between codes, the staircase starts on its first level, the trim bench solves each point once, and the whole DAC's run starts first with a job for every core. The bias has 148 unit fingers on BN instead of 268.
     - ``.ci/run`` prints its CPU time beside its wall time: 677 s of wall time and 79.5 CPU minutes on 8 cores, every configuration ending in SIGNOFF PASS, against 1659 s and 183 CPU minutes at bcec0ed. Three later clean-clone runs took 777 s and 91.7 minutes (62a4d32), 797 s and 94.6 minutes (676985e) and 802 s and 95.2 minutes (2199f50), on a machine that ran the same ngspice deck up to half slower by then (README). The model moves with the string fault in ``make fault_model`` (outside CI): on a patched copy of 8a3d628 at typical without mismatch, 0.865 LSB of INL on the transistors and 0.867 LSB in the model.
   * - R5.4
     - Serious. An OpenROAD run with the kit's ihp-sg13g2 platform could not reach the macro's power: the rings lay under the Metal5 obstruction and a TopMetal1 obstruction over the whole block (PDN-0006, PSM-0069). No platform track crossed D2, TRIM1 or TRIM2, the size was 419.85 sites by 61.9 rows, and the stock flow put a buffer on OUT.
     - TopMetal1 straps 2.2 um wide over both rings, joined by TopVia1 and given as pins, with the TopMetal1 obstruction only over the MIM capacitors. Signal pins centred on the platform's tracks, the size a whole number of sites and rows (399 by 63), pin shapes on the kit's pin datatype. ``make integrate`` places the macro in a small top with std cells on D, TRIM and PD and builds the platform's grid onto the straps, OUT kept free of buffers by ``set_dont_touch``.
     - ``make integrate`` in ``make check``: 0 routing violations and no unrouted net, 0 antenna violations on each of the macro's 16 signal nets after repair_antennas put one diode on the top's D4 wire, no pin off its track, OUT joined to its port with no instance between, and VDD and VSS each connected by check_power_grid, in 1.9 s.
   * - DR16
     - The first budget lines were faster than BN's charge allows: a few diode fingers leave BN a time constant of about 150 ns at slow_cold, and LA's charge takes about 120 ns.
     - The unit diode keeps 148 fingers and only the BP leg leaves BN, so BP rises on its own short leg and LA charges beside BN's rise.
     - The wakeup bench's BN rise and hold, and ``wakeup_fast``, as in R5.1.
   * - DR17
     - A hold that ends when LA reaches its bias ends at once, since the tie holds LA equal to LB, or never.
     - The hold ends on a replica of a load finger reaching a third of its share after MIN, with WAIT as the latest end. The plan's 70 % never tripped in one slow_cold mismatch sample of ten and a half left the sense node hovering (design notes). LOADED latches once PDB rises, so LB's moves while active can't bring the hold back.
     - The wakeup bench's six windows at every corner, in CI and in the 10-sample run of R5.1, every one settled within 250 ns; ``wakeup_overshoot`` as in R5.2.
   * - DR18
     - A short-channel BP leg would make the trim step, which follows the unit current over the tail's, move with process and supply.
     - The unit diode is fed from a PMOS leg of BP with the tail's own 20u/1u fingers, so the unit current's ratio to the tail's is one of long devices and the short mirror only sets their common level.
     - Trim bench, step at 27 C and 1.2 V over the 10 samples: 1.19 to 1.28 mV at typical, 1.18 to 1.27 mV at slow_cold and 1.20 to 1.29 mV at fast_hot, the process corners within 0.02 mV of each other. The trim rows are met at every corner (``zero_code_trimmed`` -0.77 to 0.77 mV over the three temperatures, against ±4 mV).
   * - DR19
     - TopMetal1 straps as wide as the 3 um rings would stand 1 um apart against TM1.b's 1.64 um.
     - Straps 2.2 um wide centred on the rings, 1.8 um apart, with two rows of TopVia1 along every side.
     - DRC of ``signoff/feltap_macro.toml``: 0 errors. ``make integrate`` connects the platform's grid to both straps (R5.4).
   * - DR20
     - 120 CPU minutes for feltap alone would not fit two macros in 30 minutes of CI.
     - The aim is 90 CPU minutes for feltap alone, with the longest runs started first and the wall time of the whole side-by-side run as the gate.
     - ``.ci/run`` on a clean clone with an empty HOME: 677 s and 79.5 CPU minutes at 8a3d628, 777 s and 91.7 minutes at 62a4d32, 797 s and 94.6 minutes at 676985e and 802 s and 95.2 minutes at 2199f50, the whole DAC's configuration started first each time. The wall time is under 15 minutes in all four, the CPU time over 90 minutes in the last three, which stood in ``signoff/pending`` until fb4b880, where feltap's configurations took 57.1 CPU minutes alone (README). feltap7's configuration was timed later (DR8 in the table of the 7-bit mode).

Corner crossings
----------------

``make crossings`` runs each block's shortest bench, and the settle bench, once without mismatch at three crossings of the specification's ranges: fast transistors and hot at the low supply (ff_low_hot: ff, 1.08 V, 85 C), slow transistors with fast passives and cold (ss_bcs_cold: ss, bcs, 1.08 V, -40 C), and fast transistors with slow passives and hot (ff_wcs_hot: ff, wcs, 1.32 V, 85 C). slow_cold itself runs in CI. The figures are from its run at 8a3d628, with every block extracted, which took 20 CPU minutes. Every block kept working and every row held, apart from the overshoot's stretch row, which missed its 2 LSB aim at all three as it does at the CI corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_low_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - switch on-resistance, largest level (kohm)
     - 1.50
     - 1.80
     - 0.94
   * - INL without mismatch (LSB)
     - 0.025
     - 0.012
     - 0.021
   * - worst settling (ns)
     - 66.0
     - 61.5
     - 66.6
   * - wake-up, worst window (ns)
     - 178.4
     - 197.7
     - 186.5
   * - BN within 1 % of its final value (ns)
     - 146.4
     - 153.5
     - 150.5
   * - start-up hold (ns)
     - 122.9
     - 153.0
     - 124.4
   * - overshoot on release, worst window, the release to code 0 included (LSB)
     - 2.66
     - 3.43
     - 2.86
   * - phase margin, worst of nine loops (deg)
     - 69.2
     - 67.7
     - 73.9
   * - zero-code error after trim, nominal part (mV)
     - -0.12
     - 0.08
     - -0.11
   * - active power (uW)
     - 100.0
     - 88.0
     - 131.9
   * - power-down current (uA)
     - 0.076
     - 0.0006
     - 0.132

The 7-bit mode
--------------

feltap7 was built from the plan's section on the 7-bit mode, with the review's findings DR8 and DR12 to DR15 on it. Two more came up while building it (R6.1 and R6.2). Unless a row names another run, its figures come from ``signoff run signoff/feltap7.toml -j 8`` at 21ed625 on this machine alone, with the 7-bit string and core drawn and extracted as well as the three blocks of feltap. That run ended OPEN, with model_agreement as the only open item.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run, and what it gave
   * - DR8
     - With feltap7 and its block configurations beside feltap's, a CI run no longer fits in 30 minutes at feltap's old CPU time.
     - ``make check`` starts both whole DACs' runs first, each with a job for every core, and every other configuration beside them. The model bench of feltap7 waits for the 7-bit model. The inl benches and feltap's model bench sweep the codes at 5 points a code instead of 10, which gave the same levels to 50 pV (feltap7 at typical and fast_hot, two samples each) and took a third less time. No row, corner, sample count or fault was dropped.
     - feltap7's configuration alone took 1014 s of wall time and 94.7 CPU minutes on 8 cores at 21ed625, before the sweep change (README, with the time of each bench). The whole ``.ci/run`` on a clean clone of fb4b880 with an empty HOME, every configuration of both macros side by side, took 1418 s of wall time and 148.6 CPU minutes, against 1800 s, every row's figure the same as in the run alone. A second one on af26305 took 1407 s and 145.4 CPU minutes.
   * - DR12
     - The buffer's input-range error at the top code is about -0.8 LSB of 7 bits after trim, which an offset trim can't remove.
     - None in this step. The stretch row prints it as missed, and ``signoff/pending`` lists it. More loop gain at the top code is where it would be won.
     - ``full_scale_trimmed``, a stretch row, missed: -0.825, -0.755 and -0.886 LSB at worst at typical, slow_cold and fast_hot (fast_hot at 85 C, sample 2), 24 of the 90 values outside ±0.5 LSB.
   * - DR13
     - 128 units of 250 ohm make the 6-bit string's 32 kohm, so the 7-bit string draws over 10 uA at fast_hot.
     - The 7-bit unit is 2 um by 1.66 um of rppd, 249.5 ohm at typical, so both strings draw the same current. The datasheet states it for both.
     - ``signoff/feltap7_string.toml`` prints the VREFH current at every corner: 9.30 to 9.32 uA at typical, 8.56 to 8.58 uA at slow_cold and 10.16 to 10.18 uA at fast_hot over 10 samples. The power bench of feltap7 reads 9.38 uA at typical and 10.22 uA at fast_hot, the corners at which it runs.
   * - DR14
     - A resolution parameter alone gives the model a 7-level path where feltap7 has 5 switches.
     - Not built in this step. The 7-bit model, with the segment size, the subtree, the segment switches and the decoder's delays, comes with the assembled macro.
     - Open. ``feltap7:spec:model_agreement`` and the model's ranking of the transitions are in ``signoff/pending``.
   * - DR15
     - The two parts' spans differ by 0.8 %, inside the ±5 % span check, so a mislabelled tester file would be trimmed as the wrong part.
     - The tester file names the part's code count (``codes = 64`` or ``128``) and carries the full-scale reading under its code (``code_63_v`` or ``code_127_v``). ``feltap/trim.py`` takes the count of the part under trim and refuses, naming the file, a file without the count, with another count, with the other part's full-scale key, or with a span that doesn't fit.
     - ``tests/test_trim.py``: a 7-bit file given as a 6-bit part and the reverse are both refused with the file named, on the command line too, and known offsets on a 7-bit part land on the nearest word. In the signoff run, ``zero_code_trimmed`` reads -0.97 to 0.95 mV over 90 values, and the trim step at 27 C and 1.2 V 1.17 to 1.27 mV over the three corners.
   * - R6.1
     - The first 7-bit staircase sat at 0.74 V. ngspice 45 leaves an instance's node unconnected when it stands past about the 98th place and has the name of a ``.param`` of the deck, and every bench sets ``.param vdd`` and ``.param vrefl``. The core's VDD was its 137th port and T0 (VREFL) its 138th.
     - feltap7_core takes VDD, VSS, the code pins, TOUT and T0 first, and its other taps upward (design notes).
     - The staircase rows: ``function_typical`` 0.498 LSB, ``function_corners`` 0.566 LSB at worst (fast_hot).
   * - R6.2
     - The first decoder made before it broke at 7 to 6 and 7 to 0: the old segment's gate fell 0.29 to 0.50 ns after the new one rose at typical, because the true lines of D6 to D4 lag their complements by an inverter on about 200 um of line.
     - The decoder's input inverters are doubled to 1.2u/2.4u, as D0's, and each gate's pull-up is 0.5u/3u.
     - ``break_before_make`` of ``signoff/feltap7_core.toml``: at least 0.78, 0.90 and 0.69 ns between the old switch turning off and the new one turning on at typical, slow_cold and fast_hot, each gate taken against the lower end of its own switch.

feltap7 at the corner crossings
-------------------------------

``make crossings`` also runs feltap7's benches once without mismatch at the same three crossings, from ``bench/crossings7.toml``, with the 7-bit string and core and the three blocks of feltap extracted. The figures are from its run at ac511ee (the circuit of 21ed625). Every row held, apart from the two stretch rows that miss at the CI corners too: the overshoot of the release to code 0, and the full-scale error after trim, which the nominal part meets at the crossings (-0.49 LSB at worst) but the mismatch samples miss at the CI corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_low_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - switch on-resistance at code 127, largest switch (kohm)
     - 1.51
     - 1.83
     - 0.94
   * - INL without mismatch (LSB)
     - 0.039
     - 0.024
     - 0.132
   * - worst settling (ns)
     - 81.3
     - 68.5
     - 73.7
   * - wake-up, worst window (ns)
     - 183.1
     - 200.6
     - 193.0
   * - BN within 1 % of its final value (ns)
     - 146.4
     - 153.5
     - 150.5
   * - start-up hold (ns)
     - 122.9
     - 153.0
     - 124.4
   * - overshoot on release, worst window, the release to code 0 included (LSB)
     - 5.31
     - 6.84
     - 5.70
   * - phase margin, worst of nine loops (deg)
     - 70.4
     - 69.0
     - 75.1
   * - zero-code error after trim, nominal part (mV)
     - -0.11
     - 0.08
     - -0.11
   * - full-scale error after trim, nominal part (LSB)
     - -0.49
     - -0.23
     - -0.49
   * - active power (uW)
     - 100.1
     - 88.0
     - 132.0
   * - power-down current (uA)
     - 0.131
     - 0.001
     - 0.237
