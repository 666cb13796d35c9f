Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the specification and the plan alone. The table keeps each finding with its failing case, severity, fix and the test or run that covers it now. Figures are from the schematic. Those of the rows come from the signoff run of ``signoff/feltap.toml`` made with this table, and those of the two design-review runs from ``make dr2`` and ``make dr4``.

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
     - The power bench prints both currents in both windows. At fast_hot: 68.36 uA and 10.11 uA active, 0.127 uA and 0.0105 uA in power-down.
   * - DR2
     - A minimum-size pass switch is nearly off at the top tap at slow_cold, so the top codes never settle.
     - serious
     - Switches are 2u/0.3u, chosen from an on-resistance sweep of one switch at 0.395 V and slow_cold.
     - ``make dr2`` (bench ``dr2_switch``, code 63, slow_cold) draws 1 uA through the tree. Each level's switch reads 1.70 to 1.80 kohm against 3 kohm, with the top tap at 0.3947 V. The settle bench's 0 to 63 steps settle in 69.1 ns or less at slow_cold.
   * - DR3
     - The model and the transistors compared on unrelated mismatch draws fail ``model_agreement`` on about one seed in eight.
     - serious
     - The model bench must take the tap voltages from the whole circuit's own run in the same ngspice session.
     - Not built yet. The model, its bench and the unit test with a string from another draw are on the pending list.
   * - DR4
     - At code 0 at fast_hot the pair drains and the second stage sit near the edge of saturation, so the offset drifts after a 27 C trim.
     - serious
     - Pair at 1 um, NMOS load at an inversion coefficient near 0.45 on 1 um, second stage at the load's length and current density.
     - ``make dr4`` (bench ``dr4_pair``, code 0, fast_hot). Pair VSD is 0.173 and 0.187 V at word 0, 0.191 and 0.198 V at word 16, 0.203 and 0.208 V at word 31, against 0.15 V. V(LB) - V(LA) is -13.2, -7.8 and -5.0 mV. The trim bench at fast_hot at -40, 27 and 85 C gives a trimmed zero-code error of -0.98 to 0.75 mV.
   * - DR5
     - The slew budget left out the trim sinks' share of the tail current.
     - minor
     - The settle and wakeup benches run at trim words 0, 16 and 31.
     - Settle worst 69.1 ns (slow_cold) and wakeup worst 264.6 ns (fast_hot, word 0) over all three words.
   * - DR6
     - A long NMOS that holds VDD in power-down leaks more than a short one, which would eat the power-down budget.
     - minor
     - The BP leg is opened by a 0.13 um series switch, the IBIAS path by a series switch, and BN and BP are pulled off.
     - ``pd_current`` at fast_hot reads 0.127 uA against 1 uA. The run that prints the power-down current branch by branch is not built yet.
   * - DR7
     - Small trim units add up to 1.2 mV at the mid-scale carry.
     - minor
     - The 31 units are equal 0.4u/14u devices, each its own instance, about 2.2 % sigma by the Pelgrom estimate.
     - ``tests/test_trim.py`` holds offsets just either side of the carry, which land on the nearest word. The run that reads code 0 at words 15 and 16 for each seed is not built yet.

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
