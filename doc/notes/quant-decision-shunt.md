# Ladder thresholds set by the comparator input in evaluation, not in reset

The first ladder used the 20-unit grid (20, 14, 20, 27, 4) with a 33 fF unit, sized for a node shunt of about 1.8% of C0 estimated from the comparator input in reset (5.8 fF by AC analysis), the off reset switch (1.9 fF), 1.5 fF of route and the MIM bottom plates. The thresholds bench at tt gave an error of 30.2 mV, with the outer thresholds 30 mV outward and the ±3/8 thresholds 18 mV inward, which is the pattern of a much larger shunt.

A diagnostic transient with the input held at each ideal threshold showed the cause. At the latch edge every ladder node jumps by about 100 mV in common mode, and the differential voltage at node 3 moves by 8 to 10 mV before its comparator decides. The comparators far from their thresholds decide within 0.2 ns, their input devices end in deep triode with the tail node at VDD, and their full gate capacitance (about 20 fF for 4u/0.5u) then hangs on the floating nodes. The charge on the chain redistributes as if the shunt were that of the evaluation state. A uniform shunt of 4.5% of C0 reproduces the measured errors within 3.3 mV rms (python/texladq/ladder.py).

The shunt the ladder must be sized for is therefore the evaluation-state one, about 30 fF, not the reset-state one. A C0 near 70 times that (2 pF) would triple OTA2's load, and a smaller input pair would break the 2.5 mV offset budget. The ratios were instead solved again for a shunt of 4.5% of C0 and rounded on a 60-unit grid (60, 51, 82, 113, 14) with an 11 fF unit, keeping C0 at 660 fF. The grid holds the computed error within 7 mV for a shunt between 3.8% and 5.2% of C0.

With a preamplifier in each comparator the ladder nodes see the preamplifier's gates instead of the latch's, and the decision shunt was fitted again from a tt thresholds run (ladder_grid.md).
