# Integrators

INT1 and INT2 are hand-written subcircuits (spice/int1.spice, spice/int2.spice) around OTA1 and OTA2. INT1 shares one array of eight dac_unit cells (62.5 fF a side each) between the input and the DAC, with Ci1 = 500 fF. INT2 has Cs2 = 100 fF, Ci2 = 200 fF, Cfu = 100 fF and Cf1 = 200 fF. Figures below are from the schematic.

## Switches

At ss, -40 C, 1.08 V neither device of a transmission gate has much overdrive near VCM, so the gates that carry the signal near mid-rail are sized on one device or widened until the time constant holds there.

| switch | size (nmos/pmos) | load | sized for |
|---|---|---|---|
| DAC unit input (PS) | 8u/16u | 62.5 fF | sampling time constant of at most 1 ns with the top-plate gate, over 0.3 to 0.9 V |
| INT1 top plate to VCM (P1E) | 32u/64u | 0.5 pF, all eight units | about 0.9 kohm at VCM at ss_cold |
| INT1 summing (P2) | 16u/96u | 0.5 pF | pmos alone at ss_cold, Ron x Cs1 near 0.3 ns, under a fifth of the settling time constant |
| Cs2 input, top plate, reset and summing | 12u/24u | 100 fF | under 1 ns at VCM at ss_cold, where 4u/8u gave 1.7 to 2.8 ns |

The wider gates load the clocks more, and clkgen's P1E, P1EB, P1B, P2, P2B and CLKB drivers were widened with them (doc/clocks.md).

## Settling

int1_settle runs INT1 with its DAC units, switches, bias, clkgen and INT2 as its load. Reset is released in phase 1 of the first clock, nine balanced cycles follow (input at VCM, code 4), and the tenth cycle samples u = +0.12 V and takes code 3, a step of about 0.28 V of x1. Its phase 2 is stretched to 80 ns, and the final value is the mean of its last 5 ns. The bench prints the time from P2D to within 0.1% of that value and the error left where phase 2 really ends (one period after the step cycle's clock edge, plus the measured P2 delay).

| figure | tt | ss_cold | ff_hot | ss, 85 C |
|---|---|---|---|---|
| settle_ns | 6.200 | 13.641 | 5.728 | 9.125 |
| end_error_pct | 0.0021 | 0.0264 | 0.0007 | 0.0035 |
| window from P2D, ns | 17.02 | 16.13 | 17.48 | 15.46 |
| summing-node level entering the step, V | 0.543 | 0.569 | 0.509 | 0.566 |

ss_cold is the slowest case because the summing switch conducts through its pmos alone there (doc/notes/int1-summing-switch.md).

## Linearity

int1_linearity resets Ci1 in every phase 1, so each cycle is memoryless apart from the DAC level that the bottom plates start from. Eight balanced cycles are followed by 44 cycles of eleven input levels from -0.55 to +0.55 V, each four times, in a fixed-seed order, with the code the loop would take (benches/int1_linearity_deck.py writes the deck). The charge moved in each phase 2 (x1 at its end less x1 just before it) is fitted by a cubic in the input, linear terms in the DAC level and the previous DAC level, and an input-times-previous term (python/texladq/linearity.py). HD2 and HD3 are those of a -3 dBFS sine through the fit, with the previous level following the input.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hd2_dbc | -95.18 | -107.03 | -107.47 |
| hd3_dbc | -80.79 | -91.24 | -81.44 |
| cubic term, 1/V^2 | -2.01e-3 | -6.03e-4 | -1.87e-3 |
| residue, uV rms (worst) | 28.0 (47.4) | 190.6 (418.3) | 5.5 (10.6) |
| left by the reset, mV | 0.007 | 20.9 | 0.004 |

The project row int1_hd3 holds HD3 at -80 dBc or less. The ss_cold residue comes from Ci1's reset switch, which does not empty Ci1 in one phase 1 there (doc/notes/int1-linearity-reset.md). The cubic term at tt and ff_hot has not been traced to a device.
