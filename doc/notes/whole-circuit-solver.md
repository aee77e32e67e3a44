# Whole-circuit runs with the unit-array ladder

## Failure

Once the ladder was built from unit capacitors (1372 cap_cmim a ladder) and the quantizer core was drawn, a 50-clock startup run at tt with both drawn cells extracted took 957 s, against 292 s for the first circuit. Matrix factoring took 492 s of it and device evaluation 393 s, with the same 245 time points a clock as before.

## Cause

Every cap_cmim of the kit carries a 55 mohm series resistor, so each unit adds an inner node, and the extracted comparators add finger-split transistors, resistor segments and their wiring capacitors. ngspice's default sparse solver spent most of the run factoring the larger matrix.

## Fix

The whole-circuit decks (dc_transfer, modulator_sine, startup) set the KLU solver. The same extracted run then took 463 s (factoring 32 s), with identical codes and x1 within 0.014 mV and q within 0.0014 mV of the default solver in every cycle. With the schematic netlists of the ladder and comparators and KLU, the run took 262 s. KLU breaks ngspice's noise analysis, so it is set in these decks only and never in [spice].

Device evaluation of the extracted comparators stays about 1.7 times that of their schematic, which is one reason the models configuration still simulates the schematics of the drawn cells (signoff/pending, quantizer_core_in_models).

## Extracted comparators in the quantizer benches

With the comparators simulated from their merged extraction (29 transistors and 210 wiring capacitors each), one bisection round of the core thresholds bench at ss_cold took 78.9 s of analysis, 62.4 s of it in matrix factoring, against 11.6 s with the comparators' wiring capacitors left out, in the same 6106 iterations. With KLU the same round took 11.8 s (factoring 1.0 s) in 6883 iterations, and the eight comparators made the same nine decisions each, with their outputs within 34 nV of the default solver's. The thresholds, dwa_timing and comparator_offset decks therefore set KLU too. Leaving the ladder's 294 wiring capacitors out changed nothing, so the loop benches, which carry the ladder without comparators, keep the default solver.
