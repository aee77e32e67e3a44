# Wide single-finger devices barely conduct

## Failure

The first OTA1 netlist drew its folded-cascode current sources as single fingers of 50u/0.5u. In the loop bench the output common mode sat at 0.37 V with the CMFB node pushed to 0.13 V, and a DC check showed the fold nodes at ground. Each source carried 3 uA instead of about 100 uA.

Later, the int2_loop bench at ss_cold measured a phase-1 crossover of 542 MHz, ten times the 57 MHz seen at tt, because the ladder stand-in's 32u single-finger PMOS gate was open and the 16u NMOS alone barely conducted at 0.6 V.

## Cause

In the kit's sg13_lv models the drain current of a single finger falls steeply once the finger is wider than about 10u. Measured at tt, L = 0.5u and Vsg = 0.525 V, the current density was 2.4 uA/um at 10u, 1.2 uA/um at 20u, 1.0 uA/um at 32u and 0.19 uA/um at 50u. A 32u/0.13u PMOS switch at 0.6 V carries 0.35 uA for a 10 mV drop with ng=1 and 16 uA with ng=8, so its on-resistance is about 28 kohm instead of 0.6 kohm. NMOS fingers up to 16u behave normally.

## Fix

xschem/generate.py splits every transistor into fingers of at most 5u and writes the drain and source areas and perimeters for that finger count. The ladder stand-in in benches/loop_pm.py uses 4u fingers.

The integrator switches in spice/int1.spice and spice/int2.spice, the DAC unit and the ladder were split the same way afterwards.
