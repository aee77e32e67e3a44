# PS asserted in phase 2

The first PS was `PSB = NAND3(P1EB, P1EDLY, TESTB)`. P1EB is high when phase 1 is off, so PS followed phase 2 and the post script found no falling PS edge after the clock's falling edge. PS is now `not(P1EB and P1EDLY or TEST)`, an AOI21 that gives the function of P1 forced low by TEST, with PSB its inverse.
