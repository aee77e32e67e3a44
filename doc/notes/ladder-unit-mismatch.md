# Ladder capacitors drew one mismatch value for all their units

The first mismatch sample of the thresholds bench at tt missed the row with 65.9 mV. Each ladder capacitor was one cap_cmim instance of the unit square with m set to its unit count. The kit draws a cap_cmim's mismatch once per instance, scaled by the square root of its own area, so m = 60 gave C0 the relative error of a single 11 fF unit instead of that of 60 units, about 7.7 times too large.

Fix: xschem/schematics.py writes each ratio capacitor as one square whose capacitance (area and edge terms of the kit model) equals its unit count times the unit's, so its mismatch follows its whole area as an array of units would.
