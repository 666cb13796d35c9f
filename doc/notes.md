# Design notes

Failures met while building the first cut, each with its cause and fix.

## Blocks

**Trim unit mismatch too large.** A 1u/2u sink unit in weak inversion gave about 7 % current sigma, against the 3 % the zero-code budget allows, because its gm/Id was near 27. The unit is now 0.4u/14u at gm/Id near 13, about 2.2 % at typical by the Pelgrom estimate and 1.8 to 2.6 % over three mismatch seeds of the 31 units.

**PMOS VSG grows with finger width.** A single 40 um finger of the input pair needed 0.52 V of VSG, 5 um fingers only 0.35 V. The pair is drawn as 5 um fingers to keep the tail in saturation at the top code at slow_cold.

**Pair VSD at the limit at code 0.** With the pair at L = 0.5 um, pair VSD at code 0 at fast_hot and trim word 0 came to 0.150 V, exactly the DR4 limit. The output NMOS is close to triode with OUT near 0.1 V, which lifts LA. A 1 um pair brought it to 0.173 V.

**Trim step and bandwidth moved with the longer pair.** The lower gm of the 1 um pair gave 1.44 mV a word and 13 MHz of GBW. The reference diode and the BP leg went from 120 to 134 unit fingers (1.28 mV a word at typical) and the Miller capacitor from 1.2 to 1.0 pF.

**Phase margin at fast_hot.** With 1.0 pF the margin at fast_hot fell to 59.9 degrees. The nulling resistor went from 7 to 12 squares (about 1.9 to 3.2 kohm), which gave 64.8 degrees on the block testbench.

## Benches and measurement

**Settling against the ideal code voltage.** A first settling measure compared OUT with the ideal tap voltage and failed at trim words 0 and 31, which move OUT by up to 20 mV on purpose. Settling is now measured against the value at the end of each window.

**Phase margin of a loop with leading phase.** With the planted Miller fault, the loop phase rose to +160 degrees at the crossing and the margin read 331 degrees, a pass. The margin is now the distance of the crossing phase from -180 degrees, so that loop reads 16.6 degrees and fails.

**Shared ngspice without its start-up file.** The trim bench drives ngspice as a shared library, which read no .spiceinit and so had no PSP models (`Unknown model type pspnqs103va`). The bench now loads the kit's OSDI files itself before sourcing the deck.

**Singular-matrix warning taken as a failure.** The trim bench first treated ngspice's `Warning: singular matrix` as a failed operating point. At slow_cold, -40 C, sample 6 that warning came from a wild Newton step on the nulling resistor's node, and gmin stepping then converged. The bench now fails on errors and aborted analyses only, as the deck benches do.

**Control-language vectors after an analysis.** Vectors made with `let` after `op` belong to that analysis's plot and vanish from view after the next `ac` (`&supply: no such variable`). Loop state and the supply level are kept in the const plot.

**Noise input source.** `.noise` refuses an input source with no AC value. The noise bench sets `ac = 1` on the VREFH source by `alter` before the analysis, so the fixture itself carries no AC source that would upset the loop-gain bench.

## Layout

**Metal1 area at the driver input.** The via pad on the first inverter's gate contact came to about 0.06 um², under the 0.09 um² minimum (M1.d), at all six drivers. The pad is now widened to the left, away from the output stripe.

**Metal2 notch at the gate-line jogs.** The horizontal jog from each driver output to its gate line stopped at the edge of the vertical wire instead of its centre, which left a 0.12 um neck (M2.a). The jog now runs from centre to centre with the wire's half width added at both ends.

**String in the core's own configuration.** The on-resistance bench first included the string, which has no layout, so signoff held the core's row open with the string as an unlaid cell. The bench now feeds the top tap from the string's Thevenin equivalent at code 63 (0.3953 V behind 492 ohm) and ties every other tap to VREFL, so it measures the core alone.

**The kit's deck and our rule script disagree on two cases.** Our script measures LU.b as the largest Euclidean distance from any point of N+ outside NWell to a substrate tie. The kit's deck flags only N+ areas that lie wholly beyond 20 um of every tie, so a long N+ area whose far end is 25 um out passes the kit and fails ours. The kit's wide-line space rules (M1.e, Mn.e, Mn.f, TM2.bR) check a layer against its own wide part with shielding on, so two wide lines facing each other are not flagged. Both were seen with the kit's `run_drc.py` on small test layouts. Our script turns shielding off and runs on the drawn core in CI. Like the kit, it takes a run as one pair of facing edges, so a jog on the facing side splits a run, and that case is a listed miss in `tests/test_rules.py`.
