* two floating nodes with known wiring, written for the parasitics tests
.subckt ladderpart VSS VREFN N0 N1
X0 N0 VREFN cap_cmim l=2.66u w=2.66u
Cw0 N0 VSS 1.5e-15
Cw1 N0 VREFN 0.25f
Cw2 N1 VSS 4e-15
Cw3 N0 N1 2.0e-16
Cw4 VREFN N0 1e-16
.ends
