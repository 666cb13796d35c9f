# Design notes

Failures met while building the first cut, each with its cause and fix.

## Blocks

**Trim unit mismatch too large.** A 1u/2u sink unit in weak inversion gave about 7 % current sigma, against the 3 % the zero-code budget allows, because its gm/Id was near 27. The unit is now 0.4u/14u at gm/Id near 13, about 2.2 % at typical by the Pelgrom estimate and 1.8 to 2.6 % over three mismatch seeds of the 31 units.

**PMOS VSG grows with finger width.** A single 40 um finger of the input pair needed 0.52 V of VSG, 5 um fingers only 0.35 V. The pair is drawn as 5 um fingers to keep the tail in saturation at the top code at slow_cold.

**Pair VSD at the limit at code 0.** With the pair at L = 0.5 um, pair VSD at code 0 at fast_hot and trim word 0 came to 0.150 V, exactly the DR4 limit. The output NMOS is close to triode with OUT near 0.1 V, which lifts LA. A 1 um pair brought it to 0.173 V.

**Trim step and bandwidth moved with the longer pair.** The lower gm of the 1 um pair gave 1.44 mV a word and 13 MHz of GBW. The reference diode and the BP leg went from 120 to 134 unit fingers (1.28 mV a word at typical) and the Miller capacitor from 1.2 to 1.0 pF.

**Phase margin at fast_hot.** With 1.0 pF the margin at fast_hot fell to 59.9 degrees. The nulling resistor went from 7 to 12 squares (about 1.9 to 3.2 kohm), which gave 64.8 degrees on the block testbench.

**OUT overshoot on release.** In power-down LA is held at VSS, while it sits at 0.35 V when active at slow_cold. After release the first stage pulls LA down as long as OUT is below TOUT, so only the Miller capacitor, dragged up by OUT, can lift LA. OUT rose to about VREFL + 1.1 x V(LA), 0.47 V against its final 0.378 V, which is 22.5 LSB at slow_cold (3.1 LSB at typical and 1.9 LSB at fast_hot, where LA sits lower). The mirror diode LB stayed at 0.03 V until 30 ns after the peak. We now hold the clamp closed and tie LA to LB after PD falls, so the first stage charges LA and the Miller capacitor to the load's bias while OUT is still clamped. The largest rise over all wake-up windows is now 0.65 LSB, and wake-up takes 385 ns at slow_cold, up from 265 ns. Released to code 0 (a run outside the bench), OUT still rises 2 to 8 LSB above its word-0 value at slow_cold. Of that, 3.6 LSB is the clamp level VREFL itself against the word-0 output, and up to 4 LSB is OUT sitting above VREFL while the buffer pushes against the clamp during the hold. A wider clamp was expected to halve the second part, but it did not get the overshoot under 2 LSB (see the release to code 0 below), and it was left at 2 um.

**Start-up hold and the operating point.** The first hold timer charged a node from a BP mirror, so that node rested at VDD when active. Gmin stepping then flipped HOLD on its way to the solution, the stability bench's operating point failed at slow_cold (word 0, code 63), and the transient fallback latched OUT at VDD. The timer node WAIT now discharges from a BN mirror and rests at VSS when active.

**Hold released too early.** A hold driven through one inverter from a slow ramp opened the clamp over 10 to 15 ns, and a short timer released it with LA still 40 to 80 mV low, which left 8 to 14 LSB of overshoot. The hold now ends about 300 to 330 ns after release, when LA is within 13 mV of its active level, and PDB and HOLD come from two inverters for a sharp edge.

**Nulling resistor and vmax.** ngspice warned that the nulling resistor exceeded vmax at slow_cold. The kit's rppd card sets no vmax, so the r3_cmc default of 9.9e9 V applies, and the warnings only appeared on diverging Newton iterates before the operating point converged. In the settle and wake-up transients the resistor sees at most 146 mV across it and 0.38 V to its body, 43 uA in its 1 um width. The SG13G2 process specification (Rppd section) gives a current-density limit of 1.2 mA/um and no voltage rating, so the device stays inside every figure the kit gives.

**Power-down current by branch.** At fast_hot, 98 of the 134 nA come from the core's drivers. About half of that is gate tunnelling of the pass switches on the gate lines held high, 0.83 nA a 2u/0.3u gate.

**Trim figures moved with the new devices.** Adding devices to the bias and buffer shifts the mismatch draws, so the ten samples are different parts. Full-scale error at fast_hot went from -0.345 to -0.396 LSB at worst, while the nominal output did not change.

**Overshoot on release to code 0.** The wakeup bench also releases to code 0 and to code 32 at word 16, and on the schematic blocks at slow_cold OUT rose 20.4 mV (4.35 LSB) above its final value on the release to code 0. Two things add up. During the hold the second stage's PMOS source turns on with BP about 100 ns before the first stage has brought LA up to the output stage's bias, and its current runs through the clamp to VREFL, which lifts OUT by the clamp's IR drop. At the end of the hold LA must still rise about 15 mV above LB, because at code 0 the output NMOS has only 0.1 V of drain and needs more gate than the diode gives it, and that step reaches OUT through the Miller capacitor. A wider clamp shrinks only the first part. In a deck of its own (schematic blocks, long sleep, word 16) the release to code 0 read 20.7, 15.8 and 14.8 mV at slow_cold with a 2, 4 and 8 um clamp, and 10.7, 9.9 and 9.6 mV at fast_hot, never under 2 LSB (9.4 mV). Softer releases did not get there either. A slow clamp release (hold inverter up to 14 um long, 8 um clamp) gave 12.9 mV at best, and a slow release of the mirror tie 14.3 to 15.7 mV. Getting under 2 LSB would need the hold to preset LA at its code-dependent level, which a tie to LB can't do, so the clamp stays at 2 um and the wakeup bench prints the overshoot of every release. The release to code 63, which the wake-up row times, is not affected.

**Load dummies leaked from LA.** The first drawn buffer tied each dummy of the mirror load to VSS at gate and source. At ff and 85 C one such 4u/1u device leaks about 31 nA at 0.25 V of drain, which moved the untrimmed zero-code error at fast_hot from 1.26 to 1.82 mV and the trimmed one from -0.11 to +0.45 mV (trim bench, no mismatch). The load dummies now have gate, drain and source on LA and the pair's dummies every terminal on TAIL, since a dummy on VDD in the TAIL well would forward-bias its junction by about 0.5 V at code 0. Both kinds are shorted devices, which LVS drops and the benches still simulate. Their gate capacitance on LA costs about 0.3 degrees of margin.

**Antenna diode model stops transients.** The kit's dantenna stops ngspice with "timestep too small" when its junction nears zero bias, which every edge of a PD, TRIM or D input brings about. With it on PD the hold bench aborted at typical and fast_hot, and the whole-DAC wakeup bench at fast_hot at the first release. A lone diode driven through 1 kohm failed at -40, 27 and 85 C for every edge from 0.5 to 100 ns, and no option helped. Taking out either the model's 0.7 us transit time or its soft breakdown lets the run through, so the model is the cause. Every input now has the kit's other antenna diode, dpantenna (P+ in an NWell on VDD), which runs cleanly on both edges and which the kit's antenna deck also counts as a protection diode.

**Hold lengthened by wiring.** The start-up hold at slow_cold went from 298 ns on the schematic to 400 ns with the bias extracted, and the wake-up row at slow_cold from 385 to 469 ns. Adding the extracted wiring to the schematic one piece at a time showed that BN's 1.52 pF adds 54 ns, mostly from the 67 BN lines of the reference columns running 0.2 um from the next row's VSS line, and WAIT's 11 fF adds 39 ns. The row keeps a wide margin, so the lines were left as drawn. Moving BN to Metal2 or spacing the VSS lines would win some of it back.

**Mismatch draws moved with the extracted string.** Magic lists the string's 66 rppd (units and dummies) in its own order, so the whole-DAC samples with the extracted string are different parts. INL at fast_hot went from 0.055 to 0.085 LSB at worst. With the same seeds the string alone reads 0.017 to 0.066 LSB as a schematic and 0.022 to 0.044 LSB extracted, so the change comes from the draw and not from the layout.

**Kick into BN ended late.** The first lean bias stopped BN's kick once four replica units on BN carried more than a 0.3u/1u PMOS on BP. DET only started to fall with BN already at its level, so the kick ran on for about 10 ns and BN overshot by 19 mV at slow_cold and 29 mV at fast_hot, which took another 60 to 80 ns to decay (schematic bias in the extracted macro, wakeup bench). Eight replica units against the same pull-up end the kick near a quarter of their final current and left 3 to 4 mV of overshoot. A weaker pull-up (0.3u/2u) ended the kick too early at fast_hot, where BN then crept up on the unit leg alone and took 157 ns to come within 1 %.

**Kick and hold slowed by the drawn bias.** Drawn with eight replica units, the bias put 18.6 fF of wiring on DET, and its 0.3u/1u pull-up of about 0.17 uA discharged it slowly, so the kick ran on and BN came within 1 % only after 173 to 197 ns in the bias block's own bench, over its 170 ns row, and after 182 to 209 ns in the wakeup bench. Wake-up read 195.8, 227.5 and 183.3 ns (typical, slow_cold, fast_hot). On the extracted netlist, 16 replicas against a 0.45u pull-up gave BN's rise in 148 to 153 ns, and 24 replicas against a 0.9u pull-up, about 0.5 uA for DET, in 128 to 139 ns. A faster KB gate and a smaller kick changed little. The bias is now drawn with 24 replicas and the 0.9u pull-up: BN rises in 145 to 153 ns in the wakeup bench (149 ns at worst in the bias block's bench) and wake-up reads 186.3, 216.2 and 168.5 ns. With the shorter rise the hold could end earlier, so MIN's MIM went from 2.5 to 1.8 um. The load replica's pull-up for half its share then left LOADED hovering at about 0.3 V at slow_cold, and one for a third (0.6u/1u) trips cleanly. The 1.8 um MIM's own TopMetal1 plate is 1.26 um wide, under TM1.a's 1.64 um, which the kit's deck flagged three times; the layout script now draws TopMetal1 over the whole plate at 1.64 um.

**Trim step grew with the lean bias.** With the unit diode at 134 fingers fed from a copy of the tail, the trim step at 27 C and 1.2 V came to 1.385 to 1.399 mV over the three process corners, against the 1.26 mV that `STEP_V` in `feltap/trim.py` assumes. The leg's drain sits at BN, about 0.3 V lower than the tail's, so its 1 um PMOS carries a few percent more, and the step follows the unit current over the pair's current. The diode is now 148 fingers (two columns of 74), which gave 1.256 to 1.269 mV over the three process corners (trim bench, schematic bias, no mismatch). The spread over process is half what the old reference diode gave.

**Power-down current of the first lean bias.** The first cut drew 191 nA at the VDD pin at fast_hot against 134 nA before. `make dr6` showed 72 nA in the bias, mostly the precharged sense nodes leaking through their long NMOS sinks (LOADED 25 nA through the 2u/1u load replica, DET 9 nA through the eight replica units), and 2 to 3 nA in each of nine minimum inverters and NANDs. A short switch on ENABLE now opens the sources of all the long sinks, one AOI gate replaces five gates of the hold logic, the unit leg has a series switch opened in power-down, and the logic PMOS are 0.2 um long, which leaks a third of 0.13 um at ff and 85 C (0.47 against 1.59 nA for a 0.3 um device). The pin now reads 132.5 nA, 13.5 nA of it in the bias (schematic bias with the other blocks extracted).

**Load replica too close to its share.** With the replica's pull-up set for 70 % of half a load finger's current, one of ten mismatch samples at slow_cold never tripped LOADED, so WAIT ended the hold at 198 ns and wake-up read 253 ns. At slow_cold LOADED fell slowly even without mismatch, a sign that the two currents nearly balanced there. The pull-up was then made 1u/1u, about half the replica's current, and the same sample woke in 189 ns (a third since, see the note on the drawn bias).

**Overshoot on release to code 0 with the lean bias.** BP now comes up within about 30 ns of PD's fall, long before the first stage has brought LA up, so at code 0 the second stage's source pushes its current through the clamp for most of the hold. With the 2 um clamp OUT sat up to 27 mV above VREFL during the hold at slow_cold, and the overshoot row read 5.2, 5.7 and 4.5 LSB (typical, slow_cold, fast_hot). An 8 um clamp brings the level during the hold down and the row to 2.8, 3.2 and 2.5 LSB. What is left is LA's step at the end of the hold, about 15 mV at slow_cold. A slower fall of HOLD (its NMOS 2 um and 6 um long) changed the row by less than 0.2 LSB, so HOLD keeps its 0.13 um inverter. The row is a stretch row and stays unmet.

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

**Extracted blocks slowed every bench.** With every block extracted the whole DAC has about 640 devices against about 300 in the schematics, because Magic gives each finger of the bias's 134-finger reference and leg, and of the buffer's pair and output stage, a device of its own. An operating point at slow_cold took 3.2 s against 0.65 s, and the first signoff run of the whole DAC took 50 min on six cores (240 min of CPU time). Each operating point still needs about 600 Newton iterations, because it falls back to gmin stepping, also when it starts from the previous code's solution in a DC sweep. The decks that run operating points and transients now use the KLU solver, which gives the same figures to about 1e-11 V and took 1.0 s against 3.2 s an operating point. .noise refuses KLU, so the noise bench and the model bench's noise runs keep Sparse. The model bench sources the whole circuit once for each solver, and a second source of the same header draws the same mismatch (checked on two samples, OUT and a tap equal to the last digit).

**Planted faults' builds collided in TMPDIR.** The kit's PCell library writes a file of fixed name into TMPDIR as it loads and removes it again. The three layout faults of the whole DAC are built side by side, and two of the builds failed when another one removed that file (`No such file or directory: '/tmp/via_stack_code_pre.py'`), which signoff counts as no catch. `make layout` now gives every klayout run a TMPDIR of its own.

**Power-down branches read with the wrong sign.** Run on the extracted blocks, `make dr6` first stopped on the trim's antenna diodes, which it had no current figure for, and then summed 14.3 nA less than the VDD pin. PSP names a device's drain and source by bias rather than by the netlist, and the extraction writes some fingers of the buffer's output source with VDD on the netlist drain, so those fingers were read with their sign turned. The bench now reads a channel end on VDD as the PSP drain of an NMOS and the PSP source of a PMOS, and sums the three junctions of each of the kit's antenna diodes. The branches then add up to the pin within 0.01 nA.

**Every operating point of the whole DAC fell back to gmin stepping.** On the extracted whole DAC the first Newton pass of an operating point never converged, from zero as well as from the previous code's solution, and ngspice went on to dynamic gmin stepping, about 370 iterations (a second) at typical. Nothing in the netlist floats. The string alone converges in 3 iterations, and tying the rppd body nets through 1e9 instead of 1e15 ohm, dropping the antenna diodes or loosening the tolerances left the count unchanged. The cause is that the kit's PSP and r3_cmc models are compiled Verilog-A without `$limit`, so ngspice limits no device voltage between iterations. A code driver's two inverters and the current-fed bias nodes (the IBIAS mirror, BN, BP) then take steps of volts and Newton wanders for its 100 iterations. The core alone with its driver lines held by ideal sources converged in 5 iterations, the whole DAC started at its solution by `.nodeset` in 9, and a DC sweep took 2 or 3 a point in nanovolt steps but still fell back once in 0.1 V steps of one code pin, near the inverters' threshold. Gmin stepping clears the solution before it starts, so the failed pass bought nothing. With its default factor of 10 between gmin steps the stepping itself took about 270 iterations, and about 100 with a factor of 3 (ngspice reports no failed gmin step in batch mode, so where the iterations went was not seen). The benches that run many operating points (inl, trim, model) now set `noopiter gminfactor=3 itl2=20`, the last being the iteration limit of each gmin step. The inl bench at typical then took 30 s of CPU time a sample against 69 s, with every level the same to 5e-11 V, and 35 s with the default `itl2` of 50. Factors of 2.5 and 4 did about as well as 3, and 2 and 10 worse. On the stability bench the same options moved single loop margins by up to 0.003 deg, though not the worst one, and saved no measurable time, so that bench keeps ngspice's default path. Nodesets for a new code converged in 20 iterations only with every driver line and every node of the bias, trim and buffer set from a solved code, and then only with OUT held at the old code's level, so they are not used.

**Every code of the inl and model benches fell back to gmin stepping.** With the lean bias the inl bench took about 50 s of CPU time a sample at typical (`signoff sim` of the inl bench, 2 samples, at 884f8ee), 65 gmin fallbacks for 64 codes, because a step of the code pins leaves Newton too far from the new solution (see the note above). Both benches now take the codes from one DC sweep of a source X, with each pin that differs between code k and k + 1 moving linearly as X goes from k to k + 1, so each point starts from a close solution, and they read the levels where X is whole. At typical the inl bench then took 15 s a sample with 1 to 3 fallbacks. At slow_cold a sample still fell back 12 to 24 times and took about 40 s; 40 points a code fell back 38 times and took 64 s, 10 points 28 times in 34 s, and a limit of 50 or 100 iterations a point instead of 20 changed nothing. The fallbacks came in the code changes with a carry and in those between the top codes, which the sweep split one code at a time showed, and moving the rising pins before the falling ones did not remove them. Both benches take 10 points a code (12.6 s at typical against 14.3 s with 20), and their sweeps end half a step past code 63, because with 10 points ngspice's rounding once dropped the last point. Every level of two samples at each corner stayed within 7e-11 V of the operating points' levels. The model bench took 39 s a sample at typical and printed every figure of two samples at each corner the same to its last printed digit but one.

**The buffer's step in the model bench took a third of its time.** Timed command by command at typical, the model bench spent 15 s of its 50 s on the buffer block's step transient, with steps of at most 0.2 ns, and read each slew at the first time point past 20 % and 80 %. Against a run with 0.05 ns steps and interpolated crossings, that read up to 0.5 % off. It now lets steps grow to 0.5 ns and interpolates the crossings, which gave the slews within 0.3 % of the 0.05 ns run in 5.0 s instead of 11.3 s. Over two samples at each corner the slews moved by at most 0.6 % and the model's worst settling by at most 0.2 ns.

**A transient that starts on its first level.** The staircase held code 0 for 1.3 us, although the transient starts at code 0's operating point and OUT stayed within 1e-11 V of it. The codes now start at 0.3 us. The levels are read at the end of each 300 ns dwell, where OUT has long settled, so the staircase lets the error control take steps up to 5 ns instead of the 1 ns print step. The 64 levels moved by at most 60 nV and the figure by at most 2e-6 LSB. The same step on the settle bench moved settling times by up to 12 ns, so the settle and wakeup decks keep their 1 ns. The model bench's buffer step likewise rises at 50 ns instead of 0.3 us.

**Planted faults on the longest bench.** A `[[fault]]` reruns its row at every corner and sample. The string fault reran the 30 inl samples of the whole DAC, about 32 minutes of CPU time and the tail of every CI run, and the Miller fault the stability bench at three corners. Each now fails the row of its own block's configuration: the string's tap error and the buffer's loop phase margin.

## Layout

**Metal1 area at the driver input.** The via pad on the first inverter's gate contact came to about 0.06 um², under the 0.09 um² minimum (M1.d), at all six drivers. The pad is now widened to the left, away from the output stripe.

**Metal2 notch at the gate-line jogs.** The horizontal jog from each driver output to its gate line stopped at the edge of the vertical wire instead of its centre, which left a 0.12 um neck (M2.a). The jog now runs from centre to centre with the wire's half width added at both ends.

**String in the core's own configuration.** The on-resistance bench first included the string, which has no layout, so signoff held the core's row open with the string as an unlaid cell. The bench now feeds the top tap from the string's Thevenin equivalent at code 63 (0.3953 V behind 492 ohm) and ties every other tap to VREFL, so it measures the core alone.

**The kit's deck and our rule script disagree on two cases.** Our script measures LU.b as the largest Euclidean distance from any point of N+ outside NWell to a substrate tie. The kit's deck flags only N+ areas that lie wholly beyond 20 um of every tie, so a long N+ area whose far end is 25 um out passes the kit and fails ours. The kit's wide-line space rules (M1.e, Mn.e, Mn.f, TM2.bR) check a layer against its own wide part with shielding on, so two wide lines facing each other are not flagged. Both were seen with the kit's `run_drc.py` on small test layouts. Our script turns shielding off and runs on the drawn core in CI. Like the kit, it takes a run as one pair of facing edges, so a jog on the facing side splits a run, and that case is a listed miss in `tests/test_rules.py`.

**Vias in the string current path.** The first drawn string carried each link between units on Metal3 through two Via1/Via2 stacks, which put four single vias in series with every 500 ohm unit: 9 ohm each nominal in Magic's extraction and 5 to 20 ohm over its corners. A capacitance-only extraction hides that resistance and its mismatch. The string current now runs on Metal1 links, each tap's Metal3 line carries no current and only senses, and VREFL and VREFH enter their end links away from the tap-0 stack.

**Floating rppd bodies.** Magic gives each rppd body a net of its own, with about 0.85 fF to VSS and 0.18 fF to each head, and signoff ties each such net to ground through 1e15 ohm. A tap then carries about 0.84 fF to VSS against the 5 fF first estimated, and the settle row at slow_cold did not move.

**The string's outline is checked by a test.** The planted string fault draws unit 3 twice as long, which widens the block to 10.01 um. A layout script that refused a wrong outline would stop the fault's `make layout` before inl could fail, so `tests/test_string_layout.py` checks the outline and the 64 tap-line ends on the built GDS instead.

**Spare position of the trim array.** The 4 x 8 array holds 31 units and one spare, whose gate stays on its row's BN line to keep the row alike. LVS does not drop it as a shorted dummy, so the trim schematic has it as `xspare`. The dummy rows, wholly on VSS, are dropped.

**DRC on the first cuts.** Buffer: the hold PMOS left its pSD 0.24 um from the output source's (pSD.b, 0.31 um) and was moved 0.2 um, and the hold NMOS drain's lone via had too little Metal1 and Metal2 (M1.d, M2.d). Trim: the antenna diodes sat 0.96 um from the well tie's nBuLay (NBL.e), the VSS tie's pSD 0.27 um from the switch gates (pSD.j), and a gate via pad was under minimum area (M1.d). Bias: the BP diode's gate-contact poly came within 0.04 um of the switch gates above it (Gat.b), L-shaped joins left necks (M2.a, M3.a), via stacks and a lone pad were under minimum area (M1.d, M2.d), and a via on the BP bar came too close to a source stripe (M1.b). Each was moved or widened.

**klayout -r drops the exit message.** Run by `klayout -zz -r`, a script that calls `sys.exit("text")` exits with status 0 and prints nothing, so a layout script that failed that way let `make layout` go on. Every layout script now prints its message to stderr and exits 1.

**Blocks placed by their outline.** The first assembly placed each block by the lower left corner of its bounding box. The core's NWell reaches 0.24 um left of its origin, so the core landed 0.24 um right and its tap lines missed the string's by that much. Blocks are now placed by their own origin, which the string's tap lines were drawn against. A block mirrored to hang below the channel was first placed upside down above it, which the macro's picture showed.

**VREFL's via onto the channel.** The first assembly left out the Via4 where VREFL's riser meets its Metal5 track, so the clamp's source in the bias was cut off from VREFL. LVS of the macro reported it as one NMOS source missing from VREFL.

**BN wiring of the redrawn bias.** In the first bias every row of the reference columns had a Metal1 BN line along its whole length, 0.2 um from the next row's VSS line, and BN carried 1.52 pF. The redrawn bias takes each finger's gate and drain to a Metal2 BN line in its column through two vias beside the gate tab, and each source to the column's tie through a stub under 1 um long, so no BN line runs beside a VSS line. The extracted bias (`signoff extract signoff/feltap_bias.toml feltap_bias` on f225a53) has 327.6 fF on BN in all, 310.5 fF of it to VSS. Most of that is the 148 fingers' own gate poly outside the channel, which we did not split out.

**Replica gates and NAND gates left open.** The first extraction of the redrawn bias left three groups of gates on nets of their own. The replica column had no BN line, because the script drew lines only for the nets of the column's drains, and the KB NAND's PMOS gates stopped short of their fingers, because the PCell's w is the width of all fingers together (w=1.2u with ng=2 gives 0.6 um fingers). Every column now gets its BN line, and the gate poly starts at the PCell's finger height.

**Notches and gaps in the redrawn bias.** The kit's deck flagged a 0.175 um notch (M2.b) where a 0.2 um BN line ran between 0.29 um via pads near the BN track's via, so the array's lines are drawn 0.29 um wide. Two Via2 on one track 0.29 um apart (V2.b) were moved onto one line. The PMOS PCells each draw pSD 0.18 um beyond their active area, which leaves gaps under 0.31 um (pSD.b) between devices 0.4 to 0.5 um apart, so one pSD box covers the PMOS row. Metal1 under 0.09 um2 (M1.d) at two gate contacts with a via and on the drain of the 0.3 um wide DET source was widened. A Metal1 line widened for a 0.2 um PMOS drain left a notch beside the NMOS drain's via (M1.b), and the PDB jog sat 0.1 um from its Metal3 stack's pad, so the jog is now as tall as the pad.

## Integration

**Macro grid blocked by our own obstruction.** The first LEF gave the supplies only as the Metal5 rings and obstructed TopMetal1 over the whole block, so a macro grid in OpenROAD stopped with "[ERROR PDN-0006] VDD on Metal5 is blocked by obstructions on TopMetal1", and check_power_grid then found the macro unconnected (PSM-0069). The rings now carry 2.2 um TopMetal1 straps with two rows of TopVia1, the straps are the supply pins, and TopMetal1 is obstructed only over the two MIM capacitors, grown by 1.64 um.

**Pins between the tracks.** In the same run no platform track crossed D2, TRIM1 or TRIM2, and the size was 419.85 sites by 61.9 rows. That run still routed every pin, but a pin off its track leaves the router fewer access points, and where it falls moves with every redraw of a block. The assembly script now snaps each pin to the nearest track, counted from the macro's origin, with a jog of at most half a pitch inside the band, and grows the rings' right and top sides until the size is a whole number of 3.36 um by 3.78 um. With the previous LEF at the same placement, the pin check of `make integrate` finds all 16 pins off their tracks.

**Macro grid as an island.** A macro grid with TopMetal2 stripes of its own joined them to the straps, but the stripes stopped at the macro's edge, and the core grid is cut around the macro, so check_power_grid reported every supply shape of the macro unconnected (PSM-0038, PSM-0069). The macro grid now has no stripes and `-grid_over_boundary`, so the platform's own TopMetal2 stripes cross the macro and its connect rule drops TopVia2 onto the straps.

**The port view hid the macro.** With `ip/feltap.v` read beside the top, OpenROAD took feltap as an empty module of the hierarchy rather than the LEF's macro, so the top had no instance dac to place. `make integrate` reads the top alone, and the script stops with a message when dac is not the macro.

**Antenna violation on a port wire.** The first routed top had one antenna violation, on the wire from the D4 port to its input buffer, which is the top's net and not the macro's. The script runs repair_antennas after global routing, as the platform's own flow does, which put one diode there. The macro's 16 nets had no violation either way.

## feltap7

**A port cut off by a parameter's name.** The first 7-bit staircase sat at 0.74 V. Every gate of the core read 0 V in the operating point, although the core alone switched as it should. ngspice 45 leaves an instance's node unconnected when it stands past about the 98th place of the instance line and has the name of a `.param` of the deck. Every bench sets `.param vdd`, and the core's VDD was its 137th port. With the supplies first, T0 (VREFL, also a parameter's name) at the end was cut off the same way, and the whole tree floated at code 0. feltap7_core now takes VDD, VSS, the code pins, TOUT and T0 ahead of the other taps, which run upward. The 6-bit core has only 73 ports and is not affected.

**Made before broken.** The first decoder switched the new segment on before the old one off at 7 to 6 and 7 to 0, by 0.50 and 0.29 ns at typical. The old segment is released when its true lines fall, while the new one is selected by a complement line rising, and the true lines of D6 to D4 lag their complements by one inverter on about 200 um of line. The 0.5u/0.5u pull-up on each gate held the rise back by only about 0.2 ns. The decoder's input inverters are now 1.2u/2.4u, as D0's, and each pull-up is 0.5u/3u, which leaves at least 0.69 ns between the two at every corner.

**Two segment outputs joined.** The first drawing of the core centred the decoder's rows on the tree's mid-height, which put row 0's S wire at the height of segment 3's, and LVS found S0 and S3 shorted. The rows now start half a tap pitch above segment 3's S wire.

**A reference entering on the sense stack.** The string script let VREFL and VREFH into their end links at a fixed 4.0 um. With the 1.66 um units of feltap7_string that point lands on the VREFL sense stack, so the string current would have run through the via that senses tap 0. The entry is now midway along the unit bodies, still 4.0 um for feltap_string, whose GDS is unchanged by XOR.

**A label given twice.** The first run of `make transitions7` simulated every chunk, but seven of the eight posts stopped on a window label given twice, because the greedy walk through the chosen transitions takes some of them again on its way between them. The chunk's windows now number a repeat (c3_to_7_2), `bench/transitions.py` keeps the slower time of a transition measured twice in feltap7's walk, and still refuses a label given twice and, for feltap's Eulerian walk, any transition measured twice. The posts were run again on the same waveforms.

**The model bench after the deck writer changed.** Once `bench/sequences.py` typed out the decks of both macros, its settle block took the macro as an argument, and feltap's model bench, which builds its settle block from it, stopped with a TypeError in its first run. The model bench now names feltap's record, and gave the same figures on two samples at typical.

## Model

**Tap 0 has no source resistance.** The first tree ladder took the tap's Thevenin resistance from the string, which is zero at code 0, and divided by it. The string and tree are now one network whose ends are the driven VREFL and VREFH pins, so no tap is a special case.

**A ladder from the selected tap missed the carries.** The first settling model was the RC ladder from the selected tap to TOUT, with each path node starting at the voltage its previous code left on it. It put 31 to 32 at 0.7 ns, against 32.6 ns for the transistors at slow_cold. A transient of the whole circuit showed why: at a carry every node of the tree changes tap, and the gate lines hand their switches' channel and overlap charge to the string as they move. The taps near mid-scale fell by over 200 mV as the complement lines fell, rose about 50 mV above their level as the true lines rose a nanosecond later, and came back in about 30 ns. The model now solves the whole string and tree (126 nodes) between line moves, with the charge of a rising gate (4 to 7.5 fC a switch) and each line's delay taken from the core block in the same session.

**Charge handed over at one instant.** With each line's charge given at its mid-point, the string dipped far deeper in the model than in the circuit and had recovered before the true lines rose, so 32 to 31 read 5.7 to 12.7 ns against about 37 ns at slow_cold. The core block now also measures each line's edge, and the model hands the charge over in four parts across it. 32 to 31 then read 32.8 ns against 37.2 ns (slow_cold, no mismatch), and the rank correlation over the 4032 transitions rose from 0.88 to 0.92.

**Threaded BLAS on a loaded machine.** The records first took over 15 minutes for the 4032 transitions, because each 126-node eigenproblem spread over every core while the benches used them too (0.33 s an eigh). The feltap package and the records script hold BLAS to one thread, and the 4032 transitions take about 90 s.

**Noise plots in one session.** After `.noise` ngspice leaves the integrated-noise plot current, and a second `.noise` in the same session gets new plot numbers. The model bench takes the name of the current plot and steps back one to reach the spectrum, instead of naming noise1.
