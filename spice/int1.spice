* first integrator: eight shared input/feedback units, Ci1 and OTA1
.subckt int1 VDD VSS INP INN VREFP VREFN VCM X1P X1N PS PSB P1E P1EB P2 P2B P2D P1 P1B RST RSTB
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VBP VBPC VBNC VBN

* unit array, Cs1 = 8 x 62.5 fF a side
xunit0 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL0 dac_unit
xunit1 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL1 dac_unit
xunit2 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL2 dac_unit
xunit3 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL3 dac_unit
xunit4 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL4 dac_unit
xunit5 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL5 dac_unit
xunit6 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL6 dac_unit
xunit7 VDD VSS INP INN VREFP VREFN TOPP TOPN PS PSB P2D SEL7 dac_unit

* top plates to VCM on the early phase
* 32u/64u: the gate carries all eight units, so 0.5 pF x about 0.9 kohm at VCM, ss, -40 C stays near 0.45 ns
XMVCMPN TOPP P1E VCM VSS sg13_lv_nmos w=32u l=0.13u ng=7 m=1 as=8.137p ad=8.137p ps=40.13u pd=40.13u
XMVCMPP TOPP P1EB VCM VDD sg13_lv_pmos w=64u l=0.13u ng=13 m=1 as=15.85p ad=15.85p ps=75.36u pd=75.36u
XMVCMNN TOPN P1E VCM VSS sg13_lv_nmos w=32u l=0.13u ng=7 m=1 as=8.137p ad=8.137p ps=40.13u pd=40.13u
XMVCMNP TOPN P1EB VCM VDD sg13_lv_pmos w=64u l=0.13u ng=13 m=1 as=15.85p ad=15.85p ps=75.36u pd=75.36u

* top plates to the summing nodes in phase 2
* the nmos is off at VCM at ss, -40 C, so the pmos alone is sized: 32u read 1.9 kohm at 0.60 V there,
* and 96u keeps Ron x 0.5 pF near 0.3 ns, under a fifth of the 1.9 ns settling time constant
XMSUMPN TOPP P2 SUMP VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.64p ad=3.84p ps=26.32u pd=17.92u
XMSUMPP SUMP P2B TOPP VDD sg13_lv_pmos w=96u l=0.13u ng=20 m=1 as=24p ad=23.04p ps=115.6u pd=105.6u
XMSUMNN TOPN P2 SUMN VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.64p ad=3.84p ps=26.32u pd=17.92u
XMSUMNP SUMN P2B TOPN VDD sg13_lv_pmos w=96u l=0.13u ng=20 m=1 as=24p ad=23.04p ps=115.6u pd=105.6u

* integrating capacitors, 500 fF (b1 = 1)
XCIP X1P SUMP cap_cmim w=18.2u l=18.2u m=1
XCIN X1N SUMN cap_cmim w=18.2u l=18.2u m=1

* reset across Ci1, held in test mode
* 2u/4u: only leakage matters when open, and 1 us of reset is plenty when closed
XMRSTPN SUMP RST X1P VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSTPP SUMP RSTB X1P VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSTNN SUMN RST X1N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSTNP SUMN RSTB X1N VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the P array feeds the inverting input, so X1P rises with INP - VREF(SEL)
xota1 VDD VSS SUMN SUMP X1P X1N VCM P1 P1B P2 P2B VBP VBPC VBNC VBN ota1

* estimated wire loads: array top-plate buses and summing nodes
XCWTP TOPP VSS cparasitic C=15f
XCWTN TOPN VSS cparasitic C=15f
XCWSP SUMP VSS cparasitic C=5f
XCWSN SUMN VSS cparasitic C=5f
XCWOP X1P VSS cparasitic C=10f
XCWON X1N VSS cparasitic C=10f
.ends int1
