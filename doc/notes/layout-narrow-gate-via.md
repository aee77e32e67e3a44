# Gate via of the kit's Magic generator on narrow transistors

The first comparator layout failed the kit's KLayout deck on the 0.3u and 0.5u nmos (M2.b, V1.b, M1.b and M1.d). With the gate contact on one side, the generator's gate via and its Metal2 pad sit 0.1 um from the source and drain pads of a narrow device. Magic's own DRC of a lone generated 0.3u nmos shows the same errors.

Fix: the script asks the generator for no gate via (viagate 0), leads the gate contact out 0.45 um in Metal1 and draws its own 0.3 um via1 there. The narrow source and drain strips get a Metal1 extension for M1.d. Every device of both cells then passes the deck.
