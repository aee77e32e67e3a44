# Quantizer core layout

The quantizer core is drawn by one Magic script, layout/quantizer_core.tcl, from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd in $PDK_ROOT/ihp-sg13g2/libs.tech/magic). `make layout` runs it on the xschem netlists in build/xschem and writes build/layout/strongarm.gds, qladder.gds and quantizer_core.gds. The script reads every transistor, capacitor and resistor with its nets and sizes from the netlist, and the ladder's unit counts from UNITS in xschem/schematics.py, so a size or a count changed there is drawn again by the next `make layout`. The placement of each device is written in the script. The wiring uses no router: every net has one Metal3 track in each channel it touches, each terminal reaches its track by a straight Metal2 stub, and a net that spans more than one channel gets one Metal4 column at the mean of its tracks. Magic leaves EXTBlock (111/0) out of the rppd bodies it writes, so tools/gds_extblock.py adds it to the GDS.

![quantizer core floorplan](quantizer_core_layout.png)

The picture is made by `make layout-png` (tools/layout_png.py, KLayout in batch). It shows the ladder above and the eight comparators below it, each centred under its pin pair on the ladder's bottom edge with its top edge 1 um below it. While the comparator cell is wider than the pitch less 2 um, the odd comparators drop one cell height so that none overlap. The wiring between the pins and the comparator inputs is not drawn yet, so quantizer_core is a floorplan and only the two leaf cells are signed off.

## Comparator

strongarm has three rows, from the bottom: the preamplifier's load resistors, the nmos row and the pmos row. Each row is mirror-symmetric about its own centre, with the OP side on the left and the OM side on the right, and OP and OM run on adjacent tracks whose neighbours are mirror images. The rows start at one left edge and are not yet centred on one axis, so the Metal4 columns are not exact mirror images (extracted wiring OP 39.0 fF, OM 37.3 fF). The preamplifier input pair (MPINP, MPINN), the latch input pair (MINP, MINN) and the cross-coupled pairs (MXP, MXM and MNP, MNM) are each split in two halves placed A B B A about the centre, with a dummy of the same length outside each group. The two 100 um rppd loads are cut into ten 10 um segments each and interleaved A B B A, with a dummy segment at both ends. Tap strips run the full width above the pmos row and below the nmos row.

| row | devices, left to right |
|---|---|
| pmos | MCKP, SR latch and set driver (MQPA, MQPB, MSP), MXP/MXM, MINP/MINN, MTAIL, MPINP/MPINN, MPT, the equaliser MEQ on the axis, then the mirror image, MOP |
| nmos | MCKN, SR latch and set driver (MQNA, MQNB, MSN), MRP, MNP/MNM, then the mirror image, MON |
| rppd | dummy, RPM RPP RPP RPM five times, dummy |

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

signoff/quantizer_core.toml (kind analog) includes the locked signoff/quantizer_core.limits.toml and lists the two drawn cells, qladder and strongarm, with their LVS netlists (build/lvs). Its thresholds bench carries these two cells alone, so the threshold row is judged on the extracted core. With `-D netlists=xschem --schematic` the same bench runs the schematics with their wire loads, as the models configuration does.

| cell | DRC (KLayout deck) | LVS (Magic and netgen) | area |
|---|---|---|---|
| strongarm | no violation | 31 devices and 7 ports match | 3888 um2 |
| qladder | no violation | 1594 devices and 30 ports match | 39098 um2 |

The figures above are from `signoff run signoff/quantizer_core.toml --only drc,lvs` on the current layout. The planted fault missing_topvia (tests/faults/missing_topvia.patch) leaves out the TopVia1 of the first node joint (TNP0), which leaves the top plates of C0 of that chain open, and LVS of qladder catches it.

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
