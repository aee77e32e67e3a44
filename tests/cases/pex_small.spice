* a small drawn cell as Magic writes it, with a known merged netlist, for the extraction merge tests
.subckt pexcell VDD VSS IN OUT
* two fingers of one pmos of unequal widths, the second with drain and source exchanged
X1 OUT IN VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X2 VDD IN OUT VDD sg13_lv_pmos ad=0.2p pd=2u as=0.1p
+ ps=1.5u w=1.5u l=0.13u pre_layout=0
* two fingers of one width, exchanged, which become one finger with m=2
X12 OUT VDD VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.2u w=0.6u l=0.13u pre_layout=0
X13 VSS VDD OUT VSS sg13_lv_nmos ad=0.25p pd=2u as=0.1p ps=1.4u w=0.6u l=0.13u pre_layout=0
* not parallel: another length, and gate and drain exchanged
X3 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.25u pre_layout=0
X5 IN OUT VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
* shorted dummies, one spelt in lower case
X6 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=2p ps=10u w=0.5u l=0.13u pre_layout=0
X7 VSS IN vss VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X8 VSS VSS VSS rppd l=10u w=0.5u
* OUT, n1, n2, VSS in series, the middle segment reversed: 10u + 20u + 10u
X9 OUT n1 VSS rppd l=10u w=0.5u
X10 n2 n1 VSS rppd l=20u w=0.5u
X11 n2 VSS VSS rppd l=10u w=0.5u
* n1 lies a quarter and n2 three quarters of the way from OUT
C1 n1 IN 4f
C2 n2 VDD 2e-15
C3 OUT IN 1f
C4 OUT VSS 0.5f
C5 VSS n1 2f
C6 IN VDD 0.25f
Rfloat0 n7 0 1e15
C7 n7 IN 0.125f
.ends pexcell
