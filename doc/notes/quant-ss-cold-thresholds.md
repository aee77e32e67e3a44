# Thresholds bench fails at ss_cold

With the 60-unit grid the thresholds bench gives 1.5 mV at tt and 13.8 mV at ff_hot, but at ss_cold it stops with "threshold 1 lies outside its initial bracket [-0.2250, -0.1500] V". D1 stayed high in every round, so threshold 1 (negative pair, node 2) lies more than 37.5 mV outward at the pins, which is more than 75 mV referred to the input. D2 and D3 also stayed high in most rounds.

A diagnostic transient at ss_cold with the pins held at the ideal negative thresholds shows the node difference at the comparator inputs 1 ns before the latch edge at -0.02, 3.6, 6.5 and 8.6 mV for nodes 0 to 3, where the tt run shows under 5 mV, and a further 4 to 7 mV of kick after the latch edge while the slow comparator is still deciding (1.2 ns at 2 mV at ss_cold). Both move the outer thresholds outward. The static part has the opposite sign to the one the cap corner alone predicts (cap wcs raises C0 by 10% and moves the thresholds inward), so it comes from the transistors.

Not yet isolated. The suspects, in order, are the voltage dependence of the comparator input and reset-switch capacitance at -40 C (the stepping chain's nodes sit up to 10 mV below the quiet chain's at the other nodes, so a nonlinear shunt differs between the chains), and the slower decision at ss_cold, which lets more of the neighbours' gate capacitance reach the slow comparator before it commits. The next runs are a node-voltage record at ss_cold with the comparators replaced by their reset-state load (to separate the static part) and the delay bench with the 60-unit ladder as its source impedance.
