# Ladder nodes loaded by their neighbours in a column-by-column interleave

The first ladder layout alternated the stepping and quiet chain of each pair column by column inside every capacitor, at a column pitch of 4.4 um, with a VREFN shield track on both sides of every node track under the array. The extracted ladder (`signoff extract signoff/quantizer_core.toml qladder`, read with python/texladq/parasitics.py) gave 112 to 218 fF of wiring capacitance on the floating nodes. Most of it was to the partner node of the same index (49 to 101 fF), which does not move a threshold, because both nodes start from VREFN and are equal at the threshold. The rest was not harmless: 17 to 20 fF to the VREFN shields, about 20 fF to the partner chain's node of the next index through the TopMetal1 strip of one column facing the Metal5 plate of the next, and 13 to 22 fF to VSS. The thresholds bench on the extracted core at tt stopped with threshold 0 outside its initial bracket of ±37.5 mV at the pin.

Fix: each capacitor now places the quiet chain's columns between two halves of the stepping chain's, so the two chains meet at two edges per capacitor, and the column pitch is 5.0 um. The node tracks run in compared pairs with one VREFN shield between pairs. The extracted node capacitance fell to 73 to 135 fF, of which 22 to 30 fF is to the partner node and 13 to 35 fF to the neighbouring node of the same chain, which lies in parallel with the capacitor between them and grows with its unit count.
