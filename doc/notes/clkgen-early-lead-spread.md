# Early-phase lead above 0.5 ns at ss_cold

The lead of P1E over P1 is made of gate delays, which are about 2.4 times longer at ss_cold than at ff_hot. Sized for 0.34 ns at ff_hot, the lead is 0.51 ns at tt and 0.83 ns at ss_cold, outside 0.3 to 0.5 ns. No gate-delay lead can hold that window at all three corners. A lead set by a kit resistor and capacitor would spread less, but has not been tried. The longer lead costs phase-2 time only, and the P2D window is still 15.5 ns at ss_cold.
