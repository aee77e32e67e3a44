# Whole-circuit runs with the unit-array ladder

## Failure

Once the ladder was built from unit capacitors (1372 cap_cmim a ladder) and the quantizer core was drawn, a 50-clock startup run at tt with both drawn cells extracted took 957 s, against 292 s for the first circuit. Matrix factoring took 492 s of it and device evaluation 393 s, with the same 245 time points a clock as before.

## Cause

Every cap_cmim of the kit carries a 55 mohm series resistor, so each unit adds an inner node, and the extracted comparators add finger-split transistors, resistor segments and their wiring capacitors. ngspice's default sparse solver spent most of the run factoring the larger matrix.

## Fix

The whole-circuit decks (dc_transfer, modulator_sine, startup) set the KLU solver. The same extracted run then took 463 s (factoring 32 s), with identical codes and x1 within 0.014 mV and q within 0.0014 mV of the default solver in every cycle. With the schematic netlists of the ladder and comparators and KLU, the run took 262 s. KLU breaks ngspice's noise analysis, so it is set in these decks only and never in [spice].

Device evaluation of the extracted comparators stays about 1.7 times that of their schematic, which is one reason the models configuration still simulates the schematics of the drawn cells (signoff/pending, quantizer_core_in_models).
