* ladder quantizer: four capacitive chains and eight strongarm comparators
* comparator j of the positive pair gives D(4+j), of the negative pair D(3-j)
* VBP is the bias cell's pmos gate line, 5 uA into each preamplifier
.subckt quantizer VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB LATCH TEST
+ D0 D1 D2 D3 D4 D5 D6 D7 VBP

xladder VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB TEST
+ TPP0 TPN0 TPP1 TPN1 TPP2 TPN2 TPP3 TPN3 TNP0 TNN0 TNP1 TNN1 TNP2 TNN2 TNP3 TNN3 qladder

xcomparator4 VDD VSS TPP0 TPN0 LATCH D4 VBP strongarm
xcomparator5 VDD VSS TPP1 TPN1 LATCH D5 VBP strongarm
xcomparator6 VDD VSS TPP2 TPN2 LATCH D6 VBP strongarm
xcomparator7 VDD VSS TPP3 TPN3 LATCH D7 VBP strongarm
xcomparator3 VDD VSS TNP0 TNN0 LATCH D3 VBP strongarm
xcomparator2 VDD VSS TNP1 TNN1 LATCH D2 VBP strongarm
xcomparator1 VDD VSS TNP2 TNN2 LATCH D1 VBP strongarm
xcomparator0 VDD VSS TNP3 TNN3 LATCH D0 VBP strongarm

* estimated wire loads: latch and bias spines along the comparator row
XCWLATCH LATCH VSS cparasitic C=15f
XCWVBP VBP VSS cparasitic C=20f
.ends quantizer
