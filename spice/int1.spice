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
* 0.5 pF array: 12u/24u keeps the sampling time constant near 1 ns at ss, -40 C, where the gate sees VCM with 0.48 V overdrive
XMVCMPN TOPP P1E VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMVCMPP TOPP P1EB VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=4.896p ad=4.896p ps=30.84u pd=30.84u
XMVCMNN TOPN P1E VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMVCMNP TOPN P1EB VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=4.896p ad=4.896p ps=30.84u pd=30.84u

* top plates to the summing nodes in phase 2
* in series with the integrating path: Ron x 0.5 pF stays under a fifth of the settling time constant at ss
XMSUMPN TOPP P2 SUMP VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMSUMPP TOPP P2B SUMP VDD sg13_lv_pmos w=32u l=0.13u ng=7 m=1 as=6.217p ad=6.217p ps=39.29u pd=39.29u
XMSUMNN TOPN P2 SUMN VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMSUMNP TOPN P2B SUMN VDD sg13_lv_pmos w=32u l=0.13u ng=7 m=1 as=6.217p ad=6.217p ps=39.29u pd=39.29u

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
