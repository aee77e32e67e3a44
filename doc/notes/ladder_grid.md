# Ladder grid and node shunt

Each chain is C0, C1, C2, C3 and C4 between the input plate and the reference, with C4 split into two equal halves (C4A to the reference, C4B to VCM). With no shunt at the floating nodes the exact ratios C1..C4/C0 are 11/16, 143/144, 65/48 and 5/24 ('A Compact Switched-Capacitor Multi-Bit Quantizer for Low-Power High-Resolution Delta-Sigma ADCs', section III). A shunt Cp at the nodes lowers the node gains and moves the outer thresholds outward, so the ratios used are solved for the shunt that the ladder actually carries when the comparators decide (python/texladq/ladder.py, `solve_ratios` and `best_grid`).

## Shunt at the decision

The shunt that sets the thresholds is the one at the moment of decision, not the one in reset (quant-decision-shunt.md). With the preamplifier in each comparator it is the preamplifier pair's gate capacitance, partly to the supply and partly across to the partner node through the common tail, and it changes as the pairs of the comparators far from their thresholds are steered. It is therefore fitted to a thresholds run and not estimated device by device.

The tt thresholds run with the preamplifier on the previous grid (60, 51, 82, 113, 14) read these pin thresholds (schematic, `signoff sim signoff/texladq.toml thresholds --corner tt --samples 0`):

| threshold | D0, D7 | D1, D6 | D2, D5 | D3, D4 |
|---|---|---|---|---|
| pin, mV | -278.17, +278.47 | -193.80, +193.80 | -111.18, +111.47 | -35.01, +35.30 |
| error at the input, mV | -31.3, +31.9 | -12.6, +12.6 | +2.6, -2.1 | +5.0, -4.4 |

A uniform shunt of 7.7% of C0 reproduces them within 5.2 mV. Shunts of 5.90, 8.85, 8.43 and 3.73% of C0 at nodes 0 to 3 (the same on every chain) reproduce them within 0.3 mV, and the grid is solved for these.

## Grid

The exact ratios for the fitted shunts are 0.9167, 1.5467, 2.1188 and 0.2383. C4 must be an even number of units for the split, which forces a fine grid. On C0 = 60 units (unit 11 fF, cap_cmim 2.656 um square, C0 = 660 fF) the best rounding is (60, 53, 91, 125, 14).

| grid | shunts | worst computed error |
|---|---|---|
| (60, 51, 82, 113, 14), the previous grid | fitted | 31.6 mV |
| (60, 53, 91, 125, 14) | fitted | 2.2 mV |
| (60, 53, 91, 125, 14) | fitted, scaled by 0.9 to 1.1 | 6.9 mV |
| (60, 53, 91, 125, 14) | fitted, scaled by 0.85 to 1.15 | 10.4 mV |

A scale of 0.9 to 1.1 covers about ±0.7% of C0 on the mean shunt, which is the spread of the capacitor corners on C0. The same tt run on the new grid read a worst error of 2.64 mV (resolution 0.59 mV). The shunt fit and the grid are to be repeated once the core is extracted.

With the fitted shunts the node gains are 0.762, 0.543, 0.448 and 0.396, so an offset at comparator j is referred to the modulator input by 2.62, 3.68, 4.47 and 5.05 for j = 0 to 3.
