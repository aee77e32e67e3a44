# Compact ladder layout over its area

The first cut of the compact ladder, with the plate, test and reference switches in an nmos row and a pmos row above the node resets, measured 241.3 um by 178.6 um (43,176 um2) against 39,600 um2. The two switch rows spanned about half the cell's width, and each channel gave every net a track of its own, so the switch block took 58 um of height.

Fix: the nmos and pmos groups of the switches share one band side by side, with the nmos gates and the pmos drains in the lower channel and the other way round above, and route_channel can pack nets whose spans (widened to where their Metal4 columns will fall) lie apart onto one track. The cell fell to 37,522 um2 with 18 rows a band and 39,098 um2 with the 19 rows of the solved grid.

Two faults were found on the way. The plate taps first left a Metal3 piece on both sides of the axis at the same height, which joined BP and BN (LVS: one plate gate pair missing, VCM short of one source and drain each); each piece now lies on its own column's far side from the axis. With the nmos and pmos groups side by side, a gap of 1.6 um between a pmos group and the next nmos group broke NBL.e (1.0 um from the NWell's buried layer to unrelated N+ Activ), so the groups are 2.5 um apart.
