# Comparator offset set by the latch's own devices

With the bare StrongARM the threshold_error_mismatch row read 70.0 mV on one of its eight samples at tt (the others 22.6 to 50.1 mV). The latch's input pair (4u/0.5u, 2.20 mV) was sized for the offset budget, but the kit's fixed 2 nm length mismatch on that pair (2.26 mV), the cross-coupled pmos (2.29 and 2.26 mV) and the cross-coupled nmos (1.93 mV) add as much again, for about 4.9 mV at the comparator input. The outer comparators refer it to the modulator input by about 4.65, so one sample in eight beyond 60 mV was an ordinary draw.

## Fix

Each comparator has a static pmos preamplifier ahead of the latch: an 8u/0.5u input pair in weak inversion on a 5 uA tail mirrored from the bias cell's VBP line, with 88 kohm rppd loads to VSS. Its gain is the load drop over n kT/q, 4.7 at tt, so the latch's share is divided by 4.7, and the ladder nodes see only the preamplifier's gates while the latch regenerates. The comparator_offset bench, with one-sigma runs of each device against the kit's mismatch parameters, reads 1.83 mV of sigma at the comparator input at tt on the schematic (doc/quantizer.md has the shares).

The preamplifier's gates load the ladder nodes more than the bare latch did, and the fitted decision shunt rose from 4.5% of C0 to between 3.7% and 8.9% per node, so the grid was solved again (ladder_grid.md).
