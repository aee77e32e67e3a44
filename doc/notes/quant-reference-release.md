# Stepped reference end released during the decision

The reference half of C4 on each stepping chain (nodes RTP and RTN) was pulled to VREFN by an nmos on P1. P1 falls 0.51 ns (tt), 0.83 ns (ss_cold) and 0.34 ns (ff_hot) after the latch edge, while a decision at 2 mV took 0.67, 1.19 and 0.50 ns, so the end of the chain floated while the slow comparator was still deciding. Any charge injected or coupled onto the floating end then moved the node being compared.

## Fix

The end must stay on VREFN from P1 until P2D. An nmos on P2DB alone would do that, but it would also begin the reference step at the falling edge of P2D, at the moment the node reset switches open, and part of the step would be lost through them. qladder therefore keeps the nmos on P1, which makes the step, and adds a keeper: an inverter reads the end (low at 0.3 V, high at 0.9 V), and two 1u nmos in series, one gated by that inverter and one by P2DB, hold the end on VREFN once the step has been made, until P2D rises. The cell's ports did not change.
