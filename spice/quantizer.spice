* ladder quantizer: four capacitive chains and eight strongarm comparators
* comparator j of the positive pair gives D(4+j), of the negative pair D(3-j)
.subckt quantizer VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB LATCH TEST
+ D0 D1 D2 D3 D4 D5 D6 D7

xladder VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB TEST
+ TPP0 TPN0 TPP1 TPN1 TPP2 TPN2 TPP3 TPN3 TNP0 TNN0 TNP1 TNN1 TNP2 TNN2 TNP3 TNN3 qladder

xcomparator4 VDD VSS TPP0 TPN0 LATCH D4 strongarm
xcomparator5 VDD VSS TPP1 TPN1 LATCH D5 strongarm
xcomparator6 VDD VSS TPP2 TPN2 LATCH D6 strongarm
xcomparator7 VDD VSS TPP3 TPN3 LATCH D7 strongarm
xcomparator3 VDD VSS TNP0 TNN0 LATCH D3 strongarm
xcomparator2 VDD VSS TNP1 TNN1 LATCH D2 strongarm
xcomparator1 VDD VSS TNP2 TNN2 LATCH D1 strongarm
xcomparator0 VDD VSS TNP3 TNN3 LATCH D0 strongarm

* estimated wire loads: latch spine along the comparator row
XCWLATCH LATCH VSS cparasitic C=15f
.ends quantizer
