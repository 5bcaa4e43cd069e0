# bmult_a and bmult_b, beta-multiplier current sources

## 1 Design

Each cell is the current source subcircuit of section 5.2.2 of "Research on area-efficient, low power reference circuit" (Fig. 5.2). M1 and M2 share their gate (NBIAS), M1 is diode-connected, and M2 is K2/K1 times as wide, with the triode nMOS M5 in its source. M5 takes the place of the resistor of a classic beta-multiplier. Its gate is set by the diode-connected M6, which runs in saturation at a large overdrive, so that M5 stays in deep triode. Three equal branches of a cascoded pMOS mirror feed M1, M2 and M6. The loop settles where V_DS5 equals n U_T ln(K2/K1) less the body-effect shift of M2 (equation 5.5), and the current rises with temperature.

Cell A has the lower TC. In equations 5.20 and 5.21 the lower TC comes with the larger K2/K1, but on this kit the TC follows the overdrive of M6 as much as K2/K1, and the sizer's cell A has the smaller ratio (5 against 8). The reference core of a later release mirrors alpha I_A against beta I_B so that the two TCs cancel.

The devices and their nets are listed below. Every pMOS body is VDD and every nMOS body is VSS.

| Device | Drain | Gate | Source | Role |
| --- | --- | --- | --- | --- |
| MP1, MP1C | p1, ncas | PBIAS, pcas | VDD, p1 | mirror branch into M1 |
| MP2, MP2C | PBIAS, pcas | PBIAS, pcas | VDD, PBIAS | diode stack of the mirror |
| MP3, MP3C | p3, g5 | PBIAS, pcas | VDD, p3 | mirror branch into M6 |
| M1C, M1 | ncas, NBIAS | ncas, NBIAS | NBIAS, VSS | diode stack, sets the nMOS cascode bias |
| M2C, M2 | pcas, d2 | ncas, NBIAS | d2, s2 | cascoded M2 |
| M5 | s2 | g5 | VSS | triode resistor, a series stack |
| M6 | g5 | g5 | VSS | bias diode of M5, a series stack |

M2 is cascoded because its drain would otherwise sit one pMOS diode stack below VDD and follow the supply. The loop multiplies that drain sensitivity by 2 / ln(K2/K1). With M2C removed from a copy of the rendered netlists of the first cut (commit 0b65d8b), the line bench gave 12.8 %/V (A) and 29.9 %/V (B) at tt on the schematic (doc/design_review.rst, case S1, which names the run).

The loop also holds a high state, with g5 near VDD and about 0.5 uA, which the first sizes of this cell fell into for several M5 and M6 stacks. Neither cell has a start-up circuit, so both benches set nodesets near the working point at 27 C and 3.3 V and sweep outwards from there, bmult_temp to 80 C and to -20 C in 1 C steps and bmult_line to 3.6 V and to 3.0 V in 10 mV steps, so that each point starts from its neighbour. A sweep that starts cold from the nodesets at -20 C or at 3.0 V found a state near 110 nA with V_DS5 of about 2 mV at some corners. Both benches refuse any state whose V_DS5 lies outside 1 to 2 times U_T ln(K2/K1), or whose g5 is within 1 V of VDD, where MP3 and MP3C would leave saturation, at every point of the sweep. They run with reltol = 1e-5, because ngspice's default of 1e-3 left errors of a few 0.1 % in the loop current, which read as up to 0.5 %/V of line.

## 2 Sizes

The sizes are the sizer's (docs/sizer.md), written by `make size` into design/nanobias.toml. Every device is built from units of one width for its type, 0.5 um for nMOS and 1.0 um for pMOS, because the per-square current of the hv devices changes with width. The table gives each device as m parallel units of W/L, times a stack of units in series.

| Device | bmult_a | bmult_b |
| --- | --- | --- |
| MP1, MP2, MP3, each | 14 x 1.0/10 | 14 x 1.0/10 |
| MP1C, MP2C, MP3C, each | 2 x 1.0/10 | 2 x 1.0/10 |
| M1 | 4 x 0.5/5 | 2 x 0.5/5 |
| M2 | 20 x 0.5/5 (K2/K1 = 5) | 16 x 0.5/5 (K2/K1 = 8) |
| M1C, M2C, each | 2 x 0.5/5 | 2 x 0.5/5 |
| M5 | 0.5/9.14, stack of 5 | 0.5/9.13, stack of 5 |
| M6 | 0.5/10, stack of 24 | 0.5/10, stack of 14 |

MP1 to MP3 hold the 14 mirror units that the core's weights are copied from (26 and 20 copy units, section 3 of docs/sizer.md). The length of M5 is the sizer's re-solve after that rounding.

MP2C, the diode-connected cascode of the mirror, only sets the cascode bias pcas, so its size moves the line figure and little else. A copy of the design of commit bfcfafc (M5 of 9.13 um and 9.12 um) with MP2C of bmult_a at 3 units in place of 2, run with `signoff sim signoff/nanobias.toml BENCH --corner C --schematic` against the clean copy at all five corners, moved I_A by at most 0.04 % and TC_A by at most 1.2 ppm/C (0.07 %). The line figure of I_A moved from 0.0217 to 0.0251 %/V at ff_hot (+15.5 %) and by 3 % or less at the other corners. The weighted pair with the trim's units moved from 46.8 to 52.5 ppm/C at tt and from 25.2 to 30.4 ppm/C at ff_hot, because the subtraction multiplies the change of TC_A by G.

## 3 Layout

truebias.layout writes a Magic script for each cell from design/nanobias.toml alone. The units are the kit's generators (sg13g2::sg13_hv_nmos, sg13g2::sg13_hv_pmos). Each cell holds four arrays, each with one dummy row and column on every side and its own guard ring, a p+ tap for nMOS and an n+ tap in NWell for pMOS. Tap rows of the ring's own type cross an array wherever a unit would otherwise lie more than 19 um from a tie, inside the 20 um of the kit's latch-up rules LU.a and LU.b. They are placed in mirror pairs about the array's centre, so that they move no group's centroid, and the sizer chooses each array's rows for a near-square ring.

| Array | Devices | Pattern | Rows x columns, bmult_a | bmult_b | Tap rows |
| --- | --- | --- | --- | --- | --- |
| mirror | MP1 .. MP3C | common centroid | 8 x 6 | 8 x 6 | 2 |
| pair | M1, M2, M1C, M2C | common centroid | 5 x 6 | 5 x 5 | 2 |
| triode | M5 | series units end to end, joined on Metal1 | 5 x 1 | 5 x 1 | none |
| bias | M6 | series units end to end, joined on Metal1 | 9 x 3 | 7 x 2 | 2 |

The arrays are packed in two rows, the largest first, with one routing channel between them. Terminals drop on Metal2 to Metal3 tracks in a channel under each unit row, and the tracks end on Metal4 trunks at the right side of their own array. A net that several arrays share, and every port, runs on Metal5 in the channel between the rows, so that no net crosses the cell twice, and each port leaves the cell at the channel's nearer end, where it is labelled. The nets s2 and g5 carry labels too, so that the benches can probe them on the extracted netlist. build/layout/CELL.json gives each array's pattern and ring, the centroid of every group, and the cell's bounding box, ring area and gate area, which `make layout` prints.

The table gives the cells of this release against those of the previous release (commit d522b46), from `make layout`. The target is a bounding box of at most 1.6 times the area that the rings enclose.

| Cell | Bounding box (um) | Area (um2) | Rings (um2) | Area over rings | Gates (um2) |
| --- | --- | --- | --- | --- | --- |
| bmult_a, d522b46 | 228.6 x 163.3 | 37 325 | 14 252 | 2.62 | 693 |
| bmult_a | 151.3 x 164.1 | 24 825 | 16 329 | 1.52 | 693 |
| bmult_b, d522b46 | 228.6 x 163.3 | 37 325 | 12 959 | 2.88 | 628 |
| bmult_b | 151.2 x 156.0 | 23 586 | 14 790 | 1.59 | 628 |

`signoff run` measures 24 747 um2 and 23 510 um2 on the GDS. The tap rows and their square arrays add about 2 000 um2 of ring area to each cell, and the packing removes the empty space beside the long mirror and the routing column at the cell's edge.

`make layoutcheck` reads each cell's GDS and its placement report with KLayout (truebias/layoutcheck.py) and measures three figures. Every array of the report must lie in a closed tap ring of its own type, within 1 um of the ring's place in the report. A p+ tap is Activ with pSD outside NWell, and an n+ tap is Activ without pSD inside NWell, as in the kit's DRC deck. The LU.b figure is the largest distance from any point of N+ Activ outside NWell, gate areas included, to a p+ tap with a contact, found to within 5 nm. The wide-line figure is the least space beside a line wider than a rule's width over a parallel run longer than the rule's run, for M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured square to the facing edges. Shielding is left off, because the kit deck's own check misses the space between two wide lines. The fault guard_ring_removed drops the triode array's ring in a copy of the layout writer, and `signoff run` requires `make layoutcheck` to fail on it. The table gives the worst value of each figure from `make layoutcheck` on the cells of this release.

| Figure | Limit | bmult_a | bmult_b |
| --- | --- | --- | --- |
| Arrays without a closed ring | 0 | 0 of 4 | 0 of 4 |
| LU.b, N+ to the nearest tie (um) | at most 20 | 16.891 at (124.640, 21.110), triode | 16.890 at (124.625, 21.110), triode |
| Mn.e, space beside a line wider than 0.39 um (um) | at least 0.24 | 0.600 at (102.920, 56.110), Metal4 | 0.600 at (102.920, 56.110), Metal4 |
| M1.e, M1.f, Mn.f, TM2.bR | 0.22, 0.6, 0.6, 5 um | no wide line with a neighbour within 2 um | no wide line with a neighbour within 2 um |

A cell may also hold MIM capacitors, which neither beta-multiplier has. Each is an entry `NAME = { w, l, top, bottom, count }` under [cell.CELL.cap] of the design file, in um, with count MIM devices in parallel. The capacitor macro of templates/cells/devices.j2 writes one cap_cmim line for each device, top plate first, and truebias.render refuses a capacitor that the cell's template does not render. The design reader refuses a side under 2 um (the least side of the kit's generator), a device over 5625 um2 (MIM.g) and a side off the 0.01 um grid, on which the generator's centred plates stay on Magic's 5 nm grid.

Each capacitor is a block of its own in the two rows, without a ring. Its devices are stacked upwards, each drawn by sg13g2::cap_cmim with guard 0, because a guard ring would make it a cap_rfcmim. The bottom plate (Metal5, 0.6 um past the MIM) leaves on a Metal5 tab, and the top plate (TopMetal1) on a TopMetal1 tab 1.64 um wide that drops through a TopVia1 and a Via4. Both end on Metal4 trunks at the block's right side, the bottom plate's trunk nearer, and reach the channel's buses as an array's nets do. The block's outline lies 1 um outside the Metal5 plates, so a plate stays 1.8 um from the nearest bus. A plate net that is neither a port nor a net of an array is refused, because LVS would pass it as a dangling net on both sides. truebias.layoutcheck fails any Activ inside a capacitor block, and every transistor array still needs its closed ring.

The test cell capmirror is a cascoded nMOS mirror whose gate line holds the capacitor. Its netlist, script and report are written by `build/venv/bin/python tests/cases/capmirror.py build/FOLDER tests/cases/DESIGN`, and its GDS by Magic as `make layout` runs it. `signoff run tests/cases/signoff_capmirror.toml -D build=build/FOLDER --only drc,lvs,pex` and truebias.layoutcheck passed on each design file of the table below. The areas of the table are those of the placement report, the block's with its two trunks, and the cell's as `signoff run` measures it.

| Design file | W x L x count (um) | MIM (um2) | Metal5 plates (um2) | Block (um2) | Cell, signoff (um2) |
| --- | --- | --- | --- | --- | --- |
| design_capmirror.toml | 30 x 20 x 2 | 1 200 | 1 322.9 | 1 726.1 | 2 737 |
| design_cap_at_mimg.toml | 75 x 75 x 1 | 5 625 | 5 806.4 | 6 428.0 | 9 028 |
| design_cap_least.toml | 2 x 2 x 1 | 4 | 10.2 | 47.8 | 1 088 |
| design_cap_upper.toml | 20 x 10 x 1 | 200 | 237.4 | 359.0 | 1 246 |

## 4 Figures

The figures below come from `signoff run signoff/nanobias.toml` on the extracted netlists of this release, the run that .ci/run makes. bmult_temp sweeps -20 C to 80 C and bmult_line sweeps the supply from 3.0 V to 3.6 V, so the corner gives the process and the other condition.

| Figure | tt | ss_cold | ff_hot | sf | fs | Row |
| --- | --- | --- | --- | --- | --- | --- |
| I_A at 27 C (nA) | 43.25 | 40.75 | 46.16 | 41.98 | 44.68 | 5 to 50 at tt |
| I_B at 27 C (nA) | 42.36 | 39.84 | 45.30 | 41.08 | 43.80 | 5 to 50 at tt |
| TC_A, box (ppm/C) | 1744 | 1834 | 1661 | 1789 | 1703 | at least 0 |
| TC_B, box (ppm/C) | 2312 | 2430 | 2195 | 2371 | 2254 | at least 0 |
| TC_B - TC_A (ppm/C) | 568 | 596 | 534 | 583 | 552 | at least 0 |
| V_DS5 of A at 27 C (mV) | 50.1 | 49.9 | 50.4 | 50.0 | 50.2 | 1 to 2 x U_T ln 5 |
| V_DS5 of B at 27 C (mV) | 70.3 | 69.9 | 70.7 | 70.1 | 70.5 | 1 to 2 x U_T ln 8 |
| Line of I_A (%/V) | 0.0153 | 0.0259 | 0.0216 | 0.0146 | 0.0162 | at most 0.125 |
| Line of I_B (%/V) | 0.0154 | 0.0257 | 0.0199 | 0.0145 | 0.0165 | at most 0.125 |
| 22/14 I_A - 17/14 I_B at 27 C (nA) | 16.52 | 15.66 | 17.53 | 16.09 | 17.02 | |
| TC of that output, box (ppm/C) | 45.9 | 45.2 | 25.0 | 46.7 | 37.4 | at most 400, own target 150, stretch 100 |
| That output against the trim's 16.52 nA (%) | -0.015 | | | | | -5 to 5 at tt |

The last three lines come from bmult_pair, a bench that make netlists renders from templates/benches with the trimmed weights of design/nanobias.toml. It weights the two extracted cells' currents in arithmetic, because the core is not drawn yet. bmult_pair also prints yield_pair in every run. It is 1 when both cells hold their working state, the weighted output stays above zero at every step from -20 C to 80 C and its box TC is at most 400 ppm/C, and 0 otherwise, so a sample whose output reaches zero counts as a failed die and is never dropped. The stretch row bmult_pair_yield takes the mean over 30 mismatch samples at tt and gates nothing. `signoff sim signoff/nanobias.toml bmult_pair --corner tt --schematic --samples 30` gives 0.067 (2 of 30 samples), with seven samples at zero or below and 21 of the other 23 above 400 ppm/C, and `signoff run` gives 0.133 (4 of 30) on the extracted netlists. The line rows give each subcircuit its share of the core's 1.0 %/V. The subtraction can add the two sensitivities with a gain of up to 2G - 1, which is 8 at the plan's G of 4.5. The drawn areas are 24 747 um2 and 23 510 um2 (section 3), against 37 212 um2 each in the previous release and 12 112 um2 and 10 077 um2 for the first cut of commit 0b65d8b. Most of the growth over the first cut is the 14-unit mirror devices that the weights need.
