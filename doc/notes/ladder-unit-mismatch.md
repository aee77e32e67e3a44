# Ladder capacitors drew one mismatch value for all their units

The first mismatch sample of the thresholds bench at tt missed the row with 65.9 mV. Each ladder capacitor was one cap_cmim instance of the unit square with m set to its unit count. The kit draws a cap_cmim's mismatch once per instance, scaled by the square root of its own area, so m = 60 gave C0 the relative error of a single 11 fF unit instead of that of 60 units, about 7.7 times too large.

Fix: xschem/schematics.py first wrote each ratio capacitor as one square whose capacitance (area and edge terms of the kit model) equals its unit count times the unit's, so its mismatch followed its whole area. It now writes every capacitor as repeated unit instances (C0 is 60 instances of the 2.656 um square), each drawing its own mismatch as the drawn array will. The ladder then holds 1372 cap_cmim instances. A thresholds run at tt with them and the preamplifier took 3.2 to 3.3 s of CPU a period, where the earlier cell with one square a capacitor took 4.4 s, so the arrays cost no noticeable time.
