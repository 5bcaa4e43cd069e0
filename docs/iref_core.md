# iref_core datasheet

## 1 Design

iref_core is the 100 nA reference of the nanobias block. It holds the two beta-multipliers of docs/bmult.md as loops A and B, the subtraction I_REF = alpha I_A - beta I_B, a cascoded output stage with one sink and one source output, and one start-up circuit for each loop. The cell is drawn flat from design/nanobias.toml ([cell.iref_core]), which `make size` writes. The netlist template (templates/cells/core.spice.j2) and the layout writer (truebias/layout) read that table apart from each other, so LVS compares two renderings of the same sizes.

Each weight is a copy of its loop's pMOS mirror, drawn inside that loop's common-centroid mirror array and cascoded from the loop's own cascode diode, so that the copy's drain sits at the diode's voltage. alpha I_A flows into node x. beta I_B is turned round by a 1:1 nMOS mirror and drawn out of x. The difference feeds the nMOS output diode, whose gate line mirrors it out at output_ratio to IREFN and at two units to a pMOS output diode of two units, which mirrors it out at output_ratio to IREFP. The pMOS diode carries twice the core current because its gate holds the IREFP copies, and its charge sets how fast IREFP settles. Every mirror carries a cascode whose gate is a diode stacked on its own diode, so that every copy sees its diode's drain voltage.

A loop also holds its zero-current state. The start-up inverter of each loop senses NBIAS with an nMOS of at least the W/L of M1, and its pull-up is a stack of diode-connected pMOS units. While NBIAS is low the inverter's output (su) rises and turns on a pull-down that draws current from the loop's cascode diode (pcas), which turns on both pMOS diodes of the loop's mirror. The pull-down is placed on pcas and not on PBIAS, because with PBIAS pulled low the cascodes MP1C and MP3C lose their gate drive and the loop stays off. Once the loop runs, the inverter's output sits a few microvolts above VSS and the pull-down is off.

A pMOS capacitor from VDD to su (suk) lifts the inverter's output on every rise of VDD, so the pull-down also conducts after a short interruption of the supply. There NBIAS keeps about half its voltage while g5, the gate of the triode resistor M5 and of the diode stack M6, loses nearly all of it, so the inverter alone hardly fires and g5 is charged by the loop's own small current for some hundreds of microseconds. During that time alpha I_A lies under beta I_B, node x collapses and every output sags. The kick capacitor holds a quarter of the gate area on g5 (section 5).

## 2 Ports

The ports are listed in the order of the subcircuit.

| Port | Direction | Function |
| --- | --- | --- |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground |
| IREFN | output | sinks output_ratio times I_REF, held at VDD - 1.0 V by its load |
| IREFP | output | sources output_ratio times I_REF, held at 1.0 V by its load |

## 3 Devices

Every device is built from the unit of its type (sg13_hv_nmos of W = 0.5 um, sg13_hv_pmos of W = 1 um). The table gives the devices that iref_core adds to the two loops, as `make size` wrote them for this release.

| Device | Type | Units of L = 10 um | Function |
| --- | --- | --- | --- |
| alpha, alphac | pMOS | 22, 4 | weight of I_A and its cascode, in loop A's mirror array |
| beta, betac | pMOS | 17, 4 | weight of I_B and its cascode, in loop B's mirror array |
| subd, sub, subdc, subc | nMOS | 2 in series each, 2, 2 | 1:1 mirror of beta I_B with its cascode diode and cascode |
| outnd, outn, outn1 | nMOS | 8 in series, 6 x 8, 2 x 8 | output diode, IREFN copy and the copy that feeds the pMOS diode |
| outndc, outnc, outn1c | nMOS | 2, 12, 4 | cascode diode and cascodes |
| outpd, outp, outpdc, outpc | pMOS | 2 x 6, 6 x 6, 4, 12 | pMOS output diode, IREFP copy, cascode diode and cascode |
| a_sun, b_sun | nMOS | 8, 4 | start-up inverter nMOS, W/L of M1 of its loop |
| a_sup, b_sup | pMOS | 5 diode-connected in series | start-up pull-up |
| a_supd, b_supd | nMOS | 1 | start-up pull-down on the loop's pcas |
| a_suk, b_suk | pMOS | 4, 3 | start-up kick capacitor from VDD to su, gate on su |

The mirror stacks are the fewest units in series that hold gm/ID at or under 8 /V at tt, rounded up to an even count so that every common-centroid array keeps at most one odd group. The pull-up is the fewest diode-connected units whose current stays at or under 0.5 nA at ff and 3.6 V from -20 C to 80 C in ngspice ([budget] pullup_na of design/targets.toml). The kick capacitor is the fewest pMOS units whose gate area reaches a quarter of the gate area on the loop's g5 net (M5 and M6), 142.85 um2 in loop A and 92.83 um2 in loop B.

## 4 Performance

The rows below hold iref_core to the design's own targets, on the extracted layout at the five corners of signoff/nanobias.limits.toml. The specification's rows stay on iref_top. The TC target of 150 ppm/C is tighter than the specification's 400 ppm/C because one trim unit moves the box TC by about 290 ppm/C, and the line target of 1.0 %/V is the core's share of the 2 %/V budget. The figures are those of `signoff run signoff/nanobias.toml` on this release (build/signoff/nanobias/spec/values.csv), in which every row below passed.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| core_iout_n (nA) | 90 to 110 at tt | 99.06 | | | | |
| core_iout_p (nA) | 90 to 110 at tt | 99.06 | | | | |
| core_tc_n (ppm/C) | -150 to 150 | -45.0 | -44.5 | -24.0 | -46.0 | -36.5 |
| core_tc_p (ppm/C) | -150 to 150 | -44.9 | -42.7 | -24.1 | -45.9 | -36.4 |
| core_line_n (%/V) | -1.0 to 1.0 | 0.0180 | 0.0287 | 0.0322 | 0.0171 | 0.0189 |
| core_line_p (%/V) | -1.0 to 1.0 | 0.0162 | 0.105 | 0.0286 | 0.0156 | 0.0170 |
| core_tsettle_n (us) | 500 | 107.1 | 219.4 | 183.8 | 99.1 | 94.8 |
| core_tsettle_p (us) | 500 | 128.0 | 234.4 | 198.0 | 121.0 | 118.1 |
| core_startup (nA) | 10 | 0.00122 | 0.0000042 | 0.143 | 0.00246 | 0.00061 |

The worst margins are those of the output currents at tt, 9 % inside the window, and of core_tsettle_p at ss_cold, 266 us under the limit. The TC of the outputs is negative at every corner because the trim's weights leave a small negative slope, and the row judges its size.

The figures that no row holds come from `signoff sim signoff/nanobias.toml core_dc core_noise --corner CORNER --out build/datasheet/CORNER` on the extracted layout, one run a corner. Noise is integrated from 10 Hz to 100 kHz through an H-source transresistance, and the start-up current is that of both pull-ups with each inverter's output held at 0 V.

| Figure | tt | ss_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- |
| IREFN at 27 C or the corner (nA) | 99.06 | 93.61 | 104.99 | 96.46 | 102.07 |
| IREFP (nA) | 99.06 | 93.57 | 104.99 | 96.46 | 102.07 |
| Supply current (uA) | 0.508 | 0.435 | 0.574 | 0.493 | 0.525 |
| Noise of IREFN (nA rms) | 0.922 | 0.907 | 0.907 | 0.899 | 0.948 |
| Noise of IREFP (nA rms) | 0.891 | 0.880 | 0.873 | 0.869 | 0.917 |

The unfiltered core is close to the specification's 1 nA rms on its own, as section 2.4 of the plan expects, so the tree's gate filters must carry the noise row of iref_top. On the schematic the same bench gives 1.142 nA for IREFN at tt (`make proof`), and the extracted nodes add capacitance that lowers the core's bandwidth. The spectrum at tt falls as 1/f from 0.076 nA/rtHz at 10 Hz to a floor near 0.012 nA/rtHz from 1 kHz to 4 kHz and rolls off above about 6 kHz (schematic, ngspice .noise with 5 points a decade).

The spread of the reference itself comes from `make proof`, which runs core_dc over signoff's 30 fixed-seed samples at tt on the schematic: sigma(IREFN) / IREFN is 36.1 % over the 26 samples whose output stays at 50 nA or more. core_dc voids a sample under 50 nA, so the low tail is left out, and the sampled model of the sizer gives 66.8 % over every die of the same core (docs/sizer.md, section 6). On a die in that tail beta I_B can exceed alpha I_A, and then the output diode gets no current and both outputs are off. The mismatch goal is out of reach with these cells, as docs/sizer.md records.

## 5 Start-up

Each loop starts through its inverter and the kick capacitor on su (section 1). From 0 V the inverter fires because NBIAS starts at 0 V. After a short interruption of the supply NBIAS comes back near 0.6 V and g5 near 0.56 V against its working 1.28 V (loop A at ss, -20 C and 3.0 V), so the inverter alone fires for about 10 us, and loop A then charges g5 with its own current for some 350 us while beta I_B exceeds alpha I_A. The kick capacitor lifts su by its share of the supply's rise, and the pull-down then conducts until the inverter's nMOS has discharged su, which it does faster as the loop comes up.

The kick's size was chosen on the extracted iref_top of the previous release with kit pMOS devices added to its netlist, not drawn, in the startup bench of iref_top (docs/iref_top.md, section 4: a start from 0 V, and a restart after 20 us at 0 V). The table gives tsettle from the end of each ramp for the worst of the eight outputs, the restart after a dip to 1.5 V for 20 us at ss_cold, and the largest output current over its final value during the restart. A larger kick overdrives both loops (g5 rises to 2.3 V and more) and slows the return from a dip that leaves the loops running, so a quarter of the gate area on g5 was kept.

| Kick units A, B (share of g5's gate area) | ss_cold start, restart (us) | ff_hot start, restart (us) | ss_cold, dip to 1.5 V (us) | Peak over final, ss_cold, ff_hot |
| --- | --- | --- | --- | --- |
| none | 453.2, 561.0 | 236.1, 344.3 | 103.9 | 1.00, 1.01 |
| 2, 2 (0.14, 0.22) | 335.8, 322.9 | 153.8, 141.0 | | 1.00, 1.05 |
| 4, 3 (0.28, 0.32) | 320.2, 244.4 | 215.3, 238.4 | 102.2 | 1.20, 1.62 |
| 8, 5 (0.56, 0.54) | 281.4, 224.4 | 245.0, 256.6 | 318.5 | 1.79, 2.56 |
| 15, 10 (1.05, 1.08) | 167.6, 255.9 | 258.9, 264.8 | 298.7 | 2.2, 3.6 |

With 4 and 3 units the restart from the same probe held at ss_cold after 1 us, 5 us, 100 us and 1 ms at 0 V (183.8, 229.5, 262.6 and 275.6 us) and with ramps of 1 us and 1 ms (273.9 and 201.7 us), and at ff_hot with ramps of 1 us and 1 ms (251.4 and 159.3 us). With 15 and 10 units a supply step of 50 mV or 0.6 V with 10 us edges lifted su by at most 71 mV, and the outputs moved and settled as they do without the kick. The capacitor adds no DC current, and its n-well leaks from VDD to the substrate.

core_startup ramps the supply from 0 V in 10 us and runs 1.5 ms past the ramp from 0 V on every node, so no nodeset reaches the transient. The final value is the mean of the last 50 us, and tsettle is the last time outside 1 % of it. The run fails unless both loops end in their working window, each output ends at 50 nA or more and within 1 % of an operating point taken in the same deck, and that point is in the working window too.

The crossings of the specification's ranges were run outside CI by `make crossings JOBS=8` on this release: core_startup on the extracted layout with ramps of 1 us, 10 us and 1 ms (signoff/crossings.toml). The same target runs iref_top and ibias_tree, whose figures are in docs/iref_top.md, section 7. Every case starts both loops into their working window. The table gives tsettle from the end of the ramp, IREFN and IREFP.

| Crossing | 1 us ramp | 10 us ramp | 1 ms ramp |
| --- | --- | --- | --- |
| ss, -20 C, 3.0 V | 221, 236 us | 209, 224 us | 100, 115 us |
| ff, 80 C, 3.0 V | 176, 190 us | 146, 158 us | 97, 112 us |
| ss, -20 C, 3.0 V, cap bcs | 221, 236 us | 209, 224 us | 100, 115 us |
| ff, 80 C, 3.6 V, cap wcs | 194, 208 us | 174, 188 us | 104, 118 us |

The cap corner does not move the core, which holds no MIM capacitor. The slowest case is IREFP after a 1 us ramp at ss and -20 C, 236 us from the end of the ramp and 264 us inside 500 us. Without the kick capacitor the same case took 357 us, and IREFP after a 10 us ramp 388 us.

## 6 Proof and second sources

`make proof` (docs/sizer.md, section 4) holds the drawn core to the sizer at tt. The output current and box TC agree with the trim's arithmetic on the two cells within 0.1 % and 0.7 ppm/C, which shows that the drawn subtraction and output mirrors carry the trimmed weights. The model's own weighted TC misses as it does for the two cells. The sizer's noise of 0.585 nA holds the alpha, beta and output mirrors only and misses core_noise at tt (1.142 nA on the schematic) by -48.8 %, a listed miss. A first-order figure of the loops' own noise, each device's gate noise through its offset sensitivity of section 6 of docs/sizer.md, gives 0.536 nA of flicker noise and 0.862 nA of thermal noise with the thermal part cut at 8 kHz, 1.17 nA in all with the mirrors. That figure is a worked check, not yet the sizer's prediction, because the sizer has no estimate of the core's bandwidth.

The start-up current at ff_hot (0.143 nA in core_dc) is held to a figure worked from the pull-up's sizes with the fitted weak-inversion law of the pMOS: five diode-connected units share 3.6 V, each unit's drop is found from the one above it with the same current, and the current is bisected until the drops add up. It gives 0.038 nA for both loops, -73.3 %, a listed miss. The law takes the body effect as linear through n, which the lower units of the stack, up to 2.9 V above their bulk, pay for. The ngspice sweep of the stand-alone stack that sizes the pull-up in `make size` gives 71.4 pA a loop at 80 C, which is core_dc's figure at ff_hot to 0.1 %.

## 7 Layout

The cell is one flat layout of 13 arrays in two rows with one routing channel, as the layout writer draws every cell (docs/bmult.md). The loops' arrays keep their own patterns, and the weights sit in the loops' mirror arrays. `make layout` of this release gives 602.7 x 233.1 um (140 506 um2) with rings of 86 565 um2, 1.62 times the rings, where the two cells alone hold 1.52 and 1.59. The output nMOS array is the largest, because its stacks of eight units in series give each inner net a track. tests/test_sizer.py keeps the 1.6 times of the cells as a strict expected failure for iref_core. DRC, LVS and extraction pass in `signoff run`, and `make layoutcheck` finds every unit within 19 um of a tie and every ring closed.

## 8 Faults

Three planted faults of signoff/nanobias.toml test the core, each a patch under tests/faults applied to a copy. `signoff run` of this release catches all three.

| Fault | Patch | Caught by |
| --- | --- | --- |
| startup_open | the layout writer leaves out loop A's pull-down; loop A stays at zero | spec:startup of iref_top |
| startup_open_b | the same for loop B; loop A runs and the outputs settle near 410 nA | spec:startup of iref_top |
| triode_l_short | M5 of loop A 8.8 um long for 9.14 um in iref_core and iref_top, which takes the TC to about 450 ppm/C | spec:tc of iref_top |

Each pull-down fault leaves its loop off at every corner in `signoff run` of this release. The three faults now aim at the specification's rows spec:tc and spec:startup of iref_top, which this release meets.

## 9 Output bias inside iref_top

Inside iref_top the core's outputs are held by the tree's diode stacks and not by the benches' loads. In this release the tree's bias diode (tpdc, tndc) is stacked on each main diode and carries the main current, so IREFN sits at VDD - 2.39 V (0.613 V) and IREFP at 1.963 V at ss, -20 C and 3.0 V, which leaves outnc, outpc and outn1c in triode. outn1c also sits between the pMOS output diode stack (y at 0.82 V) and the nMOS output diode (xm at 0.91 V), so it is in triode whatever the tree does. This section gives the bias circuit chosen for the next build, the review it had, and what the build must take from the review. None of it is drawn yet.

### 9.1 Chosen circuit

The core's outputs feed the tree's main diodes directly. IREFN is the drain and gate of tpd and IREFP those of tnd, so IREFN sits one pMOS stack below VDD (about 1.91 V at ss_cold) and IREFP one nMOS stack above VSS (about 0.96 V). Each bias diode gets a current of its own at the main diode's current density, a quarter of the output current. The nMOS bias stack tnb with tndc on it is fed by a pMOS copy of pg (tpbc), and its top node nb sets the gate of tnr and of the sink cascodes tnsc. The pMOS bias stack tpb with tpdc under it is drawn by an nMOS copy of ng (tnbc), and its bottom node pb sets the gate of tpr. The copies come from the unfiltered nodes pg and ng, so no output sees two filters in series.

The turnaround outn1 and outn1c is biased wide-swing. A copy of loop A's mirror (twelve units with a cascode of two, about 35 nA at tt, more than the 2 I_REF that charges y) feeds a diode-connected stack of sixteen nMOS units, whose top node xw is the gate of outn1c. outn1's drain then sits near 0.35 V instead of xm, and outn1c has 0.5 V across it at ss_cold.

Every cascode of iref_core and ibias_tree and the top unit of the stack under each must keep its V_DS at least 50 mV above its V_DSsat at every corner at 3.0 V. The table gives the least margin, from ngspice operating points of a hand-edited copy of the schematic of iref_top that holds this bias (PSP's vdss as V_DSsat, each process and temperature at 3.0 V, the tree's copies of this release).

| Process, temperature | Least margin (V) | Device | xw (V) | outn1's drain (V) |
| --- | --- | --- | --- | --- |
| ss, -20 C | 0.092 | top unit of outn1 | 1.142 | 0.354 |
| ss, 80 C | 0.142 | top unit of outn1 | 1.177 | 0.459 |
| tt, 27 C | 0.118 | top unit of outn1 | 1.119 | 0.406 |
| ff, -20 C | 0.096 | top unit of outn1 | 1.056 | 0.360 |
| ff, 80 C | 0.144 | top unit of outn1 | 1.092 | 0.464 |
| sf, 27 C | 0.118 | top unit of outn1 | 1.140 | 0.405 |
| fs, 27 C | 0.119 | top unit of outn1 | 1.097 | 0.408 |

The next device is a cascode of a loop (a_m2c or alphac) at 0.29 V or more. A stack of twelve units gave 0.045 V at ss, -20 C.

### 9.2 Review

One reviewer who had no part in the circuit read this section, the plan's sections 2.2 and 2.4 and review cases X1 and X3, and ran ngspice probes on the same hand-edited schematic. Nothing was run on an extracted netlist or on mismatch samples. The table gives the findings.

| Finding | Severity | Case | Fix for the build |
| --- | --- | --- | --- |
| The sources wait for the IREFP path | high | tpr's gate pb is pulled down by a copy of ng, so the source filter stays shut until IREFP runs, and its capacitor, still at VDD, then kicks pg. The sources settle 34.5 us later on the schematic at ss, -20 C after a 10 us ramp (300.3 us against 265.8 us from the end of the ramp), which scaled as today's extraction scales puts them at 477 to 498 us against 500 us. | Feed the pMOS bias stack from an nMOS copy of the core (xm, cascoded from x), so that the source line waits for IREFN alone, and run the start-up crossings on the extracted block before the choice is kept. |
| outn1's margin follows I_A and not I_REF | medium | xw is set by loop A, so a die whose reference current is high closes the margin: 0.073 V at 109 nA and 0.040 V at 141 nA at ss, -20 C, about one sigma of the core's spread. | A stack of twenty units (0.132 V at ss, -20 C), once a start-up transient shows that the second operating point seen with it at tt was the solver's, or xw taken from the output diode's line. |
| The copies of the margin bench load the cell | medium | A kit device wired to the extracted nets runs beside the real one. Extraction keeps the stacks' inner net names but swaps drain and source on some devices. | Drive each copy's terminals from controlled sources on the nets, take V_DS as a magnitude, add xw's line and the tree's bias copies to the list, and leave the mismatch samples out of the row. |
| Sinks and sources no longer see the same drain voltage | low | outn1's drain at 0.35 V against xm at 0.91 V puts the sinks 0.35 % to 0.48 % under the sources at ss, -20 C. No row is touched. | Section 1's statement that every copy sees its diode's drain voltage is mended with the build. |
| The schematic benches need nodesets for the new nets | low | noise.sp's operating point fails at tt on the hand-edited schematic, and startup.sp aborts with a time step too small in some cases, which this release's schematic also does at tt with cshunt of 1 fF. | Nodesets on pg, pf, ng, nf, pb, nb, xw and outn1's drain, and the start-up bench's integration settings made robust before the build gates CI. |

The reviewer found no failure in the remaining margins (0.31 V or more apart from outn1), the supply current (1.194 uA at ff, 80 C and 3.6 V), the line figure (0.08 %/V and 0.03 %/V at ss, -20 C), the schematic noise at tt (0.921 nA and 0.912 nA), the current density of the tree's bias copies (23.46 nA and 23.57 nA against a quarter of the main current) and the zero-current states at DC. A core bench loaded with stacks like tpd and tnd matches the tree at DC, and leaves out tpr and the filter, so only iref_top's start-up row sees the first finding.
