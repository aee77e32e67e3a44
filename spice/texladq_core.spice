* analog top: clocks, bias, two integrators and the ladder quantizer
* the DWA sits outside, between D0..D7 and SEL0..SEL7, clocked by P1
.subckt texladq_core VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RSTN TEST
+ D0 D1 D2 D3 D4 D5 D6 D7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 P1

xclocks VDD VSS CLK RSTN TEST P1 P1B P1E P1EB P2 P2B P2D P2DB LATCH PS PSB RST RSTB clkgen
xbias VDD VSS IBIAS VBP VBPC VBNC VBN bias

xint1 VDD VSS INP INN VREFP VREFN VCM X1P X1N PS PSB P1E P1EB P2 P2B P2D P1 P1B RST RSTB
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VBP VBPC VBNC VBN int1
xint2 VDD VSS INP INN X1P X1N VCM QP QN P1 P1B P1E P1EB P2 P2B RST RSTB VBP VBPC VBNC VBN int2
xquant VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB LATCH TEST D0 D1 D2 D3 D4 D5 D6 D7 VBP quantizer
.ends texladq_core
