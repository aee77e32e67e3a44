# Plate reset fingers drawn 4u instead of 4.8u

The first LVS of the ladder failed on the plate reset switches: 20u and 40u in the layout against 24u and 48u in the schematic. The layout script divides each transistor's width by its finger count, and Tcl divided the integer 24 by 5 as integers. LVS found it, and the width is now read as a floating-point number.
