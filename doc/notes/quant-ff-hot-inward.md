# Thresholds inward at ff_hot

At ff_hot every threshold lies inward by about 2.6% of its value (13.8 mV at ±7/8 referred to the input) with bench-driven phases. With the clkgen phases every comparator still decides inward when the pins sit at its ideal threshold. The plates follow the pins within 0.01% at this corner, so the input path is not the cause.

## What was measured

A transient at ff_hot with the pins held at the ideal thresholds, clkgen driving the phases, gives these node differences at the comparator that owns each threshold, 0.05 ns before the latch edge, and the decision taken:

| threshold | node | difference | decision |
|---|---|---|---|
| ±262.5 mV | 3 | ±3.4 mV, stepping side higher | inward |
| ±187.5 mV | 2 | ±0.75 mV, stepping side higher | inward |
| ±112.5 mV | 1 | ±1.7 mV, stepping side lower | inward |
| ±37.5 mV | 0 | ±2.5 mV, stepping side lower | inward |

Comparators 3 and 4 decide against a 2.5 mV input, and both decide as if the input on the stepping chain (the chain whose reference half falls from VREFP to VREFN) were several millivolts higher. At the outer nodes the static difference already has that sign. The comparators agree with their inputs at tt, where the decision takes 0.67 ns instead of 0.50 ns.

## Suspected cause

The two chains of a pair differ only at the reference end. The quiet chain's C4 half goes straight to VREFN, while the stepping chain's half goes through a 1u/0.13u nmos to VREFN (node RTP or RTN), so its end floats for about 0.1 ns after a fast disturbance. The common-mode kick of the latch edge (about 110 mV) then lifts the stepping chain's nodes more than the quiet chain's during the first 0.1 to 0.2 ns, which at ff_hot is when the comparators regenerate. The pattern of errors, rising from node 0 to node 3 at the node, fits this.

## Check

The same diagnostic was rerun at ff_hot with the stepping switches (MLRTP, MLRTN) widened from 1u to 8u and nothing else changed. Every comparator then decides outward at its ideal threshold, comparators 3 and 4 now with their 2.5 mV input, so the reference-end impedance of the stepping chain sets the sign of the decision error at this corner. Note that P1 falls 0.34 ns after the latch edge at ff_hot, inside the decision, and from then on the stepping chain's reference end floats while the quiet chain's stays on VREFN.

## Fix

A matching 1u nmos on P1, with a 1u pmos and later a 1u nmos on P2D for the reset, was put between each quiet chain's C4 half and VREFN. Both versions moved every threshold outward by 12 to 14% of its value at tt (err_max_mv 64.2), because the quiet ends then float from the end of phase 1 through the decision and pick up the comparators' common-mode kick as a reference step. The matching switches were removed again. Once the plate switches were split into narrow fingers (quant-ss-cold-thresholds.md), ff_hot read err_max_mv = 7.32 with every threshold within 7.4 mV of ideal and the quiet chains tied straight to VREFN, so no matching is needed at this corner.
