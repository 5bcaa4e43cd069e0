# bmult_a and bmult_b, beta-multiplier current sources

## 1 Design

Each cell is the current source subcircuit of section 5.2.2 of "Research on area-efficient, low power reference circuit" (Fig. 5.2). M1 and M2 share their gate (NBIAS), M1 is diode-connected, and M2 is K2/K1 times as wide, with the triode nMOS M5 in its source. M5 takes the place of the resistor of a classic beta-multiplier. Its gate is set by the diode-connected M6, which runs in saturation at a large overdrive, so that M5 stays in deep triode. Three equal branches of a cascoded pMOS mirror feed M1, M2 and M6. The loop settles where V_DS5 equals n U_T ln(K2/K1) less the body-effect shift of M2 (equation 5.5), and the current rises with temperature.

Cell A has the larger K2/K1 and the lower TC, as equations 5.20 and 5.21 require. The reference core of a later release mirrors alpha I_A against beta I_B so that the two TCs cancel.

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

M2 is cascoded because its drain would otherwise sit one pMOS diode stack below VDD and follow the supply. The loop multiplies that drain sensitivity by 2 / ln(K2/K1). With M2C removed from a copy of the rendered netlists, the line bench gave 12.8 %/V (A) and 29.9 %/V (B) at tt on the schematic, against 0.049 %/V and 0.085 %/V with the cascode (doc/design_review.rst, case S1, which names the run).

The loop also holds a high state, with g5 near VDD and about 0.5 uA, which the first sizes of this cell fell into for several M5 and M6 stacks. Neither cell has a start-up circuit, so both benches set nodesets near the working point and refuse any state whose V_DS5 lies outside 1 to 2 times U_T ln(K2/K1), or whose g5 is within 1 V of VDD, where MP3 and MP3C would leave saturation. The line bench applies both limits at every supply point of its sweep.

## 2 Sizes

The sizes are a hand-chosen first cut, which the sizer of a later release replaces. Every device is built from units of one width for its type, 0.5 um for nMOS and 1.0 um for pMOS, because the per-square current of the hv devices changes with width. The table gives each device as m parallel units of W/L, times a stack of units in series.

| Device | bmult_a | bmult_b |
| --- | --- | --- |
| MP1 .. MP3C, each | 2 x 1.0/10 | 2 x 1.0/10 |
| M1 | 1 x 0.5/5 | 1 x 0.5/5 |
| M2 | 4 x 0.5/5 (K2/K1 = 4) | 2 x 0.5/5 (K2/K1 = 2) |
| M1C, M2C, each | 2 x 0.5/5 | 2 x 0.5/5 |
| M5 | 0.5/10, stack of 4 | 0.5/10, stack of 2 |
| M6 | 0.5/10, stack of 14 | 0.5/10, stack of 10 |

The sizes were chosen by simulation of the schematic from -20 C to 80 C at tt and 3.3 V. A probe sweep of 400 points, an ngspice deck of the same topology that was run once while choosing the sizes and is not kept in the repository, went over one or two M1 units, K2/K1 of 2 to 8, M5 stacks of 1 to 6, M6 stacks of 10 to 28 and M1 and M2 lengths of 5 and 10 um. It showed that on this kit the TC follows the overdrive of M6 as much as K2/K1. Of the 312 points that finished, 174 fell into the high state, and the box TCs of those in the working state ranged from 156 to 5 559 ppm/C. The pair chosen gives currents inside 5 nA to 50 nA, positive TCs with TC_A below TC_B at tt, ss and ff, and a subtraction gain G = TC_B / (TC_B - TC_A) of about 2.1.

## 3 Layout

truebias.layout writes a Magic script for each cell from design/nanobias.toml alone. The units are the kit's generators (sg13g2::sg13_hv_nmos, sg13g2::sg13_hv_pmos). Each cell holds three arrays, each with one dummy row and column on every side and its own guard ring, a p+ tap for nMOS and an n+ tap in NWell for pMOS.

| Array | Devices | Pattern |
| --- | --- | --- |
| mirror | MP1 .. MP3C | common centroid, 2 rows |
| pair | M1, M2, M1C, M2C | common centroid, M1 at the centre in bmult_a |
| triode | M5, M6 | series units end to end, joined on Metal1 |

Terminals drop on Metal2 to Metal3 tracks in a channel under each row. The tracks end on Metal4 trunks beside the arrays, and the ports are labelled on those trunks in the top cell. build/layout/CELL.json gives each array's pattern and the centroid of every group. The nets s2 and g5 carry labels too, so that the benches can probe them on the extracted netlist.

## 4 Figures

The figures below come from `signoff run signoff/nanobias.toml` on the extracted netlists, in the .ci/run of a clean clone of commit 0b65d8b. bmult_temp sweeps -20 C to 80 C in 5 C steps and bmult_line sweeps the supply from 3.0 V to 3.6 V, so the corner gives the process and the other condition.

| Figure | tt | ss_cold | ff_hot | Row |
| --- | --- | --- | --- | --- |
| I_A at 27 C (nA) | 34.17 | 31.81 | 36.95 | 5 to 50 at tt |
| I_B at 27 C (nA) | 19.64 | 18.35 | 21.16 | 5 to 50 at tt |
| TC_A, box (ppm/C) | 2199 | 2412 | 1971 | at least 0 |
| TC_B, box (ppm/C) | 4128 | 4271 | 3974 | at least 0 |
| TC_B - TC_A (ppm/C) | 1930 | 1859 | 2003 | at least 0 |
| V_DS5 of A at 27 C (mV) | 55.7 | 55.1 | 56.3 | 1 to 2 x U_T ln 4 |
| V_DS5 of B at 27 C (mV) | 26.2 | 25.9 | 26.4 | 1 to 2 x U_T ln 2 |
| Line of I_A (%/V) | 0.049 | 0.090 | 0.036 | at most 0.125 |
| Line of I_B (%/V) | 0.081 | 0.116 | 0.077 | at most 0.125 |

The line rows give each subcircuit its share of the core's 1.0 %/V. The subtraction can add the two sensitivities with a gain of up to 2G - 1, which is 8 at the plan's G of 4.5. The drawn areas are 12 112 um2 (bmult_a) and 10 077 um2 (bmult_b), most of it routing channels and dummy borders.
