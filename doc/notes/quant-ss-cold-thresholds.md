# Plate switches in subthreshold at ss_cold

At ss_cold the thresholds bench stops with "threshold 1 lies outside its initial bracket [-0.2250, -0.1500] V", so threshold 1 lies more than 75 mV outward referred to the input, and D2 and D3 stay high in most rounds. The run with the clkgen phases fails the same way.

## Cause

The input plates BP and BN are switched at VCM (0.6 V) by transmission gates: the plate reset on P2D, the plate select on P1 and the static test select. At ss, 1.08 V, -40 C the nmos of such a gate has only 0.48 V of gate drive with its source at 0.6 V, and the pmos, with its body at VDD, hardly conducts at all. A DC sweep of the 24u/48u plate reset gate against VCM gives:

| plate voltage | 0.55 V | 0.575 V | 0.625 V | 0.65 V | 0.70 V | 0.75 V |
|---|---|---|---|---|---|---|
| current into VCM | -16.8 uA | -5.2 uA | 2.0 uA | 2.8 uA | 3.7 uA | 5.7 uA |

The pmos alone carries 1.6 uA at 0.75 V. A plate above VCM is therefore pulled down by a current of about 3 uA, and the two plates with their chains (about 1.4 pF each) need far longer than the 15 ns of P2D to return from 0.05 to 0.15 V above VCM. A transient with the pins held at the ideal thresholds shows the N plate at 0.655 V when P2D rises and still at 0.633 V when P2D falls. That residual depends on the previous cycle, and the bisection, which steps through the thresholds in order, turns it into a 30 to 60 mV outward shift of the negative thresholds.

The comparators make the excursion worse. The latch edge lifts every ladder node by about 110 mV in common mode, and a plate held only by the weak select gate follows part of it. The P2D falling edge then pushes the whole floating network (plates, nodes and the reference halves) down by about 75 mV, and the plate select, two 8u/16u gates in series, settles the plate back to the pin with a time constant of several nanoseconds, leaving up to 6.8 mV on one plate at the latch edge.

## Check

The diagnostic deck was rerun at ss_cold with the gates of the nmos halves of the plate reset, plate select and test select driven 0.3 V above VDD by behavioural sources (a diagnostic only, never the bench). Each plate then matches its pin within 0.14%, and the node difference at each comparator with the pins at the ideal thresholds is within 4.2 mV before the latch edge, which is the ladder's own grid and shunt error at that corner. With the reset gate boosted alone, the plate residual is gone but the select path still leaves 4.8 mV at the ±37.5 mV plates.

## Fix

The nmos switches that pass signals near VCM need a gate above VDD, and no sizing of an sg13_lv transmission gate can replace that at 1.08 V and -40 C. Driving the three nmos gates 0.3 V above VDD (1.38 V at ss_cold, 1.62 V at ff_hot) gives them the same 0.78 V of drive as the node reset switches at 0.3 V and keeps every gate oxide below 1.2 V across the signal range of 0.43 to 0.77 V. With boosted nmos switches the eight pmos halves can be dropped, which also unloads P1B and P2DB. The boosted lines (P1, P2D and the two static test selects) need a small charge pump with a reservoir capacitor and one driver a line. That circuit is not yet built, so ss_cold still fails.
