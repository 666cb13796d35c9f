# Design notes

Failures met while building the first cut, each with its cause and fix.

## Blocks

**Trim unit mismatch too large.** A 1u/2u sink unit in weak inversion gave about 7 % current sigma, against the 3 % the zero-code budget allows, because its gm/Id was near 27. The unit is now 0.4u/14u at gm/Id near 13, about 2.2 % at typical by the Pelgrom estimate and 1.8 to 2.6 % over three mismatch seeds of the 31 units.

**PMOS VSG grows with finger width.** A single 40 um finger of the input pair needed 0.52 V of VSG, 5 um fingers only 0.35 V. The pair is drawn as 5 um fingers to keep the tail in saturation at the top code at slow_cold.

**Pair VSD at the limit at code 0.** With the pair at L = 0.5 um, pair VSD at code 0 at fast_hot and trim word 0 came to 0.150 V, exactly the DR4 limit. The output NMOS is close to triode with OUT near 0.1 V, which lifts LA. A 1 um pair brought it to 0.173 V.

**Trim step and bandwidth moved with the longer pair.** The lower gm of the 1 um pair gave 1.44 mV a word and 13 MHz of GBW. The reference diode and the BP leg went from 120 to 134 unit fingers (1.28 mV a word at typical) and the Miller capacitor from 1.2 to 1.0 pF.

**Phase margin at fast_hot.** With 1.0 pF the margin at fast_hot fell to 59.9 degrees. The nulling resistor went from 7 to 12 squares (about 1.9 to 3.2 kohm), which gave 64.8 degrees on the block testbench.

**OUT overshoot on release.** In power-down LA is held at VSS, while it sits at 0.35 V when active at slow_cold. After release the first stage pulls LA down as long as OUT is below TOUT, so only the Miller capacitor, dragged up by OUT, can lift LA. OUT rose to about VREFL + 1.1 x V(LA), 0.47 V against its final 0.378 V, which is 22.5 LSB at slow_cold (3.1 LSB at typical and 1.9 LSB at fast_hot, where LA sits lower). The mirror diode LB stayed at 0.03 V until 30 ns after the peak. We now hold the clamp closed and tie LA to LB after PD falls, so the first stage charges LA and the Miller capacitor to the load's bias while OUT is still clamped. The largest rise over all wake-up windows is now 0.65 LSB, and wake-up takes 385 ns at slow_cold, up from 265 ns. Released to code 0 (a run outside the bench), OUT still rises 2 to 8 LSB above its word-0 value at slow_cold. Of that, 3.6 LSB is the clamp level VREFL itself against the word-0 output, and up to 4 LSB is OUT sitting above VREFL while the buffer pushes against the clamp during the hold. A wider clamp would halve the second part, and it was left at 2 um.

**Start-up hold and the operating point.** The first hold timer charged a node from a BP mirror, so that node rested at VDD when active. Gmin stepping then flipped HOLD on its way to the solution, the stability bench's operating point failed at slow_cold (word 0, code 63), and the transient fallback latched OUT at VDD. The timer node WAIT now discharges from a BN mirror and rests at VSS when active.

**Hold released too early.** A hold driven through one inverter from a slow ramp opened the clamp over 10 to 15 ns, and a short timer released it with LA still 40 to 80 mV low, which left 8 to 14 LSB of overshoot. The hold now ends about 300 to 330 ns after release, when LA is within 13 mV of its active level, and PDB and HOLD come from two inverters for a sharp edge.

**Nulling resistor and vmax.** ngspice warned that the nulling resistor exceeded vmax at slow_cold. The kit's rppd card sets no vmax, so the r3_cmc default of 9.9e9 V applies, and the warnings only appeared on diverging Newton iterates before the operating point converged. In the settle and wake-up transients the resistor sees at most 146 mV across it and 0.38 V to its body, 43 uA in its 1 um width. The SG13G2 process specification (Rppd section) gives a current-density limit of 1.2 mA/um and no voltage rating, so the device stays inside every figure the kit gives.

**Power-down current by branch.** At fast_hot, 98 of the 134 nA come from the core's drivers. About half of that is gate tunnelling of the pass switches on the gate lines held high, 0.83 nA a 2u/0.3u gate.

**Trim figures moved with the new devices.** Adding devices to the bias and buffer shifts the mismatch draws, so the ten samples are different parts. Full-scale error at fast_hot went from -0.345 to -0.396 LSB at worst, while the nominal output did not change.

## Benches and measurement

**Settling against the ideal code voltage.** A first settling measure compared OUT with the ideal tap voltage and failed at trim words 0 and 31, which move OUT by up to 20 mV on purpose. Settling is now measured against the value at the end of each window.

**Phase margin of a loop with leading phase.** With the planted Miller fault, the loop phase rose to +160 degrees at the crossing and the margin read 331 degrees, a pass. The margin is now the distance of the crossing phase from -180 degrees, so that loop reads 16.6 degrees and fails.

**Shared ngspice without its start-up file.** The trim bench drives ngspice as a shared library, which read no .spiceinit and so had no PSP models (`Unknown model type pspnqs103va`). The bench now loads the kit's OSDI files itself before sourcing the deck.

**Singular-matrix warning taken as a failure.** The trim bench first treated ngspice's `Warning: singular matrix` as a failed operating point. At slow_cold, -40 C, sample 6 that warning came from a wild Newton step on the nulling resistor's node, and gmin stepping then converged. The bench now fails on errors and aborted analyses only, as the deck benches do.

**Control-language vectors after an analysis.** Vectors made with `let` after `op` belong to that analysis's plot and vanish from view after the next `ac` (`&supply: no such variable`). Loop state and the supply level are kept in the const plot.

**Noise input source.** `.noise` refuses an input source with no AC value. The noise bench sets `ac = 1` on the VREFH source by `alter` before the analysis, so the fixture itself carries no AC source that would upset the loop-gain bench.

**Const vectors in the stability deck.** `let const.low = 0` after `op` failed (`&const.low: no such variable`), so every trim `alter` was lost. The deck now makes its const vectors before the first analysis, while const is the current plot.

**Failed operating point in the loop-gain deck.** A transient fallback cannot close the loop, because the 1 GH break holds INM. A non-converging operating point therefore gives a dead loop (-194 dB), and the measurement refuses it rather than reading a margin.

**Six-digit times in generated decks.** `:g` formatting would have rounded the all-transitions edges (126.2505 us) onto their neighbours. Code times are now printed to 0.1 ns and window edges to nine digits.

**Small steps slowed by the extracted core.** With the extracted wiring capacitance, 31 to 32 at slow_cold and word 0 went from 11.7 ns on the schematic to 33.6 ns, and the worst transition of the all-transitions run from 55.9 to 56.7 ns. The full-scale steps, limited by the buffer's slew, stayed the worst.

## Layout

**Metal1 area at the driver input.** The via pad on the first inverter's gate contact came to about 0.06 um², under the 0.09 um² minimum (M1.d), at all six drivers. The pad is now widened to the left, away from the output stripe.

**Metal2 notch at the gate-line jogs.** The horizontal jog from each driver output to its gate line stopped at the edge of the vertical wire instead of its centre, which left a 0.12 um neck (M2.a). The jog now runs from centre to centre with the wire's half width added at both ends.

**String in the core's own configuration.** The on-resistance bench first included the string, which has no layout, so signoff held the core's row open with the string as an unlaid cell. The bench now feeds the top tap from the string's Thevenin equivalent at code 63 (0.3953 V behind 492 ohm) and ties every other tap to VREFL, so it measures the core alone.

**The kit's deck and our rule script disagree on two cases.** Our script measures LU.b as the largest Euclidean distance from any point of N+ outside NWell to a substrate tie. The kit's deck flags only N+ areas that lie wholly beyond 20 um of every tie, so a long N+ area whose far end is 25 um out passes the kit and fails ours. The kit's wide-line space rules (M1.e, Mn.e, Mn.f, TM2.bR) check a layer against its own wide part with shielding on, so two wide lines facing each other are not flagged. Both were seen with the kit's `run_drc.py` on small test layouts. Our script turns shielding off and runs on the drawn core in CI. Like the kit, it takes a run as one pair of facing edges, so a jog on the facing side splits a run, and that case is a listed miss in `tests/test_rules.py`.

## Model

**Tap 0 has no source resistance.** The first tree ladder took the tap's Thevenin resistance from the string, which is zero at code 0, and divided by it. The string and tree are now one network whose ends are the driven VREFL and VREFH pins, so no tap is a special case.

**A ladder from the selected tap missed the carries.** The first settling model was the RC ladder from the selected tap to TOUT, with each path node starting at the voltage its previous code left on it. It put 31 to 32 at 0.7 ns, against 32.6 ns for the transistors at slow_cold. A transient of the whole circuit showed why: at a carry every node of the tree changes tap, and the gate lines hand their switches' channel and overlap charge to the string as they move. The taps near mid-scale fell by over 200 mV as the complement lines fell, rose about 50 mV above their level as the true lines rose a nanosecond later, and came back in about 30 ns. The model now solves the whole string and tree (126 nodes) between line moves, with the charge of a rising gate (4 to 7.5 fC a switch) and each line's delay taken from the core block in the same session.

**Charge handed over at one instant.** With each line's charge given at its mid-point, the string dipped far deeper in the model than in the circuit and had recovered before the true lines rose, so 32 to 31 read 5.7 to 12.7 ns against about 37 ns at slow_cold. The core block now also measures each line's edge, and the model hands the charge over in four parts across it. 32 to 31 then read 32.8 ns against 37.2 ns (slow_cold, no mismatch), and the rank correlation over the 4032 transitions rose from 0.88 to 0.92.

**Threaded BLAS on a loaded machine.** The records first took over 15 minutes for the 4032 transitions, because each 126-node eigenproblem spread over every core while the benches used them too (0.33 s an eigh). The feltap package and the records script hold BLAS to one thread, and the 4032 transitions take about 90 s.

**Noise plots in one session.** After `.noise` ngspice leaves the integrated-noise plot current, and a second `.noise` in the same session gets new plot numbers. The model bench takes the name of the current plot and steps back one to reach the spectrum, instead of naming noise1.
