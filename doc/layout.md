# Quantizer core layout

The quantizer core is drawn by one Magic script, layout/quantizer_core.tcl, from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd in $PDK_ROOT/ihp-sg13g2/libs.tech/magic). `make layout` runs it on the xschem netlists in build/xschem and writes build/layout/strongarm.gds, qladder.gds and quantizer_core.gds. The script reads every transistor, capacitor and resistor with its nets and sizes from the netlist, and the ladder's unit counts from UNITS in xschem/schematics.py, so a size or a count changed there is drawn again by the next `make layout`. The placement of each device is written in the script. The wiring uses no router: every net has one Metal3 track in each channel it touches, each terminal reaches its track by a straight Metal2 stub, and a net that spans more than one channel gets one Metal4 column at the mean of its tracks. Magic leaves EXTBlock (111/0) out of the rppd bodies it writes, so tools/gds_extblock.py adds it to the GDS.

![quantizer core floorplan](quantizer_core_layout.png)

The picture is made by `make layout-png` (tools/layout_png.py, KLayout in batch). It shows the ladder above and the eight comparators below it, D0 to D7 from the left, each on the axis of its node pair's channel with its top edge 1 um below the ladder. The ladder's node routes end on its bottom edge exactly above the comparator's input columns, because qladder.tcl takes their spacing from the comparator drawn before it, and a Metal4 stub with a via3 in the top cell joins each route to its column. The supply, LATCH, VBP and D wiring between the cells is not drawn, so quantizer_core is checked by neither DRC nor LVS, and only the two leaf cells are signed off.

## Comparator

strongarm is one cluster on a vertical axis 14.05 um from its left edge, and every row is an exact mirror image about that axis, the OP side on the left and the OM side on the right. layout/strongarm.tcl gives each row as its left half, from the edge inwards, and the devices on the axis; the right half is drawn from it with each device replaced by its mirror (MXP by MXM, MPINP by MPINN, RPM by RPP) and its source and drain columns exchanged, so the terminals and every wire are mirror images too. The cell is 28.1 um wide and 86.8 um high, and eight of them fit side by side under the ladder.

| row, bottom up | left half, edge inwards | on the axis |
|---|---|---|
| VSS rail | | |
| SR latch, nmos | dummy, MQNA, MQNB | MON |
| SR latch, pmos | dummy, MQPA, MQPB | MOP |
| VDD and VSS taps | | |
| latch, nmos | dummy, half of MCKN, MSN, MRP, MNP | |
| latch, pmos | dummy, half of MCKP, MSP, half of MTAIL, MINN, MXP | MEQ |
| VDD tap | | |
| loads, rppd | dummy, ten 10 um segments | |
| preamplifier a, pmos | dummy, quarter of MPT, MPINP, MPINN | |
| VDD tap | | |
| preamplifier b, pmos | dummy, quarter of MPT, MPINN, MPINP | |
| VDD rail | | |

The preamplifier's input devices are cut into four 2u fingers each, in the order P N P N in row a and N P N P in row b, so the pair is a mirror image and shares a centroid in both directions. The two 100 um loads are cut into ten 10 um segments each. RPM takes positions 0, 3, 5, 7, 8, 9, 13, 15, 17 and 18 of the twenty, whose mean is the centre, and RPP the mirror positions. RPM is chained from the left end and RPP from the right end, so AM and AP leave from the two outer segments. The latch pairs are not split: a split pair cannot be both a mirror image and a common centroid in one row without its nets crossing the axis, and the latch's offset is divided by the preamplifier's gain. Tap strips and rails run the full width.

Every net has at most one Metal3 track in each channel, and a mirrored pair shares one track, its two halves ending 0.21 um apart at the axis (XP and XM at MEQ). The pairs whose wiring must cross the axis are OP and OM (the cross-coupled gates), Q and QB, AP and AM, and INP and INN. OP and OM cross in the gate channels of the two latch rows, and AP and AM in the drain channels of the two preamplifier rows, on adjacent tracks between two tracks of the channel's supply, so both nets of a pair see the same neighbours, and the nearer track goes to one net in the first channel and to the other in the second. Q and QB, and INP and INN, have their supply track between them, in an order that swaps from one channel to the next. LATCH and LATCHB, and LATCHB and TAIL, move in opposite directions at the latch edge and are never on neighbouring tracks, and the LATCH columns stand outside the latch devices. The Metal4 columns of a mirrored pair are mirror images, a net that is its own mirror image (LATCHB) has its column on the axis, and VDD and VSS have columns at both edges.

| pin | layer | place |
|---|---|---|
| INP, INN | Metal4 | top edge, 13.00 and 15.10 um from the left edge |
| D | Metal4 | bottom edge, 12.395 um from the left edge |
| VDD | Metal3 | rail along the top edge |
| VSS | Metal3 | rail along the bottom edge |
| LATCH | Metal4 | column 5.43 um from the left edge, 20.69 um up |
| VBP | Metal3 | track 8.40 um from the left edge, 72.46 um up |

The extracted wiring (`signoff extract signoff/quantizer_core.toml strongarm`) carries the following, with the couplings among these nets:

| net | wiring | largest couplings |
|---|---|---|
| OP, OM | 9.69 fF, 9.69 fF | 1.59 to XP (XM), 1.2 to LATCHB, 1.03 between them |
| XP, XM | 5.04 fF, 5.04 fF | 1.62 between them, 1.01 to TAIL |
| AP, AM | 13.25 fF, 13.25 fF | 1.65 between them, 0.41 to the far input |
| Q, QB | 5.92 fF, 5.66 fF | 0.72 between them |
| SB, RB | 5.64 fF, 5.63 fF | 0.29 and 0.31 to OP and OM |
| INP, INN | 6.16 fF, 6.00 fF | 0.82 between them, none to LATCHB or LATCH |
| LATCHB | 17.08 fF | |
| TAIL | 7.11 fF | |

The input pins stand 2.1 um apart, which leaves room for the routes from the ladder and keeps the coupling between the two inputs low. From a 50 ohm source at 2 mV (comparator_delay), the extracted cell decides in 1.962 ns at ss_cold, 1.137 ns at tt and 0.791 ns at ff_hot, and draws 18.1 uW at tt. Its systematic offset (comparator_offset) is -0.09 mV at ss_cold, -0.18 mV at tt and -0.32 mV at ff_hot (doc/notes/quant-comparator-layout.md).

## Ladder

layout/qladder.tcl draws the ladder as two mirror-image halves about a vertical axis, the negative-threshold pair (TN) on the left and the positive pair (TP) on the right. In each half the stepping chain (TNN, TPP) fills a lower band of unit rows and the quiet chain (TNP, TPN) an upper band of the same rows, and the capacitors of a chain follow in chain order from the axis outward: C0, C1, C2, C3 and the C4 column. Every capacitor is a block of unit columns at the minimum MIM space, on one Metal5 sheet (its bottom plate) under one TopMetal1 sheet (its top plate). The C4 column holds C4B in its lower rows and C4A in its upper rows, on two Metal5 sheets under one TopMetal1 strip.

| item | value |
|---|---|
| unit | 2.66 um square, the nearest to the schematic's 2.656 um on the 5 nm grid |
| unit pitch in a block, both ways | 3.26 um |
| rows a band | 19 (ladder_rows) |
| columns a chain | C0 3, C1 4, C2 6, C3 8, C4 1 |
| MIM to MIM across a node channel | 4.2 um |
| MIM to MIM between the bands | 2.0 um |

Node j of a chain is local to its own channel, which runs from top to bottom of the array between Cj and C(j+1), centred on comparator j's axis. There the top plate of Cj reaches across the channel as a TopMetal1 strip to a TopVia1 on a Metal5 tongue of C(j+1)'s bottom plate, and the tongue drops through Via4, a short Metal4 stub and Via3 to the chain's route. Node 3 has the same joint on a Metal5 island between C3 and the C4 column. C0 abuts channel 0 and each other capacitor the channel on its inner side. Where a block is narrower than the space to the next channel, the TopMetal1 strip of its top plate crosses the gap at row 0. Apart from the input plates on the axis, no wire runs under or through the array.

Each channel carries exactly the two Metal3 routes of its comparator, 1.2 um either side of the axis (pin_offset), straight from the node resets above the array to the pins on the cell's bottom edge (y = 0). The quiet chain takes the outer route and the stepping chain the inner one, so the P-chain node reaches INP on the left and the N-chain node INN on the right, in both halves. The two routes of a pair are mirror images and of equal length, and nothing runs between or beside them. Only the plates of the pair's own node joint cross them, and no clock, D, plate or reference line comes near them. At the top, the VREFN side of the pair's reset sits between their ends. The comparator axes sit at the axis of the cell ±(16 + 32 j) um (comparator_pitch of 32 um):

| comparator | nodes | axis x, um | INP, INN x, um |
|---|---|---|---|
| D0 | TNP3, TNN3 | 8.46 | 7.26, 9.66 |
| D1 | TNP2, TNN2 | 40.46 | 39.26, 41.66 |
| D2 | TNP1, TNN1 | 72.46 | 71.26, 73.66 |
| D3 | TNP0, TNN0 | 104.46 | 103.26, 105.66 |
| D4 | TPP0, TPN0 | 136.46 | 135.26, 137.66 |
| D5 | TPP1, TPN1 | 168.46 | 167.26, 169.66 |
| D6 | TPP2, TPN2 | 200.46 | 199.26, 201.66 |
| D7 | TPP3, TPN3 | 232.46 | 231.26, 233.66 |

The sixteen node resets are one 5u finger each, in a row just above the array with their gates upward, a pair over each channel. The left finger's drain and the right finger's source land on the two routes, and the VREFN sides of the pair meet between them and rise to the VREFN track, so P2D, VREFN and VCM run above the row and cross no route. The input plates come down the axis on two Metal4 columns (BP left, BN right) and tap the C0 bottom plates at row 0 of each band, beside the axis for the quiet chains and across it for the stepping chains. The reference lines (VCM, VREFN and the stepped reference) come down outside each C4 column, the stepped one outermost.

The plate, test and reference switches share one band above the node resets, in nmos and pmos groups side by side: the P side's nmos and pmos groups left of the axis, the TEST inverter's nmos on the axis and its pmos at the outer end of the P side's pmos group, the N side's groups mirrored on the right, and each stepped reference's switches at its own end. The nmos gates share the lower channel with the pmos drains and the other way round above, and route_channel packs nets whose spans lie apart onto one track. The cell is 241.7 um by 161.8 um.

## Sign-off

signoff/quantizer_core.toml (kind analog) includes the locked signoff/quantizer_core.limits.toml and lists the two drawn cells, qladder and strongarm, with their schematics and layouts. Its thresholds bench carries these two cells alone, so the threshold row is judged on the extracted core. signoff/texladq.toml lists the same layouts and simulated netlists, so every bench of the models configuration that carries the ladder or the comparators runs them extracted. The schematics carry no estimated wire loads, and `--schematic` runs them without any wiring.

| cell | DRC (KLayout deck) | LVS (Magic and netgen) | area |
|---|---|---|---|
| strongarm | no violation | 31 devices and 7 ports match | 2439 um2 |
| qladder | no violation | 1594 devices and 30 ports match | 39098 um2 |

The figures above are from `signoff run signoff/quantizer_core.toml --only drc,lvs` on the current layout. The planted fault missing_topvia (tests/faults/missing_topvia.patch) leaves out the TopVia1 of the first node joint (TNP0), which leaves the top plates of C0 of that chain open, and LVS of qladder catches it.

The drawn cells are simulated from netlists of their own, build/pex/strongarm.spice and build/pex/qladder.spice, which `make pex` builds after the layout as part of `make all`. `signoff extract` writes Magic's flat netlist of each cell with capacitance only, in the schematic's port order and net names, and python/texladq/pexmerge.py reduces it. Parallel fingers of one transistor are merged, shorted dummies (drain on source, or a resistor on one net) are dropped and rppd segments in series are joined. Fingers of one width become one device with m, which the PSP model simulates exactly as the separate fingers, while a single device with the summed w and ng would carry less drain and gate capacitance. Fingers of unequal widths are summed into w and ng. A node between two segments of the same kind that touches nothing but capacitors is removed, and each of its capacitors is moved to the ends of the joined resistor in proportion to its place along it. A share that would join a net to itself (a capacitor to VSS moved to a resistor end on VSS) is dropped. Every other wiring capacitor is kept as Magic wrote it. The extracted keys of both configurations point at these netlists, so signoff matches them against the schematic and requires at least half of Magic's capacitance.

| cell | Magic's netlist | simulated netlist | wiring |
|---|---|---|---|
| strongarm | 53 transistors, 22 rppd segments, 346 capacitors | 29 transistors, 2 rppd, 210 capacitors | 192.6 of 199.6 fF kept, 7.0 fF across VSS |
| qladder | 150 transistors, 1524 cap_cmim, 294 capacitors | 46 transistors, 1524 cap_cmim, 294 capacitors | 1699.7 fF, all kept |

`signoff run signoff/quantizer_core.toml --only lvs,pex` passes with both netlists (strongarm 31 devices, qladder 1594 devices). The joined 100 um rppd has 18 fewer contact ends than the ten drawn segments, which puts it 2.4% under them, and the capacitance of the removed nodes is lumped at its ends. The merged comparator therefore decides sooner than Magic's flat netlist, 1.921 against 1.962 ns at ss_cold in comparator_delay, while a netlist that keeps the segments costs 1.5 to 1.8 times the analysis time (doc/notes/pex-finger-merge.md). Merging the fingers alone moves no delay by more than 1.1 ps.

## Extracted ladder

`make ladder-grid` extracts the ladder (`signoff extract`) and solves its grid on the extracted wiring (doc/notes/ladder_grid.md). The two halves extract as mirror images, so the stepping chains of both pairs carry the same wiring, and so do the quiet chains. Each floating node carries 46 to 80 fF, most of it the Metal5 bottom plate of the next capacitor to the substrate and the edges of the plates along its own chain:

| node | stepping chain, fF | quiet chain, fF | to the partner node | to VSS | to the next node along the chain |
|---|---|---|---|---|---|
| 0 | 49.1 | 46.4 | 4.5 | 16.9 | 11.9 |
| 1 | 59.0 | 59.1 | 4.1 | 23.1 | 17.8 |
| 2 | 80.1 | 80.2 | 6.2 | 27.3 | 26.1 (stepping), 25.7 (quiet) |
| 3 | 50.9 | 51.7 | 4.8 | 13.6 | |

Node 0 couples 12.4 fF to its own input plate on the stepping chain and 11.1 fF on the quiet chain, and node 3 of the stepping chain couples 1.6 fF to its stepped reference. Each input plate carries about 167 fF of wiring (BP 166.3 fF, BN 167.5 fF), mostly to its select node inside the wide plate gates (44.8 and 40.7 fF) and to VCM (37.4 and 38.6 fF), and the plates couple 21.1 fF to each other. The stepped references carry 21.9 fF (RTP) and 21.6 fF (RTN).

The core's own thresholds bench runs the two drawn cells with their clocks, bias line and OTA2 outputs driven from the bench (benches/thresholds.py core), so signoff judges the threshold row on the extracted core.
