# Quantizer core layout

The quantizer core is drawn by one Magic script, layout/quantizer_core.tcl, from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd in $PDK_ROOT/ihp-sg13g2/libs.tech/magic). `make layout` runs it on the xschem netlists in build/xschem and writes build/layout/strongarm.gds, qladder.gds and quantizer_core.gds. The script reads every transistor, capacitor and resistor with its nets and sizes from the netlist, and the ladder's unit counts from UNITS in xschem/schematics.py, so a size or a count changed there is drawn again by the next `make layout`. The placement of each device is written in the script. The wiring uses no router: every net has one Metal3 track in each channel it touches, each terminal reaches its track by a straight Metal2 stub, and a net that spans more than one channel gets one Metal4 column at the mean of its tracks. Magic leaves EXTBlock (111/0) out of the rppd bodies it writes, so tools/gds_extblock.py adds it to the GDS.

![quantizer core floorplan](quantizer_core_layout.png)

The picture is made by `make layout-png` (tools/layout_png.py, KLayout in batch). It shows the ladder above and the eight comparators below it. The wiring between the ladder and the comparators is not drawn yet, so quantizer_core is a floorplan and only the two leaf cells are signed off.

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

Each ratio capacitor is drawn as columns of unit cap_cmim squares, at most 32 units high, on one Metal5 bottom plate under one TopMetal1 strip. Both plates drop at the foot of the column, the bottom plate through a Metal5 tongue and a via stack kept 0.81 um from the capacitor (MIM.i) and the top plate through TopVia1 onto a Metal5 island. The negative-threshold pair fills the left half of the array and the positive pair the mirror image on the right, so C4 of both pairs sits at the centre. Within each capacitor, one chain's columns are placed between two halves of the other chain's, which gives the two chains a common centroid and only two shared edges, and the outer chain alternates from one capacitor to the next.

| item | value |
|---|---|
| unit | 2.66 um square, the nearest to the schematic's 2.656 um on the 5 nm grid |
| column pitch, row pitch | 5.0 um, 3.4 um |
| columns a chain | C0 2, C1 3, C2 6, C3 8, C4A 1, C4B 1 |

Under the array, the node tracks run in compared pairs (TPPj beside TPNj, TNPj beside TNNj). The coupling between two compared nodes does not move their own threshold, but it loads the difference of the chains at the other thresholds, and the grid is solved with it (doc/notes/ladder_grid.md). A VREFN track separates one pair from the next. The sixteen node reset switches have a row of their own under this channel, each below its node's columns, and their gate line P2D runs in the channel beneath them, two channels from the node tracks. The plate, test and reference switches are in a pmos and an nmos row at the bottom, mirrored with the P side on the left.

## Sign-off

signoff/quantizer_core.toml (kind analog) includes the locked signoff/quantizer_core.limits.toml and lists the two drawn cells, qladder and strongarm, with their LVS netlists (build/lvs). Its thresholds bench carries these two cells alone, so the threshold row is judged on the extracted core. With `-D netlists=xschem --schematic` the same bench runs the schematics with their wire loads, as the models configuration does.

| cell | DRC (KLayout deck) | LVS (Magic and netgen) | area |
|---|---|---|---|
| strongarm | no violation | 31 devices and 7 ports match | 2439 um2 |
| qladder | no violation | 2258 devices and 30 ports match | 79269 um2 |

The figures above are from `signoff run signoff/quantizer_core.toml --only drc,lvs` on the current layout. The planted fault missing_topvia (tests/faults/missing_topvia.patch) leaves out the TopVia1 of the first capacitor column, and LVS of qladder catches it.

The drawn cells are simulated from netlists of their own, build/pex/strongarm.spice and build/pex/qladder.spice, which `make pex` builds after the layout as part of `make all`. `signoff extract` writes Magic's flat netlist of each cell with capacitance only, in the schematic's port order and net names, and python/texladq/pexmerge.py reduces it. Parallel fingers of one transistor are merged, shorted dummies (drain on source, or a resistor on one net) are dropped and rppd segments in series are joined. Fingers of one width become one device with m, which the PSP model simulates exactly as the separate fingers, while a single device with the summed w and ng would carry less drain and gate capacitance. Fingers of unequal widths are summed into w and ng. A node between two segments of the same kind that touches nothing but capacitors is removed, and each of its capacitors is moved to the ends of the joined resistor in proportion to its place along it. A share that would join a net to itself (a capacitor to VSS moved to a resistor end on VSS) is dropped. Every other wiring capacitor is kept as Magic wrote it. The extracted keys of quantizer_core.toml point at these netlists, so signoff matches them against the schematic and requires at least half of Magic's capacitance.

| cell | Magic's netlist | simulated netlist | wiring |
|---|---|---|---|
| strongarm | 51 transistors, 22 rppd segments, 338 capacitors | 29 transistors, 2 rppd, 240 capacitors | 247.7 of 256.6 fF kept, 8.9 fF across VSS |
| qladder | 112 transistors, 2212 cap_cmim, 345 capacitors | 46 transistors, 2212 cap_cmim, 345 capacitors | 2500.1 fF, all kept |

`signoff run signoff/quantizer_core.toml --only lvs,pex` passes with both netlists (strongarm 31 devices, qladder 2258 devices). In comparator_delay at tt, with the strongarm layout and this netlist listed in the models configuration, the simulated comparator decides in 2.4163 ns (D rising) and 2.5144 ns (D falling), against 2.4454 ns and 2.5729 ns from Magic's flat netlist, at 20.13 against 20.11 uW. The run takes 14987 Newton iterations against 14880, with 45 model instances against 87 (the bias cell included), so the device evaluations fall to 0.52 of the flat run's. Merging the fingers alone moves no figure by more than 1.1 ps, so the difference comes from the joined loads. The joined 100 um rppd has 18 fewer contact ends than the ten drawn segments, which puts it 2.4% under them (50.92 against 52.18 kohm at tt), and the capacitance of the removed nodes is lumped at its ends.

## Extracted ladder

The floating nodes carry 97 to 226 fF of wiring capacitance in the extracted ladder, of which 26 to 36 fF is to the partner node of the same comparator and 21 to 64 fF to each neighbouring node of the same chain. The grid (56, 84, 163, 234, 8 + 8) is solved for this wiring, and `make ladder-grid` checks the built grid against a new extraction (doc/notes/ladder-extracted-node-capacitance.md). The core's own thresholds bench runs the two drawn cells with their clocks, bias line and OTA2 outputs driven from the bench (benches/thresholds.py core), so signoff judges the threshold row on the extracted core.
