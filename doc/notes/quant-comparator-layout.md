# Drawn comparator slower than its schematic, and offset from its wiring

The first drawn strongarm decided in 4.51 to 4.90 ns at ss_cold from a 50 ohm source at 2 mV, against 1.31 to 1.36 ns on the schematic, and had a systematic offset of -2.3 to -3.0 mV. Its rows were 56 um long and did not share an axis, the latch pairs were split A B B A across the pmos row, and OP and OM ran on long neighbouring tracks (39.5 and 37.7 fF, 13.4 fF between them). The offset followed the relative mismatch of the node capacitances and was 0.000 mV with the wiring removed.

## Fix

The cell was redrawn as one cluster, 28.1 um wide, with every row an exact mirror image about one axis (doc/layout.md). OP and OM fell to 9.7 fF each and the decision to 1.96 ns at ss_cold. Three causes were found on the way, each by scaling single couplings of the extracted netlist in a copy of the delay deck.

- LATCH and LATCHB had their Metal4 columns 0.7 um apart and adjacent tracks in both latch channels, 7.9 fF between them. Both switch at the latch edge in opposite directions, and the first redraw decided in 2.13 ns at ss_cold. The two nets, and LATCHB and TAIL, are now kept off neighbouring tracks and the LATCH columns stand outside the latch, which gave 1.99 ns.
- The cross-coupled gates make OP and OM cross in both latch gate channels. On two adjacent tracks with the nearer track swapped between the channels, OP still carried 0.35 fF more than OM, because the nmos and pmos rows are not alike, and the offset was +0.74 mV at tt and +1.23 mV at ff_hot. Setting the two equal in the extracted netlist moved the offset to -0.04 mV, about 2 mV for each fF of difference. The crossing tracks now lie between two tracks of the supply, which leaves OP and OM equal to 0.01 fF, and AP and AM cross the same way in the preamplifier rows. The offset is -0.18 mV at tt and -0.32 mV at ff_hot.
- MSP and MSN at the row ends stretched the OP and OM crossings over the LATCH gates. With MCKP and MCKN outermost instead, the decision takes 1.96 ns at ss_cold.

The preamplifier in two rows put the lower row's pmos more than 20 um from a well tie (LU.a), so a VDD tap runs between the two rows.

## Benches on the drawn cell

comparator_offset read its devices by name, which Magic's extracted netlist numbers and splits into fingers, so it stopped with a KeyError. On an extracted cell it now runs the nominal copy alone and prints its systematic offset. At ss_cold the extracted cell then left its output between the levels 3 ns after the latch edge in the last bisection round, near 5 uV from the threshold, and the bench stopped. The decision is now read 5 ns after the latch edge, which gives -0.09 mV at ss_cold and leaves the figures at tt and ff_hot unchanged.
