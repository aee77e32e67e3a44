# Merged fingers with less capacitance than the drawn ones

## Failure

The first merged comparator netlist (build/pex/strongarm.spice) summed each group of parallel fingers into one device with the summed w, ng and junction areas. In comparator_delay at tt it decided 32 ps (D rising) and 28 ps (D falling) sooner than Magic's flat netlist with the resistor segments still apart, so the merge alone moved the figures that it should leave alone.

## Cause

The kit's PSP model does not treat a device of ng fingers as ng separate devices. At the same total width, junction areas and bias, a 4 um, l = 0.5 um pmos pair merged into w = 8u, ng = 2 showed 0.40 fF less capacitance from gate to drain in a 1 GHz AC run (gate 2.60 against 3.00 fF, drain 4.97 against 5.37 fF), while its DC current agreed to nine digits. The drawn fingers are separate devices with their own diffusions, so the flat netlist is the right reference.

## Fix

Fingers of one width and ng now become one finger with m set to their count and the junction areas and perimeters of each net averaged, which reproduced the flat netlist's AC capacitances exactly. With the segments still apart, comparator_delay then read 2.4443 and 2.5731 ns against the flat netlist's 2.4454 and 2.5729 ns. Fingers of unequal widths are still summed into w and ng. The mismatch model scales its spread by sqrt(m l w), so one finger with m has the spread of the summed device. Signoff's LVS matches the m netlist (strongarm 31 devices, qladder 2258 devices).

## Joined load resistors

Each 100 um rppd load of the comparator is drawn as ten 10 um segments, and the kit's rppd adds an end resistance of 70 ohm at each of its two ends (rzspec/w). Joining the segments into one device drops 18 ends, so the merged load is 1.26 kohm (2.4%) below the drawn one, and the merged comparator decides sooner: 1.921 against 1.962 ns at ss_cold, 1.112 against 1.137 ns at tt and 0.774 against 0.791 ns at ff_hot in comparator_delay (D rising, the slower edge). A merged netlist that keeps the segments reads the flat netlist's delays exactly but costs 1.5 to 1.8 times the analysis time of the joined one, because every segment is a full r3_cmc instance. A joined device lengthened by the 18 ends (102.45 um) is refused by signoff, which compares the extracted length with the schematic's. The joined netlist is therefore kept, and the comparator_delay row is met on the flat netlist too.
