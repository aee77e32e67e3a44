# Plate switches barely conducted at ss_cold

At ss_cold the thresholds bench stopped with "threshold 1 lies outside its initial bracket [-0.2250, -0.1500] V", more than 75 mV outward referred to the input, while tt and ff_hot passed. A transient with the pins held at the ideal thresholds showed the N input plate at 0.655 V when P2D rose and still at 0.633 V when it fell, so each cycle carried part of the last one into the bisection.

## Cause

The input plates BP and BN are switched near VCM (0.6 V) by transmission gates: the plate reset on P2D (24u/48u), the plate select on P1 and the static test select (8u/16u). A DC sweep of the reset gate at ss, 1.08 V, -40 C gave only about 3 uA for a plate 50 mV above VCM. The gates were drawn as single fingers, and the kit's model loses its current in fingers much wider than 10u: the 48u pmos passed 1.4 nA where ten 4.8u fingers pass 7.8 uA (doc/notes/ladder-single-fingers.md). A diagnostic run with the nmos gates driven above VDD had cleared the plates, which first suggested boosted gate drive.

## Fix

xschem/schematics.py splits every transistor into fingers of 5u or less. With the same gate sizes the bench then gave err_max_mv = 26.66 at ss_cold (thresholds within 26.7 mV of ideal, input-referred), 9.67 at tt and 7.32 at ff_hot, from `signoff sim signoff/texladq.toml thresholds --corner C --samples 0`. No boosted drive is needed.
